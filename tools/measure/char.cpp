#include "measure/char.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

// the words of one line of a text file, its '#' comment removed
std::vector<std::string> line_words(std::string line) {
    const auto hash = line.find('#');
    if (hash != std::string::npos) line.erase(hash);
    std::istringstream fields(line);
    std::vector<std::string> words;
    for (std::string word; fields >> word;) words.push_back(word);
    return words;
}

// a finite number from a word of a file, or an error that names the line
double word_number(const std::string& where, const std::string& word) {
    char* end = nullptr;
    const double value = std::strtod(word.c_str(), &end);
    if (end == word.c_str() || *end != '\0' || !std::isfinite(value))
        throw Error(where + "cannot read '" + word + "' as a number");
    return value;
}

std::string picoseconds(double time) {
    char text[32];
    std::snprintf(text, sizeof text, "%.1f ps", time * 1e12);
    return text;
}

std::string nanoseconds(double time) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ns", time * 1e9);
    return text;
}

// latest edge strictly before t, or throws
double latest_before(const std::vector<double>& edges, double t, const char* what) {
    auto after = std::lower_bound(edges.begin(), edges.end(), t);
    if (after == edges.begin()) throw Error(std::string("no ") + what + " edge before " + nanoseconds(t));
    return *(after - 1);
}

double mean(const std::vector<double>& values) {
    double sum = 0.0;
    for (double value : values) sum += value;
    return sum / static_cast<double>(values.size());
}

double mean_period(const std::vector<double>& edges) {
    if (edges.size() < 2) throw Error("fewer than two edges to take a period from");
    return (edges.back() - edges.front()) / static_cast<double>(edges.size() - 1);
}

// mean high time over period of the whole cycles that start inside [from, to]
double duty(const std::vector<double>& rises, const std::vector<double>& falls, double from, double to) {
    std::vector<double> duties;
    for (std::size_t k = 0; k + 1 < rises.size(); ++k) {
        if (rises[k] < from || rises[k + 1] > to) continue;
        auto fall = std::upper_bound(falls.begin(), falls.end(), rises[k]);
        if (fall == falls.end() || *fall > rises[k + 1]) throw Error("no falling edge in the cycle at " + nanoseconds(rises[k]));
        duties.push_back((*fall - rises[k]) / (rises[k + 1] - rises[k]));
    }
    if (duties.empty()) throw Error("no whole cycle to take a duty from");
    return mean(duties);
}

// first time after `from` at which the trace passes `level` in the given direction
double first_crossing(const std::vector<double>& time, const std::vector<double>& value, double from,
                      double to, double level, bool rising) {
    auto start = std::upper_bound(time.begin(), time.end(), from);
    for (auto it = start; it != time.end() && *it <= to; ++it) {
        const std::size_t i = static_cast<std::size_t>(it - time.begin());
        if (i == 0) continue;
        const double before = value[i - 1];
        const double now = value[i];
        const bool passed = rising ? (before < level && now >= level) : (before > level && now <= level);
        if (passed) return time[i - 1] + (time[i] - time[i - 1]) * (level - before) / (now - before);
    }
    throw Error("the pump current never passes " + std::to_string(level * 1e6) + " uA between " +
                nanoseconds(from) + " and " + nanoseconds(to));
}

double charge(const std::vector<double>& time, const std::vector<double>& current, double from, double to) {
    return time_average(time, current, from, to) * (to - from);
}

struct Arguments {
    std::map<std::string, std::string> values;
    std::vector<std::string> flags;

    bool has(const std::string& key) const { return values.count(key) != 0; }
    bool flag(const std::string& key) const { return std::find(flags.begin(), flags.end(), key) != flags.end(); }

    const std::string& text(const std::string& key) const {
        const auto entry = values.find(key);
        if (entry == values.end()) throw Error("missing --" + key);
        return entry->second;
    }

    double number(const std::string& key) const {
        const std::string& value = text(key);
        char* end = nullptr;
        errno = 0;
        const double result = std::strtod(value.c_str(), &end);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(result))
            throw Error("--" + key + " takes a number, not '" + value + "'");
        return result;
    }

    int integer(const std::string& key, int low, int high) const {
        const std::string& value = text(key);
        char* end = nullptr;
        errno = 0;
        const long result = std::strtol(value.c_str(), &end, 10);
        if (end == value.c_str() || *end != '\0' || errno == ERANGE || result < low || result > high)
            throw Error("--" + key + " takes an integer from " + std::to_string(low) + " to " + std::to_string(high) +
                        ", not '" + value + "'");
        return static_cast<int>(result);
    }
};

// options from args[2] on; a name in `switches` takes no value
Arguments parse_arguments(const std::vector<std::string>& args, const std::vector<std::string>& required,
                          const std::vector<std::string>& optional, const std::vector<std::string>& switches = {}) {
    Arguments arguments;
    auto listed = [](const std::vector<std::string>& names, const std::string& key) {
        return std::find(names.begin(), names.end(), key) != names.end();
    };
    for (std::size_t i = 2; i < args.size(); ++i) {
        const std::string& flag = args[i];
        if (flag.size() < 3 || flag.compare(0, 2, "--") != 0) throw Error("unexpected argument '" + flag + "'");
        const std::string key = flag.substr(2);
        if (listed(switches, key)) {
            if (arguments.flag(key)) throw Error(flag + " given twice");
            arguments.flags.push_back(key);
            continue;
        }
        if (!listed(required, key) && !listed(optional, key)) throw Error("unknown option " + flag);
        if (i + 1 >= args.size()) throw Error(flag + " needs a value");
        if (!arguments.values.emplace(key, args[i + 1]).second) throw Error(flag + " given twice");
        ++i;
    }
    for (const auto& key : required)
        if (!arguments.has(key)) throw Error("missing --" + key);
    return arguments;
}

void put(std::ostream& out, const std::string& name, double value) {
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.6e\n", name.c_str(), value);
    out << line;
}

std::vector<double> rising_edges(const Wave& wave, const std::string& name, double vdd) {
    return crossings(wave.time(), wave.vector(name), 0.5 * vdd, Slope::rising, 0.1 * vdd);
}

double positive(const Arguments& arguments, const std::string& key) {
    const double value = arguments.number(key);
    if (!(value > 0.0)) throw Error("--" + key + " must be positive");
    return value;
}

int char_ring(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "clock", "vdd", "band", "windows"}, {}, {"halves"});
    const double vdd = positive(arguments, "vdd");
    const int band = arguments.integer("band", 0, 15);
    const Wave wave = read_wave(arguments.text("wave"));
    const auto edges = rising_edges(wave, arguments.text("clock"), vdd);
    const auto windows = read_ring_windows(arguments.text("windows"));

    for (const auto& window : windows) {
        if (window.to > wave.time().back()) throw Error("a window ends after the run");
        char line[128];
        if (arguments.flag("halves")) {
            const auto halves = window_halves(edges, window.from, window.to);
            std::snprintf(line, sizeof line, "%d %.4f %.6e %.6e %.6e\n", band, window.vctrl, halves.whole,
                          halves.first, halves.second);
        } else {
            std::snprintf(line, sizeof line, "%d %.4f %.6e\n", band, window.vctrl,
                          window_frequency(edges, window.from, window.to));
        }
        out << line;
    }
    return 0;
}

int char_divider(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments =
        parse_arguments(args, {"wave", "vdd", "m", "fref", "after", "ring", "ck2", "ckm", "cki", "ckq"}, {});
    const double vdd = positive(arguments, "vdd");
    const int m = arguments.integer("m", 4, 7);
    const double tref = 1.0 / positive(arguments, "fref");
    const Wave wave = read_wave(arguments.text("wave"));

    DividerEdges edges;
    edges.ring = rising_edges(wave, arguments.text("ring"), vdd);
    edges.ck2 = rising_edges(wave, arguments.text("ck2"), vdd);
    edges.ck2_falls = crossings(wave.time(), wave.vector(arguments.text("ck2")), 0.5 * vdd, Slope::falling, 0.1 * vdd);
    edges.ckm = rising_edges(wave, arguments.text("ckm"), vdd);
    edges.ckm_falls = crossings(wave.time(), wave.vector(arguments.text("ckm")), 0.5 * vdd, Slope::falling, 0.1 * vdd);
    edges.cki = rising_edges(wave, arguments.text("cki"), vdd);
    edges.ckq = rising_edges(wave, arguments.text("ckq"), vdd);

    const int n = 4 * m;
    const auto figures = divider_figures(edges, n, arguments.number("after"), tref);
    const auto [low, high] = std::minmax_element(figures.counts.begin(), figures.counts.end());
    put(out, "count_min", *low);
    put(out, "count_max", *high);
    put(out, "cycles", static_cast<double>(figures.counts.size()));
    put(out, "ring_hz", figures.ring_hz);
    put(out, "delay_s", figures.delay);
    put(out, "iq_measured_s", figures.iq);
    put(out, "iq_s", figures.iq_at_lock);
    put(out, "div2_duty", figures.div2_duty);
    put(out, "divm_duty", figures.divm_duty);
    if (*low != n || *high != n)
        throw Error("the divider counts " + std::to_string(*low) + " to " + std::to_string(*high) +
                    " ring cycles a CK_i cycle at M = " + std::to_string(m) + ", not " + std::to_string(n));
    return 0;
}

int char_pump(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "vdd", "ref", "cki", "ckq", "current"}, {}, {"gain"});
    const double vdd = positive(arguments, "vdd");
    const Wave wave = read_wave(arguments.text("wave"));
    const PumpTraces traces{wave.time(), wave.vector(arguments.text("current")), wave.vector(arguments.text("ref")),
                            wave.vector(arguments.text("cki")), wave.vector(arguments.text("ckq"))};
    const bool need_gain = arguments.flag("gain");
    const auto figures = pump_figures(traces, vdd, need_gain);
    put(out, "iup_a", figures.iup);
    put(out, "idn_a", figures.idn);
    put(out, "delay_s", figures.delay);
    if (need_gain) {
        put(out, "gain_a", figures.gain);
        put(out, "lock_s", figures.lock);
        put(out, "gain_cycles", figures.gain_cycles);
    }
    return 0;
}

int char_sampler(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "vdd", "ref", "si", "sq", "fref"}, {});
    const double vdd = positive(arguments, "vdd");
    const Wave wave = read_wave(arguments.text("wave"));
    const auto figures = sampler_figures(wave.time(), wave.vector(arguments.text("ref")), wave.vector(arguments.text("si")),
                                         wave.vector(arguments.text("sq")), vdd, 1.0 / positive(arguments, "fref"));
    put(out, "delay_s", figures.delay);
    put(out, "si_changes", figures.si_changes);
    put(out, "sq_changes", figures.sq_changes);
    return 0;
}

int char_settle(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "vector", "from", "tolerance"}, {"reference", "minimum"});
    const Wave wave = read_wave(arguments.text("wave"));
    const double tolerance = positive(arguments, "tolerance");
    const auto& value = wave.vector(arguments.text("vector"));
    const auto result = settling(wave.time(), value, arguments.number("from"), tolerance);
    put(out, "final", result.final_value);
    put(out, "settle_s", result.time);

    if (arguments.has("minimum") && !(std::fabs(result.final_value) >= arguments.number("minimum")))
        throw Error(arguments.text("vector") + " ends at " + std::to_string(result.final_value) + ", below the " +
                    arguments.text("minimum") + " that a running circuit gives");
    if (arguments.has("reference")) {
        const double reference = arguments.number("reference");
        if (reference == 0.0) throw Error("--reference must not be zero");
        if (std::fabs(result.final_value / reference - 1.0) > tolerance)
            throw Error(arguments.text("vector") + " ends at " + std::to_string(result.final_value) +
                        ", more than the tolerance away from " + arguments.text("reference"));
    }
    return 0;
}

int char_sample(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "vector", "from", "step", "count"}, {});
    const Wave wave = read_wave(arguments.text("wave"));
    const auto& value = wave.vector(arguments.text("vector"));
    const double from = arguments.number("from");
    const double step = positive(arguments, "step");
    const int count = arguments.integer("count", 2, 100000);
    for (int k = 0; k < count; ++k) {
        char line[96];
        std::snprintf(line, sizeof line, "%.6e %.6e\n", k * step, value_at(wave.time(), value, from + k * step));
        out << line;
    }
    return 0;
}

int char_level(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "vector"}, {});
    const Wave wave = read_wave(arguments.text("wave"));
    const auto& value = wave.vector(arguments.text("vector"));
    // a held node must sit still over the run, or the figure is not a steady leakage
    const double last = value.back();
    const auto [low, high] = std::minmax_element(value.begin() + static_cast<long>(value.size() / 2), value.end());
    if (*high - *low > 1e-2 * std::fabs(last) + 1e-12)
        throw Error(arguments.text("vector") + " still moves over the second half of the run");
    put(out, "value", last);
    return 0;
}

int char_enable(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"wave", "vdd", "ref", "enable"}, {});
    const double vdd = positive(arguments, "vdd");
    const Wave wave = read_wave(arguments.text("wave"));
    const auto ref = rising_edges(wave, arguments.text("ref"), vdd);
    const auto enable = rising_edges(wave, arguments.text("enable"), vdd);
    if (enable.empty()) throw Error("the enable never rises");
    auto first = std::lower_bound(ref.begin(), ref.end(), enable.front());
    if (first == ref.end()) throw Error("no REF edge after the enable rises");
    put(out, "enable_cycle", static_cast<double>(first - ref.begin()));
    put(out, "enable_s", enable.front());
    return 0;
}

int char_lock(const std::vector<std::string>& args, std::ostream& out) {
    const auto arguments = parse_arguments(args, {"params", "band", "freq"}, {});
    const auto curve = read_tuning_curve(arguments.text("params"), arguments.integer("band", 0, 15));
    put(out, "vctrl_v", curve.vctrl_for(positive(arguments, "freq")));
    return 0;
}

}  // namespace

TuningCurve::TuningCurve(std::vector<double> vctrl, std::vector<double> hz) {
    const std::size_t n = vctrl.size();
    if (n < 2 || hz.size() != n) throw Error("a tuning curve needs at least two points and a frequency at each");
    for (std::size_t k = 1; k < n; ++k)
        if (!(vctrl[k] > vctrl[k - 1]) || !(hz[k] > hz[k - 1]))
            throw Error("a tuning curve must rise with VCTRL at ascending points");
    curve_ = Curve(std::move(vctrl), std::move(hz));
}

double TuningCurve::frequency(double vctrl) const { return curve_.value(vctrl); }

double TuningCurve::vctrl_for(double hz) const {
    if (!(hz >= curve_.value(curve_.front()) && hz <= curve_.value(curve_.back())))
        throw Error("the band does not reach " + std::to_string(hz / 1e9) + " GHz inside its points");
    return curve_.inverse(hz);
}

TuningCurve read_tuning_curve(const std::string& path, int band) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open parameter file " + path);
    const std::string band_key = "ring.band_hz." + std::to_string(band);
    std::vector<double> vctrl, hz;
    bool have_vctrl = false, have_band = false;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto words = line_words(line);
        if (words.empty() || (words[0] != "ring.vctrl_v" && words[0] != band_key)) continue;
        const std::string& key = words[0];
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (words.size() < 2 || words[1] != "=") throw Error(where + "expected '=' after " + key);
        std::vector<double> values;
        for (std::size_t k = 2; k < words.size(); ++k) values.push_back(word_number(where, words[k]));
        bool& seen = key == band_key ? have_band : have_vctrl;
        if (seen) throw Error(where + key + " is repeated");
        seen = true;
        (key == band_key ? hz : vctrl) = values;
    }
    if (!have_vctrl || !have_band) throw Error(path + ": ring.vctrl_v or " + band_key + " is missing");
    return TuningCurve(vctrl, hz);
}

double window_frequency(const std::vector<double>& edges, double from, double to) {
    if (!(to > from)) throw Error("a frequency window must end after it starts");
    auto begin = std::lower_bound(edges.begin(), edges.end(), from);
    auto end = std::upper_bound(edges.begin(), edges.end(), to);
    long periods = static_cast<long>(end - begin) - 1;
    if (periods % 2 != 0) --periods;
    if (periods < 2)
        throw Error("fewer than two whole periods between " + nanoseconds(from) + " and " + nanoseconds(to));
    return static_cast<double>(periods) / (*(begin + periods) - *begin);
}

WindowHalves window_halves(const std::vector<double>& edges, double from, double to) {
    if (!(to > from)) throw Error("a frequency window must end after it starts");
    auto begin = std::lower_bound(edges.begin(), edges.end(), from);
    auto end = std::upper_bound(edges.begin(), edges.end(), to);
    long periods = static_cast<long>(end - begin) - 1;
    periods -= periods % 4;
    if (periods < 4)
        throw Error("fewer than four whole periods between " + nanoseconds(from) + " and " + nanoseconds(to));
    const double start = *begin;
    const double middle = *(begin + periods / 2);
    const double stop = *(begin + periods);
    WindowHalves halves;
    halves.whole = static_cast<double>(periods) / (stop - start);
    halves.first = 0.5 * static_cast<double>(periods) / (middle - start);
    halves.second = 0.5 * static_cast<double>(periods) / (stop - middle);
    return halves;
}

std::vector<RingWindow> read_ring_windows(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open window file " + path);
    std::vector<RingWindow> windows;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        const auto words = line_words(line);
        if (words.empty()) continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";
        if (words.size() != 3) throw Error(where + "expected vctrl, from and to");
        double values[3];
        for (int k = 0; k < 3; ++k) values[k] = word_number(where, words[k]);
        if (!(values[2] > values[1]) || values[1] < 0.0) throw Error(where + "the window is empty");
        windows.push_back({values[0], values[1], values[2]});
    }
    if (windows.empty()) throw Error(path + ": no windows");
    return windows;
}

DividerFigures divider_figures(const DividerEdges& edges, int n, double after, double tref) {
    if (n <= 0 || !(tref > 0.0)) throw Error("the division ratio and the reference period must be positive");
    std::vector<double> cki;
    for (double edge : edges.cki)
        if (edge > after) cki.push_back(edge);
    if (cki.size() < 3) throw Error("fewer than two whole CK_i cycles after the divider release");

    DividerFigures figures;
    figures.cki_period = mean_period(cki);

    // count
    for (std::size_t k = 0; k + 1 < cki.size(); ++k) {
        auto begin = std::lower_bound(edges.ring.begin(), edges.ring.end(), cki[k]);
        auto end = std::lower_bound(edges.ring.begin(), edges.ring.end(), cki[k + 1]);
        figures.counts.push_back(static_cast<int>(end - begin));
    }
    {
        auto begin = std::lower_bound(edges.ring.begin(), edges.ring.end(), cki.front());
        auto end = std::lower_bound(edges.ring.begin(), edges.ring.end(), cki.back());
        if (end - begin < 2) throw Error("no ring edges between the CK_i edges");
        figures.ring_hz = 1.0 / mean_period(std::vector<double>(begin, end));
    }
    const double ring_period = 1.0 / figures.ring_hz;
    const double ck2_period = 2.0 * ring_period;
    const double ckm_period = 0.5 * figures.cki_period;

    // chain delay and CK_i to CK_q, on every CK_i edge but the last
    std::vector<double> delays, iqs, highs, skews;
    for (std::size_t k = 0; k + 1 < cki.size(); ++k) {
        const double ckm = latest_before(edges.ckm, cki[k], "pll_divm");
        const double ck2 = latest_before(edges.ck2, ckm, "pll_div2");
        const double ring = latest_before(edges.ring, ck2, "ring");
        if (cki[k] - ckm > ckm_period || ckm - ck2 > ck2_period || ck2 - ring > ring_period)
            throw Error("a divider stage takes longer than its input period at CK_i edge " + nanoseconds(cki[k]));
        delays.push_back(cki[k] - ring);

        auto ckq = std::upper_bound(edges.ckq.begin(), edges.ckq.end(), cki[k]);
        if (ckq == edges.ckq.end() || *ckq > cki[k + 1]) throw Error("no CK_q edge within the CK_i cycle at " + nanoseconds(cki[k]));
        const double fall = latest_before(edges.ckm_falls, *ckq, "falling pll_divm");
        if (fall < ckm) throw Error("CK_q rises before pll_divm falls in the CK_i cycle at " + nanoseconds(cki[k]));
        iqs.push_back(*ckq - cki[k]);
        highs.push_back(fall - ckm);
        skews.push_back((*ckq - fall) - (cki[k] - ckm));
    }
    figures.delay = mean(delays);
    figures.iq = mean(iqs);

    // The pll_divm high time is a count of its input's half periods, so it scales with the period;
    // the pll_divq skew between its two outputs does not.
    figures.iq_at_lock = mean(highs) / ckm_period * (0.5 * tref) + mean(skews);

    figures.divm_duty = duty(edges.ckm, edges.ckm_falls, cki.front(), cki.back());
    if (!edges.ck2_falls.empty()) figures.div2_duty = duty(edges.ck2, edges.ck2_falls, cki.front(), cki.back());
    return figures;
}

Line fit_line(const std::vector<double>& x, const std::vector<double>& y) {
    if (x.size() != y.size() || x.size() < 2) throw Error("a line needs at least two points");
    const double mx = mean(x);
    const double my = mean(y);
    double sxx = 0.0, sxy = 0.0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        sxx += (x[k] - mx) * (x[k] - mx);
        sxy += (x[k] - mx) * (y[k] - my);
    }
    if (!(sxx > 0.0)) throw Error("a line needs two different abscissae");
    Line line;
    line.slope = sxy / sxx;
    line.intercept = my - line.slope * mx;
    return line;
}

PumpFigures pump_figures(const PumpTraces& traces, double vdd, bool need_gain) {
    const auto& time = traces.time;
    const auto& current = traces.current;
    const double hysteresis = 0.1 * vdd;
    const auto ref = crossings(time, traces.ref, 0.5 * vdd, Slope::rising, hysteresis);
    const auto cki = crossings(time, traces.cki, 0.5 * vdd, Slope::rising, hysteresis);
    const auto ckq = crossings(time, traces.ckq, 0.5 * vdd, Slope::rising, hysteresis);
    if (ref.empty() || cki.empty() || ckq.empty()) throw Error("REF, CK_i or CK_q never rises");

    PumpFigures figures;
    std::vector<double> offsets, charges;
    for (double r : ref) {
        auto after = std::lower_bound(cki.begin(), cki.end(), r);
        double c = after != cki.end() ? *after : cki.back();
        if (after != cki.begin() && (after == cki.end() || r - *(after - 1) < *after - r)) c = *(after - 1);
        const double offset = r - c;

        // currents and delays, REF ahead of CK_i
        if (offset > -0.7e-9 && offset < -0.3e-9) {
            auto q = std::upper_bound(ckq.begin(), ckq.end(), c);
            if (q == ckq.end()) continue;
            const double iup = time_average(time, current, r + 0.5 * (c - r), c - 10e-12);
            const double both = time_average(time, current, c + 0.5 * (*q - c), *q - 20e-12);
            const double idn = iup - both;
            if (!(iup > 0.0) || !(idn > 0.0))
                throw Error("the UP current " + std::to_string(iup * 1e6) + " uA or the DN current " +
                            std::to_string(idn * 1e6) + " uA is not positive in the cycle at " + nanoseconds(r));
            const double up_on = first_crossing(time, current, r, c, 0.5 * iup, true);
            const double dn_on = first_crossing(time, current, c, *q, iup - 0.5 * idn, false);
            figures.iup = iup;
            figures.idn = idn;
            figures.delay = 0.5 * ((up_on - r) + (dn_on - c));
            ++figures.window_cycles;
        }

        // net charge of a whole cycle near lock
        if (std::fabs(offset) < 0.2e-9) {
            const double from = c - 1.5e-9;
            const double to = c + 2.5e-9;
            if (from < time.front() || to > time.back()) continue;
            offsets.push_back(offset);
            charges.push_back(charge(time, current, from, to));
        }
    }
    if (figures.window_cycles == 0) throw Error("no cycle with REF 0.3 to 0.7 ns ahead of CK_i to take the currents from");

    figures.gain_cycles = static_cast<int>(offsets.size());
    if (!need_gain) return figures;
    if (offsets.size() < 3) throw Error("fewer than three whole cycles near lock to take the gain from");
    const Line line = fit_line(offsets, charges);
    if (!(line.slope < 0.0))
        throw Error("the net charge rises with REF - CK_i (" + std::to_string(line.slope) +
                    " C/s): the detector pumps the wrong way");
    figures.gain = line.slope;
    figures.lock = -line.intercept / line.slope;
    const auto [low, high] = std::minmax_element(offsets.begin(), offsets.end());
    if (!(figures.lock > *low && figures.lock < *high))
        throw Error("the lock point " + picoseconds(figures.lock) + " lies outside the offsets measured, " +
                    picoseconds(*low) + " to " + picoseconds(*high));
    return figures;
}

SamplerFigures sampler_figures(const std::vector<double>& time, const std::vector<double>& ref,
                               const std::vector<double>& si, const std::vector<double>& sq, double vdd,
                               double tref) {
    const double hysteresis = 0.1 * vdd;
    const auto ref_edges = crossings(time, ref, 0.5 * vdd, Slope::rising, hysteresis);
    if (ref_edges.empty()) throw Error("REF never rises");

    SamplerFigures figures;
    auto walk = [&](const std::vector<double>& trace, const char* name, int& changes) {
        for (Slope slope : {Slope::rising, Slope::falling}) {
            for (double t : crossings(time, trace, 0.5 * vdd, slope, hysteresis)) {
                if (t < ref_edges.front()) continue;
                const double delay = t - latest_before(ref_edges, t, "REF");
                if (delay > 0.5 * tref)
                    throw Error(std::string(name) + " changes at " + nanoseconds(t) +
                                " with no REF edge in the half period before");
                figures.delay = std::max(figures.delay, delay);
                ++changes;
            }
        }
    };
    walk(si, "SI", figures.si_changes);
    walk(sq, "SQ", figures.sq_changes);
    if (figures.si_changes == 0 || figures.sq_changes == 0) throw Error("SI or SQ never changes after a REF edge");
    return figures;
}

Settling settling(const std::vector<double>& time, const std::vector<double>& value, double from,
                  double tolerance) {
    if (time.size() != value.size() || time.size() < 2) throw Error("the trace is empty or ragged");
    if (from < time.front() || from >= time.back()) throw Error("the start " + nanoseconds(from) + " lies outside the run");
    Settling result;
    result.final_value = value.back();
    const double band = tolerance * std::fabs(result.final_value);
    if (!(band > 0.0)) throw Error("the trace ends at zero, so it has no settling band");

    const double tail = time.back() - 0.2 * (time.back() - from);
    for (std::size_t i = 0; i < time.size(); ++i)
        if (time[i] >= tail && std::fabs(value[i] - result.final_value) > 0.2 * band)
            throw Error("the trace still moves by more than a fifth of the band in the last fifth of the run, at " +
                        nanoseconds(time[i]));

    result.time = 0.0;
    for (std::size_t i = time.size() - 1; i > 0; --i) {
        if (time[i - 1] < from) break;
        if (std::fabs(value[i - 1] - result.final_value) > band) {
            // crossing into the band between samples i-1 and i
            const double a = std::fabs(value[i - 1] - result.final_value);
            const double b = std::fabs(value[i] - result.final_value);
            const double t = time[i - 1] + (time[i] - time[i - 1]) * (a - band) / (a - b);
            result.time = t - from;
            break;
        }
    }
    return result;
}

int run_char(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.size() < 2) {
        err << "pll_measure: char needs one of ring, divider, pump, sampler, settle, sample, level, enable, lock\n";
        return 2;
    }
    const std::string& what = args[1];
    try {
        if (what == "ring") return char_ring(args, out);
        if (what == "divider") return char_divider(args, out);
        if (what == "pump") return char_pump(args, out);
        if (what == "sampler") return char_sampler(args, out);
        if (what == "settle") return char_settle(args, out);
        if (what == "sample") return char_sample(args, out);
        if (what == "level") return char_level(args, out);
        if (what == "enable") return char_enable(args, out);
        if (what == "lock") return char_lock(args, out);
    } catch (const std::exception& error) {
        err << "pll_measure: char " << what << ": " << error.what() << "\n";
        return 1;
    }
    err << "pll_measure: unknown char measurement '" << what << "'\n";
    return 2;
}

}  // namespace measure
