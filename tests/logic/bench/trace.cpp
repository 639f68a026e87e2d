#include "trace.hpp"

#include <algorithm>
#include <cmath>

#include "model/figures.hpp"

namespace logic_bench {

long first_cycle(const model::Run& run, long from, const std::function<bool(const model::Cycle&)>& condition) {
    for (long k = std::max(0L, from); k < static_cast<long>(run.cycles.size()); ++k)
        if (condition(run.cycles[k])) return k;
    return -1;
}

std::vector<int> state_path(const model::Run& run, long from) {
    std::vector<int> path;
    for (long k = std::max(0L, from); k < static_cast<long>(run.cycles.size()); ++k) {
        // the state is unknown until the bus reads STATUS
        const int state = run.cycles[k].state;
        if (state >= 0 && (path.empty() || path.back() != state)) path.push_back(state);
    }
    return path;
}

std::vector<Search> band_searches(const model::Run& run) {
    std::vector<Search> searches;
    const long count = static_cast<long>(run.cycles.size());
    for (long k = 0; k < count; ++k) {
        if (run.cycles[k].state != search_state) continue;
        Search search;
        search.start = k;
        for (; k < count && run.cycles[k].state == search_state; ++k) {
            const int band = run.cycles[k].band;
            if (search.trials.empty() || search.trials.back() != band) search.trials.push_back(band);
        }
        search.end = k;
        if (k < count && run.cycles[k].state == acquire_state) search.chosen = run.cycles[k].band;
        searches.push_back(search);
    }
    return searches;
}

std::vector<double> vmid_ratios(const model::Params& params, const model::Setup& setup) {
    const model::Ring ring(params, setup.ring_scale, setup.ring_saturates);
    const double target = (16 + 4 * setup.nsel) * params.fref_hz;
    std::vector<double> ratios;
    for (int band = 0; band < model::band_count; ++band)
        ratios.push_back(ring.frequency(band, params.vmid_v) / target);
    return ratios;
}

int wrong_step(const Search& search, const std::vector<double>& ratios, double tolerance) {
    for (std::size_t k = 0; k + 1 < search.trials.size(); ++k) {
        const int band = search.trials[k];
        const int next = search.trials[k + 1];
        const double ratio = ratios.at(band);
        if (ratio < 1.0 - tolerance && next <= band) return static_cast<int>(k);
        if (ratio > 1.0 + tolerance && next >= band) return static_cast<int>(k);
    }
    return -1;
}

int nearest_band(const std::vector<double>& ratios) {
    if (ratios.empty()) throw model::Error("no band to choose from");
    int best = 0;
    for (int band = 1; band < static_cast<int>(ratios.size()); ++band)
        if (std::fabs(ratios[band] - 1.0) < std::fabs(ratios[best] - 1.0)) best = band;
    return best;
}

bool nearer_kept(int chosen, const std::vector<double>& ratios, double tolerance) {
    if (chosen < 0 || chosen >= static_cast<int>(ratios.size())) return false;
    const int best = nearest_band(ratios);
    return std::fabs(ratios[chosen] - 1.0) <= std::fabs(ratios[best] - 1.0) + tolerance;
}

double settle_time(const std::vector<double>& times, const std::vector<double>& volts, double target, double band) {
    if (times.size() < 2 || times.size() != volts.size()) throw model::Error("a settling curve needs two points or more");
    if (std::fabs(volts.back() - target) > band) throw model::Error("the settling curve ends outside its band");
    for (std::size_t k = volts.size() - 1; k > 0; --k) {
        if (std::fabs(volts[k - 1] - target) <= band) continue;
        // the curve leaves the band between points k-1 and k, where we interpolate
        const double edge = volts[k - 1] < target ? target - band : target + band;
        const double f = (edge - volts[k - 1]) / (volts[k] - volts[k - 1]);
        return times[k - 1] + f * (times[k] - times[k - 1]);
    }
    return times.front();
}

double mean_offset(const model::Run& run, double tref, int cycles) {
    const auto offsets = model::nearest_offsets(run.ref_edges, run.cki_edges, tref);
    if (cycles < 1 || offsets.size() < static_cast<std::size_t>(cycles)) throw model::Error("the run is too short");
    double sum = 0.0;
    for (std::size_t k = offsets.size() - cycles; k < offsets.size(); ++k) {
        if (std::isnan(offsets[k])) throw model::Error("a REF edge near the end of the run has no CK_i edge");
        sum += offsets[k];
    }
    return sum / cycles;
}

std::string join(const std::vector<int>& values, const char* separator) {
    std::string text;
    for (std::size_t k = 0; k < values.size(); ++k) text += (k ? separator : "") + std::to_string(values[k]);
    return text;
}

}  // namespace logic_bench
