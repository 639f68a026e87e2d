// Ring tuning curves: reading, interpolation and the range, overlap, reach and FD-step figures
#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <string>
#include <vector>

namespace measure {

constexpr int ring_bands = 16;

struct BandCurve {
    int band = 0;
    std::vector<double> vctrl;  // V, ascending
    std::vector<double> freq;   // Hz
};

// bands 0..15 in order, each on the same control points, frequency rising with VCTRL
struct RingCurves {
    std::vector<BandCurve> bands;
    std::vector<std::string> comments;  // '#' lines, without the '#'
};

RingCurves read_curves(const std::string& path);
RingCurves parse_curves(std::istream& in, const std::string& source);
void write_curves(std::ostream& out, const RingCurves& curves);

// piecewise linear inside the window; throws outside it
double frequency_at(const BandCurve& curve, double vctrl);
// derivative at vctrl of the parabola through the three points nearest to it
double slope_at(const BandCurve& curve, double vctrl);
// control voltage where the band runs at freq, clamped to the window; clamped tells which end
double vctrl_for(const BandCurve& curve, double freq, int* clamped = nullptr);

struct BandFigures {
    double f_mid = 0.0;        // Hz at VMID
    double kvco_per_f = 0.0;   // 1/V at VMID
    double reach_low = -1.0;   // share of the step to the band below; -1 for band 0
    double reach_high = -1.0;  // share of the step to the band above; -1 for band 15
    bool reach_short = false;  // a reach under 0.6 of its step plus 2 % of f_mid
    double fd_step_pct = 0.0;
};

struct RingFigures {
    double fmin = 0.0;  // Hz, slowest band at the low end of the window
    double fmax = 0.0;  // Hz, fastest band at the high end
    double overlap_pct = 0.0;
    int overlap_band = -1;  // lower band of the pair with the smallest overlap
    double reach_min_ratio = 0.0;
    int reach_short = 0;
    double fd_step_max_pct = 0.0;
    std::vector<BandFigures> bands;
};

// qfd is the charge of one FD pulse (either sign), c_total the filter's C + C1
RingFigures analyse_ring(const RingCurves& curves, double vmid, double qfd, double c_total);

// command-line options shared by the ring and fd commands: --key value pairs
struct Options {
    std::map<std::string, std::string> values;
    bool has(const std::string& key) const { return values.count(key) > 0; }
    const std::string& text(const std::string& key) const;
    double number(const std::string& key) const;
};
Options parse_options(const std::vector<std::string>& args, const std::vector<std::string>& required,
                      const std::vector<std::string>& optional);
void print_figure(std::ostream& out, const std::string& name, double value, int decimals);

int run_ring(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
