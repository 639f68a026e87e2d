// Reading a model run: the sequencer's path, the band search's trials and the settling of VMID
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "model/loop.hpp"

namespace logic_bench {

// first cycle from "from" on whose record meets the condition, or -1
long first_cycle(const model::Run& run, long from, const std::function<bool(const model::Cycle&)>& condition);

// sequencer states in the order visited from cycle "from" on, repeats merged
std::vector<int> state_path(const model::Run& run, long from);

// One band search: the cycles it spans, the trial bands in order and the band it hands to
// acquisition (-1 when it was cut short by a restart or the run's end).
struct Search {
    long start = -1;
    long end = -1;  // first cycle after the search
    std::vector<int> trials;
    int chosen = -1;
};

std::vector<Search> band_searches(const model::Run& run);

constexpr int search_state = 3;
constexpr int acquire_state = 4;

// The divided frequency at VMID over the reference, one ratio a band. A step is judged only
// when its trial band is off the target by more than the tolerance; each step must then move
// toward the target. Returns the index of the first step that moves the wrong way, or -1.
std::vector<double> vmid_ratios(const model::Params& params, const model::Setup& setup);
int wrong_step(const Search& search, const std::vector<double>& ratios, double tolerance);

// band whose ratio is nearest 1
int nearest_band(const std::vector<double>& ratios);

// whether the chosen band is the nearest or within the tolerance as near
bool nearer_kept(int chosen, const std::vector<double>& ratios, double tolerance);

// last time a sampled settling curve lies outside target +- band; it must end inside the band
double settle_time(const std::vector<double>& times, const std::vector<double>& volts, double target, double band);

// REF minus the nearest CK_i edge, averaged over the run's last "cycles" REF edges
double mean_offset(const model::Run& run, double tref, int cycles);

std::string join(const std::vector<int>& values, const char* separator);

}  // namespace logic_bench
