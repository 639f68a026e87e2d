// Worst loop figures over the nominal model run and the threshold mismatch seeds
#pragma once

#include <istream>
#include <ostream>
#include <string>
#include <vector>

namespace measure {

// The rows that the loop model prints, each with the N that set it
struct LoopRows {
    double bw_min_mhz = 0.0;
    int bw_min_n = 0;
    double bw_max_mhz = 0.0;
    int bw_max_n = 0;
    double pm_min_deg = 0.0;
    int pm_min_n = 0;
    double coldlock_us = 0.0;  // a lower bound where some N did not lock
    int coldlock_n = 0;
    int coldlock_unlocked = 0;  // how many N did not lock; rows files from before the count give 0
    bool has_relock = false;    // rows files from before standby give no relock
    double relock_us = 0.0;     // a lower bound without relock
    bool relock_locked = false;
};

// "name = value" lines; every line must parse and every row above must be there exactly once
LoopRows parse_rows(std::istream& in, const std::string& source);
LoopRows read_rows(const std::string& path);

struct SeedRows {
    int seed = 0;  // 0 for the nominal run
    LoopRows rows;
};

struct Worst {
    double value = 0.0;
    int n = 0;
    int seed = 0;
    bool unlocked = false;
};

struct SeedWorst {
    Worst bw_min;    // lowest
    Worst bw_max;    // highest
    Worst pm_min;    // lowest
    Worst coldlock;  // longest, and any run without lock before every locked one
    Worst relock;    // longest in the same way, when every run gives it
    std::vector<SeedRows> unlocked;  // every run in which some N did not lock, nominal first
};

// Over the nominal run and every seed; on a tie the nominal run, then the first seed given, is kept.
SeedWorst worst_over_seeds(const LoopRows& nominal, const std::vector<SeedRows>& seeds);

// "worst" command of pll_measure
int run_worst(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
