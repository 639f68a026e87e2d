// Figures taken from model runs
#pragma once

#include <string>
#include <vector>

#include "model/loop.hpp"

namespace model {

struct Worst {
    double value = 0.0;
    std::size_t index = 0;
};

Worst lowest(const std::vector<double>& values);
Worst highest(const std::vector<double>& values);
// The longest cold lock, where any run without lock outranks every locked one
Worst longest_lock(const std::vector<double>& times, const std::vector<bool>& unlocked);

struct LockCriteria {
    double ppm = 50.0;
    double window_s = 20e-12;
    int settle_cycles = 32;  // cycles whose mean offset is the settled point
    int hold_cycles = 1024;  // the condition must hold this long at the end of the run
};

// Without lock, time_s is a lower bound: the REF edge after the last miss, or the run's last REF
// edge when the last cycle missed. The settled offset is NaN when the last cycles lack a CK_i edge.
struct LockTime {
    bool locked = false;
    double time_s = 0.0;  // from reset release to the first cycle after the last miss
    double settled_offset_s = 0.0;
    int first_good_cycle = 0;
};

// REF minus the nearest CK_i rising edge within half a period, per REF edge; NaN where none is
std::vector<double> nearest_offsets(const std::vector<double>& ref_edges, const std::vector<double>& cki_edges,
                                    double tref);

LockTime lock_time(const Run& run, int n, double fref_hz, double release_s, const LockCriteria& criteria);

}  // namespace model
