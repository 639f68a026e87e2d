// Phase-step response of two loop runs, transistor and model, from their per-cycle offsets
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "measure/loop.hpp"

namespace measure {

// the file that write_offsets makes: "# cycle time_ns offset_ps" and a row a REF edge
std::vector<CycleOffset> read_offsets(const std::string& path);

struct StepResponse {
    double settled = 0.0;   // mean offset of the last 8 cycles
    double step = 0.0;      // offset at the detector enable less the settled point
    double peak = 0.0;      // largest excursion past the settled point, on the far side from the step
    bool overshoots = false;
    int settle_cycles = 0;  // last cycle after the enable outside 10 % of the step, counted from it
};

// Everything is relative to the run's own settled point, and the enable cycle itself is left out
// of the peak and the settling, because the start fixes it. The whole-loop run starts from a
// phase step of 100 ps or more and overshoots by a few percent of it, so the peak is that
// overshoot; a transistor run that does not overshoot fails the comparison.
StepResponse step_response(const std::vector<CycleOffset>& offsets, int enable_cycle);

struct Agreement {
    StepResponse transistor;
    StepResponse model;
    double peak_pct = 0.0;
    double settle_pct = 0.0;
};

Agreement compare_runs(const std::vector<CycleOffset>& transistor, const std::vector<CycleOffset>& model,
                       int enable_cycle);

int run_compare(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
