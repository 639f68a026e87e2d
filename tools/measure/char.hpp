// Block figures for the loop model's parameter file, read from the characterisation runs
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "measure/curve.hpp"

namespace measure {

// frequency over the longest even number of whole periods between the rising edges inside
// [from, to]; the pll_div2 load alternates from one ring period to the next
double window_frequency(const std::vector<double>& edges, double from, double to);

struct WindowHalves {
    double whole = 0.0;
    double first = 0.0;
    double second = 0.0;
};

// the frequency over the longest multiple of four whole periods inside [from, to], and over
// each half of them, so a point that has not settled shows as a difference between the halves
WindowHalves window_halves(const std::vector<double>& edges, double from, double to);

struct RingWindow {
    double vctrl = 0.0;
    double from = 0.0;
    double to = 0.0;
};

// lines "vctrl_v from_s to_s", '#' comments
std::vector<RingWindow> read_ring_windows(const std::string& path);

struct DividerEdges {
    std::vector<double> ring;  // rising edges of each stage's input and output
    std::vector<double> ck2;
    std::vector<double> ck2_falls;  // optional, for the duty of pll_div2
    std::vector<double> ckm;
    std::vector<double> ckm_falls;
    std::vector<double> cki;
    std::vector<double> ckq;
};

struct DividerFigures {
    std::vector<int> counts;     // ring edges in each whole CK_i cycle
    double ring_hz = 0.0;
    double cki_period = 0.0;
    double delay = 0.0;          // ring edge to CK_i, mean over the whole cycles
    double iq = 0.0;             // CK_i to CK_q as measured
    double iq_at_lock = 0.0;     // CK_i to CK_q at a CK_i period of 4 M / (M fref) = 1 / fref
    double div2_duty = 0.0;      // high time over period between the first and last CK_i edge, 0 without falls
    double divm_duty = 0.0;
};

// Each stage is timed from the latest rising edge of its own input, because the whole chain
// takes more than one ring period at the top of band 15. CK_i rises on a rising pll_divm edge and
// CK_q on a falling one, so CK_i to CK_q is the pll_divm high time plus the skew of pll_divq.
DividerFigures divider_figures(const DividerEdges& edges, int n, double after, double tref);

struct PumpFigures {
    double iup = 0.0;
    double idn = 0.0;
    double delay = 0.0;  // mean of REF to UP and CK_i to DN, each to half its current step
    int window_cycles = 0;
    int gain_cycles = 0;
    double gain = 0.0;   // d(net charge a cycle) / d(REF - CK_i), C/s
    double lock = 0.0;   // REF - CK_i with zero net charge
};

struct PumpTraces {
    const std::vector<double>& time;
    const std::vector<double>& current;  // into VCTRL
    const std::vector<double>& ref;
    const std::vector<double>& cki;
    const std::vector<double>& ckq;
};

// Cycles with REF 0.3 to 0.7 ns ahead of CK_i give the currents: UP alone from REF to CK_i, UP
// less DN from CK_i to CK_q. Cycles within 0.2 ns of lock give the gain and the lock point
// from the net charge of a whole cycle, which starts 1.5 ns before the CK_i edge.
PumpFigures pump_figures(const PumpTraces& traces, double vdd, bool need_gain);

struct Line {
    double slope = 0.0;
    double intercept = 0.0;
};

Line fit_line(const std::vector<double>& x, const std::vector<double>& y);

// worst delay from a rising REF edge to a change of either sampler output
struct SamplerFigures {
    double delay = 0.0;
    int si_changes = 0;
    int sq_changes = 0;
};

SamplerFigures sampler_figures(const std::vector<double>& time, const std::vector<double>& ref,
                               const std::vector<double>& si, const std::vector<double>& sq, double vdd,
                               double tref);

struct Settling {
    double final_value = 0.0;
    double time = 0.0;  // from `from` to the last sample outside the band
};

// The last fifth of the run must hold within a fifth of the band, or the trace has not settled.
Settling settling(const std::vector<double>& time, const std::vector<double>& value, double from,
                  double tolerance);

// A band's tuning curve from the parameter file, interpolated as the loop model does: a monotone
// cubic (Fritsch-Carlson) through the points, straight beyond the ends.
class TuningCurve {
public:
    TuningCurve(std::vector<double> vctrl, std::vector<double> hz);
    double frequency(double vctrl) const;
    double vctrl_for(double hz) const;

private:
    Curve curve_;
};

// ring.vctrl_v and ring.band_hz.BAND of a parameter file; every other line is left to the model
TuningCurve read_tuning_curve(const std::string& path, int band);

int run_char(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
