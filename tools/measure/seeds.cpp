#include "measure/seeds.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

double to_number(const std::string& text, const std::string& where) {
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (text.empty() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

int to_count(double value, const std::string& where) {
    if (value != std::floor(value) || value < 1 || value > 1000) throw Error(where + " is not a divide ratio");
    return static_cast<int>(value);
}

void keep(Worst& worst, double value, int n, int seed, bool lower) {
    if (lower ? value < worst.value : value > worst.value) worst = {value, n, seed, false};
}

void keep_coldlock(Worst& worst, const LoopRows& rows, int seed) {
    const bool unlocked = rows.coldlock_unlocked > 0;
    if (unlocked != worst.unlocked ? unlocked : rows.coldlock_us > worst.value)
        worst = {rows.coldlock_us, rows.coldlock_n, seed, unlocked};
}

void keep_relock(Worst& worst, const LoopRows& rows, int seed) {
    const bool unlocked = !rows.relock_locked;
    if (unlocked != worst.unlocked ? unlocked : rows.relock_us > worst.value)
        worst = {rows.relock_us, 28, seed, unlocked};
}

}  // namespace

LoopRows parse_rows(std::istream& in, const std::string& source) {
    std::map<std::string, double> values;
    std::string line;
    int number = 0;
    while (std::getline(in, line)) {
        ++number;
        const std::string where = source + ":" + std::to_string(number);
        std::istringstream words(line);
        std::string name, equals, text, extra;
        if (!(words >> name)) continue;
        if (!(words >> equals >> text) || equals != "=" || (words >> extra))
            throw Error(where + ": '" + line + "' is not a name = value line");
        if (!values.emplace(name, to_number(text, where)).second) throw Error(where + ": " + name + " given twice");
    }
    if (in.bad()) throw Error("cannot read " + source);

    auto get = [&](const std::string& name) {
        const auto found = values.find(name);
        if (found == values.end()) throw Error(source + " has no " + name);
        return found->second;
    };
    LoopRows rows;
    rows.bw_min_mhz = get("bw_min_mhz");
    rows.bw_min_n = to_count(get("bw_min_n"), source + " bw_min_n");
    rows.bw_max_mhz = get("bw_max_mhz");
    rows.bw_max_n = to_count(get("bw_max_n"), source + " bw_max_n");
    rows.pm_min_deg = get("pm_min_deg");
    rows.pm_min_n = to_count(get("pm_min_n"), source + " pm_min_n");
    rows.coldlock_us = get("coldlock_us");
    rows.coldlock_n = to_count(get("coldlock_n"), source + " coldlock_n");
    const auto unlocked = values.find("coldlock_unlocked");
    if (unlocked != values.end()) {
        if (unlocked->second != std::floor(unlocked->second) || unlocked->second < 0 || unlocked->second > 4)
            throw Error(source + " coldlock_unlocked is not a count of N");
        rows.coldlock_unlocked = static_cast<int>(unlocked->second);
    }
    const bool relock = values.count("relock_us") != 0;
    if (relock != (values.count("relock_locked") != 0))
        throw Error(source + " gives one of relock_us and relock_locked without the other");
    if (relock) {
        const double locked = get("relock_locked");
        if (locked != 0.0 && locked != 1.0) throw Error(source + " relock_locked is neither 0 nor 1");
        rows.has_relock = true;
        rows.relock_us = get("relock_us");
        rows.relock_locked = locked == 1.0;
    }
    return rows;
}

LoopRows read_rows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open rows file " + path);
    return parse_rows(file, path);
}

SeedWorst worst_over_seeds(const LoopRows& nominal, const std::vector<SeedRows>& seeds) {
    SeedWorst worst;
    worst.bw_min = {nominal.bw_min_mhz, nominal.bw_min_n, 0};
    worst.bw_max = {nominal.bw_max_mhz, nominal.bw_max_n, 0};
    worst.pm_min = {nominal.pm_min_deg, nominal.pm_min_n, 0};
    worst.coldlock = {nominal.coldlock_us, nominal.coldlock_n, 0, nominal.coldlock_unlocked > 0};
    if (nominal.coldlock_unlocked > 0) worst.unlocked.push_back({0, nominal});
    worst.relock = {nominal.relock_us, 28, 0, !nominal.relock_locked};
    for (const auto& seed : seeds) {
        if (seed.seed <= 0) throw Error("seed " + std::to_string(seed.seed) + " is not a mismatch seed");
        const LoopRows& rows = seed.rows;
        keep(worst.bw_min, rows.bw_min_mhz, rows.bw_min_n, seed.seed, true);
        keep(worst.bw_max, rows.bw_max_mhz, rows.bw_max_n, seed.seed, false);
        keep(worst.pm_min, rows.pm_min_deg, rows.pm_min_n, seed.seed, true);
        keep_coldlock(worst.coldlock, rows, seed.seed);
        if (rows.coldlock_unlocked > 0) worst.unlocked.push_back(seed);
        if (rows.has_relock != nominal.has_relock)
            throw Error("seed " + std::to_string(seed.seed) + " and the nominal run differ in giving relock rows");
        if (rows.has_relock) keep_relock(worst.relock, rows, seed.seed);
    }
    return worst;
}

int run_worst(const std::vector<std::string>& args, std::ostream& out, std::ostream&) {
    const Options options = parse_options(args, {"nominal", "seed-rows"}, {});
    const LoopRows nominal = read_rows(options.text("nominal"));

    // SEED=FILE words
    std::vector<SeedRows> seeds;
    std::istringstream words(options.text("seed-rows"));
    std::string word;
    while (words >> word) {
        const auto equals = word.find('=');
        if (equals == std::string::npos || equals == 0 || equals + 1 == word.size())
            throw Error("--seed-rows takes SEED=FILE words, not '" + word + "'");
        const double seed = to_number(word.substr(0, equals), "--seed-rows");
        if (seed != std::floor(seed) || seed < 1 || seed > 1e6) throw Error("seed " + word.substr(0, equals) + " is not a whole number from 1");
        for (const auto& other : seeds)
            if (other.seed == static_cast<int>(seed)) throw Error("seed " + word.substr(0, equals) + " is given twice");
        seeds.push_back({static_cast<int>(seed), read_rows(word.substr(equals + 1))});
    }
    if (seeds.empty()) throw Error("--seed-rows names no seed");

    const SeedWorst worst = worst_over_seeds(nominal, seeds);
    print_figure(out, "bw_min_mhz", worst.bw_min.value, 4);
    print_figure(out, "bw_min_n", worst.bw_min.n, 0);
    print_figure(out, "bw_min_seed", worst.bw_min.seed, 0);
    print_figure(out, "bw_max_mhz", worst.bw_max.value, 4);
    print_figure(out, "bw_max_n", worst.bw_max.n, 0);
    print_figure(out, "bw_max_seed", worst.bw_max.seed, 0);
    print_figure(out, "pm_min_deg", worst.pm_min.value, 3);
    print_figure(out, "pm_min_n", worst.pm_min.n, 0);
    print_figure(out, "pm_min_seed", worst.pm_min.seed, 0);
    print_figure(out, "coldlock_us", worst.coldlock.value, 4);
    print_figure(out, "coldlock_n", worst.coldlock.n, 0);
    print_figure(out, "coldlock_seed", worst.coldlock.seed, 0);
    print_figure(out, "coldlock_unlocked_runs", static_cast<double>(worst.unlocked.size()), 0);
    print_figure(out, "bw_min_nominal_mhz", nominal.bw_min_mhz, 4);
    print_figure(out, "bw_max_nominal_mhz", nominal.bw_max_mhz, 4);
    print_figure(out, "pm_min_nominal_deg", nominal.pm_min_deg, 3);
    print_figure(out, "coldlock_nominal_us", nominal.coldlock_us, 4);
    if (nominal.has_relock) {
        print_figure(out, "relock_us", worst.relock.value, 4);
        print_figure(out, "relock_locked", !worst.relock.unlocked, 0);
        print_figure(out, "relock_seed", worst.relock.seed, 0);
        print_figure(out, "relock_nominal_us", nominal.relock_us, 4);
        print_figure(out, "relock_nominal_locked", nominal.relock_locked, 0);
    }
    print_figure(out, "seeds", static_cast<double>(seeds.size()), 0);

    // one line for each run without lock, with no equals sign so that it reads as text, not a figure
    for (const auto& run : worst.unlocked) {
        const std::string who = run.seed ? "seed " + std::to_string(run.seed) : "nominal devices";
        char line[200];
        std::snprintf(line, sizeof line, "no lock: %s at N %d, cold lock beyond %.2f us, %d of 4 N without lock\n",
                      who.c_str(), run.rows.coldlock_n, run.rows.coldlock_us, run.rows.coldlock_unlocked);
        out << line;
    }
    return 0;
}

}  // namespace measure
