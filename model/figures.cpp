#include "model/figures.hpp"

#include <algorithm>
#include <cmath>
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

Worst longest_lock(const std::vector<double>& times, const std::vector<bool>& unlocked) {
    if (times.empty() || times.size() != unlocked.size()) throw Error("cold lock times and lock flags differ in number");
    Worst worst{times[0], 0};
    for (std::size_t k = 1; k < times.size(); ++k) {
        const bool outranks = unlocked[k] != unlocked[worst.index] ? unlocked[k] : times[k] > worst.value;
        if (outranks) worst = {times[k], k};
    }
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
    auto result = [&](bool locked, std::size_t first, double settled) {
        LockTime lock;
        lock.locked = locked;
        lock.first_good_cycle = static_cast<int>(first);
        lock.time_s = run.ref_edges[std::min(first, count - 1)] - release_s;
        lock.settled_offset_s = settled;
        return lock;
    };

    // A REF edge without a CK_i edge is a miss, and with one near the end there is no settled point.
    double sum = 0.0;
    for (std::size_t k = count - criteria.settle_cycles; k < count; ++k) sum += offsets[k];
    if (std::isnan(sum)) {
        std::size_t last_miss = count - 1;
        while (!std::isnan(offsets[last_miss])) --last_miss;
        return result(false, last_miss + 1, sum);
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
    const bool held = count - first >= static_cast<std::size_t>(criteria.hold_cycles);
    return result(held, first, settled);
}

}  // namespace model
