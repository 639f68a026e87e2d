// Detector and pump at lock: the REF to CK_i offset of zero net charge, over points and seeds
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct CycleTraces {
    const std::vector<double>* time = nullptr;
    const std::vector<double>* ref = nullptr;
    const std::vector<double>* cki = nullptr;
    const std::vector<double>* ckq = nullptr;
    const std::vector<double>* current = nullptr;  // A, + into VCTRL
};

struct PumpCycle {
    double offset = 0.0;  // s, REF - CK_i
    double window = 0.0;  // s, CK_q - CK_i
    double charge = 0.0;  // C, net into VCTRL over the cycle
    double iup = 0.0;     // A
    double idn = 0.0;     // A
    double lock = 0.0;    // s, REF - CK_i at zero net charge
};

// Zero of the net charge against the offset. Moving REF later by dt takes dt x Iup off the UP
// window and leaves the DN window alone, so the charge falls with slope -Iup and one cycle at a
// known offset is a secant step from the zero.
double lock_offset(double offset, double charge, double up_current);

// One detector cycle with REF ahead of CK_i by 0.3 to 0.7 ns: UP alone up to CK_i gives Iup,
// both pumps up to CK_q give Iup - Idn, and the whole cycle gives the net charge.
PumpCycle measure_cycle(const CycleTraces& traces, double vdd);

struct PointRun {
    int seed = 0;  // 0 is the run without mismatch
    std::string point;
    double vctrl = 0.0;
    int code = 0;
    PumpCycle cycle;
};

bool window_point(const PointRun& run);  // bottom, mid or top of the window at code 16

struct WorstLock {
    int seed = 0;
    std::string point;
    double lock = 0.0;
};

// largest |lock| among the runs that `window_only` selects
WorstLock worst_lock(const std::vector<PointRun>& runs, bool window_only);

struct RatioFigures {
    double sigma = 0.0;  // of Idn/Iup over the seeds at mid
    double worst = 1.0;  // Idn/Iup farthest from 1 over the seeds and window points
    int worst_seed = 0;
};

RatioFigures ratio_figures(const std::vector<PointRun>& runs);

// "seed point vctrl code wave" lines, read and measured
std::vector<PointRun> read_runs(const std::string& path, double vdd);

int run_pdcp(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
