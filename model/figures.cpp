#include "model/figures.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <limits>

namespace model {

Worst lowest(const std::vector<double>& values) {
    if (values.empty()) throw Error("no value to pick the lowest from");
    Worst worst{values[0], 0};
    for (std::size_t k = 1; k < values.size(); ++k)
        if (values[k] < worst.value) worst = {values[k], k};
    return worst;
}

Worst highest(const std::vector<double>& values) {
    if (values.empty()) throw Error("no value to pick the highest from");
    Worst worst{values[0], 0};
    for (std::size_t k = 1; k < values.size(); ++k)
        if (values[k] > worst.value) worst = {values[k], k};
    return worst;
}

std::vector<double> nearest_offsets(const std::vector<double>& ref_edges, const std::vector<double>& cki_edges,
                                    double tref) {
    std::vector<double> offsets;
    for (double t : ref_edges) {
        double best = std::numeric_limits<double>::quiet_NaN();
        auto after = std::lower_bound(cki_edges.begin(), cki_edges.end(), t);
        if (after != cki_edges.end()) best = t - *after;
        if (after != cki_edges.begin() && (std::isnan(best) || t - *(after - 1) < -best)) best = t - *(after - 1);
        if (!(std::fabs(best) <= 0.5 * tref)) best = std::numeric_limits<double>::quiet_NaN();
        offsets.push_back(best);
    }
    return offsets;
}

LockTime lock_time(const Run& run, int n, double fref_hz, double release_s, const LockCriteria& criteria) {
    const std::size_t count = run.cycles.size();
    if (count != run.ref_edges.size()) throw Error("cycle records and REF edges differ in number");
    if (count < static_cast<std::size_t>(std::max(criteria.settle_cycles, criteria.hold_cycles)))
        throw Error("the run is too short to judge lock");

    const auto offsets = nearest_offsets(run.ref_edges, run.cki_edges, 1.0 / fref_hz);
    double sum = 0.0;
    for (std::size_t k = count - criteria.settle_cycles; k < count; ++k) {
        if (std::isnan(offsets[k])) throw Error("a REF edge near the end of the run has no CK_i edge: no lock");
        sum += offsets[k];
    }
    const double settled = sum / criteria.settle_cycles;

    // The frequency is the ring's mean over the reference cycle that ends at edge k. Its value at
    // the edge itself carries the pump's ripple on C1, which reads hundreds of ppm at lock.
    auto mean_hz = [&](std::size_t k) {
        if (k == 0) return run.cycles[0].ring_hz;
        const double span = run.cycles[k].time - run.cycles[k - 1].time;
        return (run.cycles[k].ring_cycles - run.cycles[k - 1].ring_cycles) / span;
    };
    auto good = [&](std::size_t k) {
        const double error_ppm = (mean_hz(k) / (n * fref_hz) - 1.0) * 1e6;
        return std::fabs(error_ppm) <= criteria.ppm && !std::isnan(offsets[k]) &&
               std::fabs(offsets[k] - settled) <= criteria.window_s;
    };

    std::size_t first = count;
    while (first > 0 && good(first - 1)) --first;
    if (first == count) throw Error("the loop is not within the lock window at the end of the run");
    if (count - first < static_cast<std::size_t>(criteria.hold_cycles)) {
        char text[160];
        std::snprintf(text, sizeof text, "the loop holds lock for only the last %zu cycles of the run, %d needed",
                      count - first, criteria.hold_cycles);
        throw Error(text);
    }

    LockTime result;
    result.first_good_cycle = static_cast<int>(first);
    result.time_s = run.ref_edges[first] - release_s;
    result.settled_offset_s = settled;
    return result;
}

}  // namespace model
