#include "measure/pdcp.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <filesystem>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

std::string picoseconds(double seconds) {
    std::ostringstream text;
    text.precision(4);
    text << seconds * 1e12 << " ps";
    return text.str();
}

double only_rising_edge(const std::vector<double>& time, const std::vector<double>& value, double vdd,
                        const char* what) {
    const auto edges = crossings(time, value, 0.5 * vdd, Slope::rising, 0.1 * vdd);
    if (edges.size() != 1)
        throw Error(std::string(what) + " rises " + std::to_string(edges.size()) + " times in the cycle, not once");
    return edges.front();
}

bool whole_number(const std::string& text, long low, long high, long& value) {
    char* end = nullptr;
    errno = 0;
    value = std::strtol(text.c_str(), &end, 10);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && value >= low && value <= high;
}

}  // namespace

double lock_offset(double offset, double charge, double up_current) {
    if (!std::isfinite(offset) || !std::isfinite(charge)) throw Error("the offset or the charge is not a number");
    if (!(up_current > 0.0) || !std::isfinite(up_current))
        throw Error("the UP current must be positive for a secant step");
    return offset + charge / up_current;
}

PumpCycle measure_cycle(const CycleTraces& traces, double vdd) {
    if (!traces.time || !traces.ref || !traces.cki || !traces.ckq || !traces.current)
        throw Error("a detector trace is missing");
    if (!(vdd > 0.0)) throw Error("vdd must be positive");
    const auto& time = *traces.time;
    const auto& current = *traces.current;
    for (const auto* trace : {traces.ref, traces.cki, traces.ckq, traces.current})
        if (trace->size() != time.size()) throw Error("a detector trace is ragged");
    for (std::size_t i = 0; i < time.size(); ++i)
        if (!std::isfinite(time[i]) || !std::isfinite(current[i]) || (i > 0 && !(time[i] > time[i - 1])))
            throw Error("the pump current trace holds a value that is not a number or a time that does not rise");

    const double r = only_rising_edge(time, *traces.ref, vdd, "REF");
    const double c = only_rising_edge(time, *traces.cki, vdd, "CK_i");
    const double q = only_rising_edge(time, *traces.ckq, vdd, "CK_q");

    PumpCycle cycle;
    cycle.offset = r - c;
    cycle.window = q - c;
    if (!(cycle.offset > -0.7e-9 && cycle.offset < -0.3e-9))
        throw Error("REF leads CK_i by " + picoseconds(-cycle.offset) + ", not 0.3 to 0.7 ns");
    if (!(cycle.window > 0.5e-9 && cycle.window < 1.5e-9))
        throw Error("CK_q follows CK_i by " + picoseconds(cycle.window) + ", not about 1 ns");

    // currents
    cycle.iup = time_average(time, current, r + 0.5 * (c - r), c - 10e-12);
    const double both = time_average(time, current, c + 0.5 * cycle.window, q - 20e-12);
    cycle.idn = cycle.iup - both;
    if (!(cycle.iup > 0.0) || !(cycle.idn > 0.0))
        throw Error("the UP current " + std::to_string(cycle.iup * 1e6) + " uA or the DN current " +
                    std::to_string(cycle.idn * 1e6) + " uA is not positive");

    // The cycle's charge runs from shortly before REF to the end of the run, so the run must
    // end with the pumps off.
    const double from = r - 0.3e-9;
    const double to = time.back();
    if (from < time.front()) throw Error("the run starts less than 0.3 ns before REF rises");
    if (to < q + 0.4e-9) throw Error("the run ends less than 0.4 ns after CK_q rises");
    const double tail = time_average(time, current, to - 0.1e-9, to);
    if (std::fabs(tail) > 0.01 * cycle.iup)
        throw Error("the pump still drives " + std::to_string(tail * 1e6) + " uA at the end of the run");
    cycle.charge = time_average(time, current, from, to) * (to - from);
    cycle.lock = lock_offset(cycle.offset, cycle.charge, cycle.iup);
    return cycle;
}

bool window_point(const PointRun& run) {
    return run.code == 16 && (run.point == "bottom" || run.point == "mid" || run.point == "top");
}

WorstLock worst_lock(const std::vector<PointRun>& runs, bool window_only) {
    WorstLock worst;
    bool found = false;
    for (const auto& run : runs) {
        if (window_only && !window_point(run)) continue;
        if (!std::isfinite(run.cycle.lock)) throw Error("the lock point of seed " + std::to_string(run.seed) +
                                                        " at " + run.point + " is not a number");
        if (!found || std::fabs(run.cycle.lock) > std::fabs(worst.lock)) worst = {run.seed, run.point, run.cycle.lock};
        found = true;
    }
    if (!found) throw Error(window_only ? "no window point to judge" : "no point to judge");
    return worst;
}

RatioFigures ratio_figures(const std::vector<PointRun>& runs) {
    RatioFigures figures;
    std::vector<double> mids;
    bool found = false;
    for (const auto& run : runs) {
        if (run.seed < 1 || !window_point(run)) continue;
        const double ratio = run.cycle.idn / run.cycle.iup;
        if (!std::isfinite(ratio)) throw Error("Idn/Iup of seed " + std::to_string(run.seed) + " is not a number");
        if (run.point == "mid") mids.push_back(ratio);
        if (!found || std::fabs(ratio - 1.0) > std::fabs(figures.worst - 1.0)) {
            figures.worst = ratio;
            figures.worst_seed = run.seed;
        }
        found = true;
    }
    if (mids.size() < 2) throw Error("Idn/Iup needs at least two seeds at mid for its sigma");
    double mean = 0.0;
    for (double ratio : mids) mean += ratio / mids.size();
    double sum = 0.0;
    for (double ratio : mids) sum += (ratio - mean) * (ratio - mean);
    figures.sigma = std::sqrt(sum / (mids.size() - 1));
    return figures;
}

std::vector<PointRun> read_runs(const std::string& path, double vdd) {
    std::ifstream in(path);
    if (!in) throw Error("cannot read " + path);
    const auto folder = std::filesystem::path(path).parent_path();
    std::vector<PointRun> runs;
    std::set<std::pair<int, std::string>> seen;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        std::istringstream fields(line);
        std::vector<std::string> words;
        std::string word;
        while (fields >> word) words.push_back(word);
        if (words.empty() || words[0][0] == '#') continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        long seed = 0, code = 0;
        if (words.size() != 5 || !whole_number(words[0], 0, 1000000, seed) || !whole_number(words[3], 0, 31, code))
            throw Error(where + "expected 'seed point vctrl code wave'");
        PointRun run;
        run.seed = static_cast<int>(seed);
        run.point = words[1];
        run.code = static_cast<int>(code);
        char* end = nullptr;
        run.vctrl = std::strtod(words[2].c_str(), &end);
        if (end == words[2].c_str() || *end != '\0' || !(run.vctrl > 0.0 && run.vctrl < vdd))
            throw Error(where + "VCTRL '" + words[2] + "' is not a voltage inside the supply");
        if (!seen.insert({run.seed, run.point}).second)
            throw Error(where + "seed " + words[0] + " at " + run.point + " is listed twice");

        std::filesystem::path wave_path(words[4]);
        if (wave_path.is_relative()) wave_path = folder / wave_path;
        const Wave wave = read_wave(wave_path.string());
        CycleTraces traces;
        traces.time = &wave.time();
        traces.ref = &wave.vector("v(ref)");
        traces.cki = &wave.vector("v(cki)");
        traces.ckq = &wave.vector("v(ckq)");
        traces.current = &wave.vector("i(vpump)");
        try {
            run.cycle = measure_cycle(traces, vdd);
        } catch (const Error& error) {
            throw Error(wave_path.string() + ": " + error.what());
        }
        runs.push_back(run);
    }
    if (runs.empty()) throw Error(path + " lists no run");
    return runs;
}

int run_pdcp(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options = parse_options(args, {"runs", "vdd"}, {"table"});
    const double vdd = options.number("vdd");
    const std::vector<PointRun> runs = read_runs(options.text("runs"), vdd);

    // the run without mismatch
    std::map<std::string, const PointRun*> nominal;
    std::set<int> seeds;
    for (const auto& run : runs) {
        if (run.seed == 0) nominal[run.point] = &run;
        else seeds.insert(run.seed);
    }
    for (const char* point : {"bottom", "mid", "top"})
        if (!nominal.count(point) || !window_point(*nominal.at(point)))
            throw Error(std::string("the run without mismatch has no ") + point + " point at code 16");
    for (const int seed : seeds)
        for (const auto& [point, run] : nominal) {
            const bool listed = std::any_of(runs.begin(), runs.end(),
                                            [&](const PointRun& r) { return r.seed == seed && r.point == point; });
            if (!listed) throw Error("seed " + std::to_string(seed) + " has no " + point + " point");
        }

    const WorstLock worst = worst_lock(runs, true);
    const RatioFigures ratios = ratio_figures(runs);
    const PumpCycle& mid = nominal.at("mid")->cycle;

    print_figure(out, "spe_ps", std::fabs(worst.lock) * 1e12, 2);
    print_figure(out, "seeds", static_cast<double>(seeds.size()), 0);
    print_figure(out, "worst_seed", worst.seed, 0);
    for (const auto& run : runs)
        if (run.seed == worst.seed && run.point == worst.point) print_figure(out, "worst_vctrl_v", run.vctrl, 4);
    print_figure(out, "worst_lock_ps", worst.lock * 1e12, 2);
    for (const auto& [point, run] : nominal) {
        const PumpCycle& cycle = run->cycle;
        const double systematic = (1.0 - cycle.idn / cycle.iup) * cycle.window;
        print_figure(out, "lock_" + point + "_ps", cycle.lock * 1e12, 2);
        print_figure(out, "systematic_" + point + "_ps", systematic * 1e12, 2);
        print_figure(out, "skew_" + point + "_ps", (cycle.lock - systematic) * 1e12, 2);
    }
    print_figure(out, "iup_mid_ua", mid.iup * 1e6, 3);
    print_figure(out, "idn_mid_ua", mid.idn * 1e6, 3);
    if (std::any_of(runs.begin(), runs.end(), [](const PointRun& r) { return !window_point(r); })) {
        std::vector<PointRun> codes;
        std::copy_if(runs.begin(), runs.end(), std::back_inserter(codes),
                     [](const PointRun& r) { return !window_point(r); });
        const WorstLock code_worst = worst_lock(codes, false);
        print_figure(out, "code_lock_max_ps", std::fabs(code_worst.lock) * 1e12, 2);
        print_figure(out, "code_worst_seed", code_worst.seed, 0);
    }
    print_figure(out, "ratio_sigma_pct", ratios.sigma * 100.0, 3);
    print_figure(out, "ratio_worst", ratios.worst, 4);
    print_figure(out, "ratio_worst_seed", ratios.worst_seed, 0);
    err << "pll_measure: largest |lock| over the window, " << worst.lock * 1e12 << " ps, at seed " << worst.seed
        << ", " << worst.point << "\n";

    if (options.has("table")) {
        std::ofstream table(options.text("table"));
        table << "# seed point vctrl_v code offset_ps window_ps charge_fc iup_ua idn_ua lock_ps\n";
        for (const auto& run : runs)
            table << run.seed << " " << run.point << " " << run.vctrl << " " << run.code << " "
                  << run.cycle.offset * 1e12 << " " << run.cycle.window * 1e12 << " " << run.cycle.charge * 1e15
                  << " " << run.cycle.iup * 1e6 << " " << run.cycle.idn * 1e6 << " " << run.cycle.lock * 1e12
                  << "\n";
        if (!table) throw Error("cannot write " + options.text("table"));
    }
    return 0;
}

}  // namespace measure
