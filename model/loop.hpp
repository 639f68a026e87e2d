// Event-driven loop: filter, ring, dividers, detector, FD pump and the Verilated pll_ctrl
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "model/curve.hpp"
#include "model/filter.hpp"
#include "model/params.hpp"

namespace model {

struct Setup {
    int nsel = 3;
    bool start_from_preset = false;
    int band = 0;   // band override, with start from preset
    int trim = -1;  // trim override when 0 or more
    double vctrl = 0.0;
    double vint = 0.0;
    // ring cycles from divider release to the first CK_i edge; 0 means N
    double first_edge_cycles = 0.0;
    int cycles = 80;
    double rst_release = 1e-9;
};

struct Cycle {
    double time = 0.0;  // REF rising edge
    double vctrl = 0.0;
    double vint = 0.0;
    double ring_hz = 0.0;     // at the REF edge
    double ring_cycles = 0.0; // ring phase at the REF edge, in cycles
    int band = 0;
    int icp = 0;
    int msel = 0;
    int state = 0;
    bool locked = false;
    bool lol = false;
    bool cal_fail = false;
};

struct Run {
    std::vector<Cycle> cycles;
    std::vector<double> ref_edges;
    std::vector<double> cki_edges;
    double release_time = -1.0;  // REF edge of the last divider release
    double end_time = 0.0;
    bool locked_seen = false;
    bool lol_seen = false;
    bool cal_fail_seen = false;
    int fd_pulses = 0;
    double outside_curves_s = 0.0;  // ring running off the measured VCTRL range, PRESET low
    long events = 0;
};

// pump and detector figures derived from the parameters
struct PumpModel {
    double scale = 1.0;  // window current over the DC current, from the measured gain
    double skew = 0.0;   // UP edge delay against DN that puts the zero charge at the lock point

    double iup(int code) const;
    double idn(int code) const;
    double icp(int code) const { return 0.5 * scale * (iup(code) + idn(code)); }

    std::vector<double> codes;
    std::vector<double> up;
    std::vector<double> down;
};

PumpModel pump_model(const Params& params);

// The FD comparator's flops on REF: samplers, SI history, SQ history and busy. A slip is
// decided only when SQ is high now and was high on the last edge with nothing blocking it.
struct SlipDetector {
    bool si = false;
    bool sq = false;
    bool si_last = false;
    bool sq_last = false;
    bool busy = false;
    bool decided = false;

    // one REF edge with the divided levels and FD_EN before it; +1 slow (UP), -1 fast (DN), 0 none
    int sample(bool cki, bool ckq, bool enable);
};

class Ring {
public:
    explicit Ring(const Params& params);
    double frequency(int band, double vctrl) const;
    double gain(int band, double vctrl) const;
    // VCTRL where the band runs at the frequency; throws when the band cannot reach it
    double vctrl_for(int band, double frequency) const;
    double low() const { return low_; }
    double high() const { return high_; }

private:
    std::vector<Curve> bands_;
    double low_ = 0.0;
    double high_ = 0.0;
};

Run simulate(const Params& params, const Setup& setup, std::ostream& log);

}  // namespace model
