#include "measure/loop.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <limits>

#include "measure/edges.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

constexpr std::size_t lock_window = 8;
constexpr std::size_t drift_window = 4;

std::string nanoseconds(double time) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ns", time * 1e9);
    return text;
}

double mean_offset(const std::vector<CycleOffset>& offsets, std::size_t begin, std::size_t end) {
    double sum = 0.0;
    for (std::size_t k = begin; k < end; ++k) sum += offsets[k].offset;
    return sum / static_cast<double>(end - begin);
}

void check_settings(const LoopSettings& settings) {
    if (!(settings.vdd > 0.0)) throw Error("vdd must be positive");
    if (settings.n <= 0) throw Error("n must be positive");
    if (!(settings.c > 0.0)) throw Error("c must be positive");
    if (!(settings.c1 >= 0.0)) throw Error("c1 must not be negative");
    if (!(settings.tref > 0.0)) throw Error("tref must be positive");
}

}  // namespace

std::vector<CycleOffset> cycle_offsets(const std::vector<double>& ref_edges,
                                       const std::vector<double>& cki_edges, double tref,
                                       double end_time, std::vector<std::string>& notes) {
    if (ref_edges.empty()) throw Error("no rising edge on REF");
    if (cki_edges.empty()) throw Error("no rising edge on CKI");

    const double half = 0.5 * tref;
    std::vector<CycleOffset> offsets;

    for (std::size_t j = 0; j < ref_edges.size(); ++j) {
        const double t = ref_edges[j];
        auto after = std::lower_bound(cki_edges.begin(), cki_edges.end(), t);
        double nearest = std::numeric_limits<double>::infinity();
        double offset = 0.0;
        if (after != cki_edges.end() && *after - t < nearest) {
            nearest = *after - t;
            offset = t - *after;
        }
        if (after != cki_edges.begin() && t - *(after - 1) < nearest) {
            nearest = t - *(after - 1);
            offset = t - *(after - 1);
        }

        if (nearest <= half && t + nearest <= end_time) {
            offsets.push_back({static_cast<int>(j), t, offset});
            continue;
        }

        // A nearer CKI edge could still come after the end of the run, so this edge tells nothing.
        if (t + std::min(nearest, half) > end_time) {
            notes.push_back("reference edge " + std::to_string(j) + " at " + nanoseconds(t) +
                            " is too close to the end of the run, dropped");
            continue;
        }
        if (t < cki_edges.front()) {
            notes.push_back("reference edge " + std::to_string(j) + " at " + nanoseconds(t) +
                            " comes before the first CKI edge, skipped");
            continue;
        }
        throw Error("reference edge " + std::to_string(j) + " at " + nanoseconds(t) +
                    " has no CKI edge within half a reference period");
    }
    return offsets;
}

OffsetFigures offset_figures(const std::vector<CycleOffset>& offsets) {
    if (offsets.size() < lock_window)
        throw Error("only " + std::to_string(offsets.size()) +
                    " reference cycles have a CKI edge, at least " + std::to_string(lock_window) +
                    " are needed");

    OffsetFigures figures{};
    const std::size_t m = offsets.size();
    figures.start_err = std::fabs(offsets.front().offset);

    figures.lock_err = 0.0;
    for (std::size_t k = m - lock_window; k < m; ++k)
        figures.lock_err = std::max(figures.lock_err, std::fabs(offsets[k].offset));

    figures.lock_point = mean_offset(offsets, m - drift_window, m);
    figures.drift = std::fabs(figures.lock_point - mean_offset(offsets, m - 2 * drift_window, m - drift_window));
    return figures;
}

int count_error(const std::vector<int>& counts, int n) {
    if (counts.empty()) throw Error("no whole reference cycle to count output edges in");
    int worst = 0;
    for (int count : counts) worst = std::max(worst, std::abs(count - n));
    return worst;
}

LoopFigures measure_loop(const LoopTraces& traces, const LoopSettings& settings) {
    check_settings(settings);
    const auto& time = traces.time;
    const double threshold = 0.5 * settings.vdd;
    const double hysteresis = settings.hysteresis_fraction * settings.vdd;
    LoopFigures figures;

    // edges
    const auto ref_edges = crossings(time, traces.ref, threshold, Slope::rising, hysteresis);
    const auto cki_edges = crossings(time, traces.cki, threshold, Slope::rising, hysteresis);
    if (ref_edges.size() < 2) throw Error("REF has fewer than two rising edges");
    const double period = (ref_edges.back() - ref_edges.front()) / static_cast<double>(ref_edges.size() - 1);
    if (std::fabs(period / settings.tref - 1.0) > 0.05)
        throw Error("REF period is " + nanoseconds(period) + ", not the given " + nanoseconds(settings.tref));

    // offsets
    figures.offsets = cycle_offsets(ref_edges, cki_edges, settings.tref, time.back(), figures.notes);
    if (figures.offsets.size() < lock_window + 1)
        throw Error("only " + std::to_string(figures.offsets.size()) + " reference edges have a CKI edge, at least " +
                    std::to_string(lock_window + 1) + " are needed");
    const auto phase = offset_figures(figures.offsets);
    figures.start_err_ps = phase.start_err * 1e12;
    figures.lock_err_ps = phase.lock_err * 1e12;
    figures.drift_ps = phase.drift * 1e12;
    figures.lock_point_ps = phase.lock_point * 1e12;
    figures.cycles = static_cast<int>(figures.offsets.size());

    // output edges per reference cycle, counted between the CKI edges that meet REF edges k and k+1
    // so that an output edge sliding past a REF edge while the phase settles is not read as a wrong count
    if (traces.out) {
        const auto out_edges = crossings(time, *traces.out, threshold, Slope::rising, hysteresis);
        for (std::size_t k = 0; k + 1 < figures.offsets.size(); ++k) {
            const auto& cycle = figures.offsets[k];
            const auto& next = figures.offsets[k + 1];
            if (next.cycle != cycle.cycle + 1) continue;
            auto begin = std::lower_bound(out_edges.begin(), out_edges.end(), cycle.time - cycle.offset);
            auto end = std::lower_bound(out_edges.begin(), out_edges.end(), next.time - next.offset);
            figures.output_counts.push_back(static_cast<int>(end - begin));
        }
        figures.count_err = count_error(figures.output_counts, settings.n);
    }

    // pump charge against the settled lock point
    const double lock_point = settings.lock_point ? *settings.lock_point : phase.lock_point;
    double enabled_at = time.front();
    if (traces.enable) {
        const auto enable_edges = crossings(time, *traces.enable, threshold, Slope::rising, hysteresis);
        if (enable_edges.empty()) throw Error("the detector enable never rises");
        enabled_at = enable_edges.front();
    }
    for (const auto& cycle : figures.offsets) {
        const auto j = static_cast<std::size_t>(cycle.cycle);
        if (j + 1 >= ref_edges.size()) continue;
        const double from = ref_edges[j] - settings.charge_lead;
        const double to = ref_edges[j + 1] - settings.charge_lead;
        if (from < time.front()) {
            figures.notes.push_back("reference edge " + std::to_string(j) + " at " + nanoseconds(ref_edges[j]) +
                                    " starts its charge window before the run, not judged for sign");
            continue;
        }
        if (from < enabled_at) {
            figures.notes.push_back("reference edge " + std::to_string(j) + " at " + nanoseconds(ref_edges[j]) +
                                    " starts its charge window before the detector is enabled, not judged for sign");
            continue;
        }
        const double charge =
            settings.c * (value_at(time, traces.vint, to) - value_at(time, traces.vint, from)) +
            settings.c1 * (value_at(time, traces.vctrl, to) - value_at(time, traces.vctrl, from));
        const double error = cycle.offset - lock_point;
        if (std::fabs(error) > settings.sign_band) ++figures.judged;
        if ((error > settings.sign_band && charge > 0.0) || (error < -settings.sign_band && charge < 0.0))
            ++figures.wrong_sign;
    }

    // supply power over the last cycles
    if (traces.supply) {
        const std::size_t m = figures.offsets.size();
        const double average = time_average(time, *traces.supply, figures.offsets[m - lock_window - 1].time,
                                            figures.offsets[m - 1].time);
        const double power_mw = -average * settings.vdd * 1e3;
        if (!(power_mw > 0.0))
            throw Error("mean supply power comes out at " + std::to_string(power_mw) +
                        " mW; the supply vector must be the current of the source that feeds VDD");
        figures.power_mw = power_mw;
    }
    return figures;
}

void write_offsets(const std::string& path, const std::vector<CycleOffset>& offsets) {
    std::ofstream file(path);
    if (!file) throw Error("cannot write offsets file " + path);
    file << "# cycle time_ns offset_ps\n";
    char line[80];
    for (const auto& cycle : offsets) {
        std::snprintf(line, sizeof line, "%d %.6f %.4f\n", cycle.cycle, cycle.time * 1e9, cycle.offset * 1e12);
        file << line;
    }
    if (!file) throw Error("write error on offsets file " + path);
}

}  // namespace measure
