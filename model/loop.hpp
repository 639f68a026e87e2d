// Event-driven loop: filter, ring, dividers, detector, FD pump and the Verilated pll_ctrl
#pragma once

#include <limits>
#include <ostream>
#include <string>
#include <vector>

#include "model/curve.hpp"
#include "model/filter.hpp"
#include "model/params.hpp"

namespace model {

// A register access, driven on the falling REF edge before rising edge number "cycle" (the index
// of Run::cycles). A write is taken on that rising edge; a read returns the registers as they
// stand after the edge before it.
struct BusAccess {
    long cycle = 0;
    bool write = false;
    int addr = 0;
    int data = 0;
};

struct BusRead {
    long cycle = 0;
    int addr = 0;
    int data = 0;
};

constexpr double never = std::numeric_limits<double>::infinity();

struct Setup {
    int nsel = 3;
    bool start_from_preset = false;
    bool band_override = false;  // implied by start from preset
    int band = 0;                // band override value
    int trim = -1;  // trim override when 0 or more
    double vctrl = 0.0;
    double vint = 0.0;
    // ring cycles from divider release to the first CK_i edge; 0 means N
    double first_edge_cycles = 0.0;
    int cycles = 80;
    double rst_release = 1e-9;

    // Disturbances and faults for the logic bench. The defaults leave the loop as measured.
    std::vector<double> ring_scale;     // factor on each band's frequency; empty means 1
    bool ring_saturates = false;        // the ring holds its window-end frequency beyond the measured range
    double ring_dead_from = never;      // the ring stops, so the divided levels freeze
    double divided_source_from = never; // CK_i and CK_q come from a free-running source instead
    double divided_source_hz = 0.0;     // 0 holds both low
    double ref_jump_at = never;         // REF edges from then on come later by ref_jump_s
    double ref_jump_s = 0.0;
    double ref_step_at = never;         // REF frequency times ref_step_ratio from then on
    double ref_step_ratio = 1.0;
    double detector_skew_s = 0.0;       // added UP edge delay, which moves the lock point by its negative
    double divided_jitter_s = 0.0;      // rms, on every divided edge
    unsigned jitter_seed = 1;
    std::vector<BusAccess> bus;

    // while the ring is stopped only every so many REF edges are recorded in Run::cycles, so that
    // a standby of milliseconds stays small; the other records keep one a REF edge
    int stopped_record_every = 1;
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
    bool ring_en = false;
    bool div_rstn = false;
    bool preset = false;
    bool pd_en = false;
    bool fd_en = false;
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
    std::vector<BusRead> reads;
    double outside_curves_s = 0.0;  // ring running off the measured VCTRL range, PRESET low
    long events = 0;
    int exits = 0;               // standby exits: RING_EN and DIV_RSTN rising together
    double exit_charge_c = 0.0;  // charge added to the last exit's first window from the transistor run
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
    explicit Ring(const Params& params, std::vector<double> scale = {}, bool saturates = false);
    double frequency(int band, double vctrl) const;
    double gain(int band, double vctrl) const;
    // VCTRL where the band runs at the frequency; throws when the band cannot reach it
    double vctrl_for(int band, double frequency) const;
    double low() const { return low_; }
    double high() const { return high_; }

private:
    double window(double vctrl) const;
    const Curve& curve(int band) const;

    std::vector<Curve> bands_;
    std::vector<bool> known_;
    std::vector<double> scale_;
    bool saturates_ = false;
    double low_ = 0.0;
    double high_ = 0.0;
};

Run simulate(const Params& params, const Setup& setup, std::ostream& log);

}  // namespace model
