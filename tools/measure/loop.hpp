// Lock, count, sign and power figures of a whole-loop transient
#pragma once

#include <optional>
#include <string>
#include <vector>

namespace measure {

struct LoopTraces {
    const std::vector<double>& time;
    const std::vector<double>& ref;
    const std::vector<double>& cki;
    const std::vector<double>& vint;
    const std::vector<double>& vctrl;
    // output and supply current; a run without them gives no count and no power
    const std::vector<double>* out = nullptr;
    const std::vector<double>* supply = nullptr;
    // detector enable; cycles whose charge window opens before it rises are not judged for sign
    const std::vector<double>* enable = nullptr;
};

struct LoopSettings {
    double vdd = 0.0;
    int n = 0;
    double c = 0.0;
    double c1 = 0.0;
    double tref = 4e-9;
    double charge_lead = 1.5e-9;
    double sign_band = 10e-12;
    double hysteresis_fraction = 0.1;
    // lock point of another run at the same corner, for a run too short to settle its own
    std::optional<double> lock_point;
};

// REF edge time minus the nearest CKI rising edge, positive when REF is late (seconds)
struct CycleOffset {
    int cycle;
    double time;
    double offset;
};

struct OffsetFigures {
    double start_err;
    double lock_err;
    double drift;
    double lock_point;
};

struct LoopFigures {
    double start_err_ps = 0.0;
    double lock_err_ps = 0.0;
    double drift_ps = 0.0;
    double lock_point_ps = 0.0;
    std::optional<int> count_err;
    int wrong_sign = 0;
    int judged = 0;
    std::optional<double> power_mw;
    int cycles = 0;
    std::vector<CycleOffset> offsets;
    std::vector<int> output_counts;
    std::vector<std::string> notes;
};

std::vector<CycleOffset> cycle_offsets(const std::vector<double>& ref_edges,
                                       const std::vector<double>& cki_edges, double tref,
                                       double end_time, std::vector<std::string>& notes);

OffsetFigures offset_figures(const std::vector<CycleOffset>& offsets);

int count_error(const std::vector<int>& counts, int n);

LoopFigures measure_loop(const LoopTraces& traces, const LoopSettings& settings);

void write_offsets(const std::string& path, const std::vector<CycleOffset>& offsets);

}  // namespace measure
