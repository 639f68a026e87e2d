#include "measure/spur.hpp"

#include <algorithm>
#include <cmath>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

void check_trace(const std::vector<double>& time, const std::vector<double>& value, const char* what) {
    if (time.size() != value.size() || time.size() < 2)
        throw Error(std::string("the ") + what + " trace is empty or ragged");
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (!std::isfinite(time[i]) || !std::isfinite(value[i]))
            throw Error(std::string("the ") + what + " trace holds a value that is not a number");
        if (i > 0 && !(time[i] > time[i - 1]))
            throw Error(std::string("the ") + what + " trace's time does not rise");
    }
}

// high stretches of a logic trace; a stretch still high at the end of the run has no fall
std::vector<Pulse> pulses(const std::vector<double>& time, const std::vector<double>& value, double vdd,
                          const char* what) {
    const double threshold = 0.5 * vdd;
    const double hysteresis = 0.1 * vdd;
    std::vector<double> rises = crossings(time, value, threshold, Slope::rising, hysteresis);
    const std::vector<double> falls = crossings(time, value, threshold, Slope::falling, hysteresis);
    if (value.front() > threshold) rises.insert(rises.begin(), time.front());

    std::vector<Pulse> list;
    std::size_t next_fall = 0;
    for (double rise : rises) {
        while (next_fall < falls.size() && falls[next_fall] <= rise) ++next_fall;
        if (next_fall == falls.size())
            throw Error(std::string(what) + " rises at " + std::to_string(rise * 1e9) + " ns and never clears");
        list.push_back({rise, falls[next_fall]});
        ++next_fall;
    }
    return list;
}

}  // namespace

Ripple measure_ripple(const std::vector<double>& time, const std::vector<double>& value, double fref,
                      double from, int cycles) {
    check_trace(time, value, "VCTRL");
    if (!(fref > 0.0) || !std::isfinite(fref)) throw Error("fref must be positive");
    if (cycles < 1) throw Error("the window needs at least one whole cycle");
    const double span = cycles / fref;
    const double to = from + span;
    if (from < time.front() || to > time.back() * (1.0 + 1e-12))
        throw Error("the window " + std::to_string(from * 1e9) + " to " + std::to_string(to * 1e9) +
                    " ns is not inside the wave");
    const auto inside = std::count_if(time.begin(), time.end(), [&](double t) { return t >= from && t <= to; });
    if (inside < 20L * cycles) throw Error("fewer than 20 samples a cycle inside the window");

    // drift line through the window's ends
    const double start = value_at(time, value, from);
    const double end = value_at(time, value, std::min(to, time.back()));
    Ripple ripple;
    ripple.drift = (end - start) / span;

    // trapezoid over the samples and the window's ends, each segment cut into short pieces
    std::vector<double> points = {from};
    for (double t : time)
        if (t > from && t < to) points.push_back(t);
    points.push_back(to);
    const double piece = span / (2000.0 * cycles);
    const double omega = 2.0 * pi * fref;
    double real = 0.0, imag = 0.0;
    auto residue = [&](double t) {
        return value_at(time, value, std::min(t, time.back())) - start - ripple.drift * (t - from);
    };
    for (std::size_t i = 1; i < points.size(); ++i) {
        const int steps = std::max(1, static_cast<int>(std::ceil((points[i] - points[i - 1]) / piece)));
        const double h = (points[i] - points[i - 1]) / steps;
        for (int k = 0; k < steps; ++k) {
            const double t0 = points[i - 1] + k * h, t1 = t0 + h;
            const double x0 = residue(t0), x1 = residue(t1);
            real += 0.5 * h * (x0 * std::cos(omega * (t0 - from)) + x1 * std::cos(omega * (t1 - from)));
            imag += 0.5 * h * (x0 * std::sin(omega * (t0 - from)) + x1 * std::sin(omega * (t1 - from)));
        }
    }
    ripple.amplitude = 2.0 / span * std::hypot(real, imag);
    return ripple;
}

double spur_dbc(double kvco, double amplitude, double fref) {
    if (!(kvco > 0.0) || !std::isfinite(kvco)) throw Error("Kvco must be positive");
    if (!(fref > 0.0)) throw Error("fref must be positive");
    if (!(amplitude > 0.0)) throw Error("the ripple has no component at fref");
    return 20.0 * std::log10(kvco * amplitude / (2.0 * fref));
}

Spur estimate_spur(const std::vector<double>& time, const std::vector<double>& vctrl, double fref, double kvco,
                   double from, int cycles) {
    Spur spur;
    spur.ripple = measure_ripple(time, vctrl, fref, from, cycles);
    spur.dbc = spur_dbc(kvco, spur.ripple.amplitude, fref);
    return spur;
}

Restart measure_restart(const RestartTraces& traces, double vdd) {
    if (!traces.time || !traces.enable || !traces.up || !traces.dn) throw Error("a restart trace is missing");
    if (!(vdd > 0.0)) throw Error("vdd must be positive");
    check_trace(*traces.time, *traces.enable, "EN");
    check_trace(*traces.time, *traces.up, "UP");
    check_trace(*traces.time, *traces.dn, "DN");

    const auto enable = crossings(*traces.time, *traces.enable, 0.5 * vdd, Slope::rising, 0.1 * vdd);
    if (enable.empty()) throw Error("EN never rises");
    const double t_enable = enable.front();

    auto first_after = [&](const std::vector<double>& trace, const char* what) {
        for (const Pulse& pulse : pulses(*traces.time, trace, vdd, what))
            if (pulse.fall > t_enable) return pulse;
        throw Error(std::string("no ") + what + " pulse after EN rises");
    };
    const Pulse up = first_after(*traces.up, "UP");
    const Pulse dn = first_after(*traces.dn, "DN");

    Restart restart;
    restart.up_s = up.fall - up.rise;
    restart.both_halves = std::min(up.fall, dn.fall) > std::max(up.rise, dn.rise);
    restart.closed = std::max(up.fall, dn.fall);
    return restart;
}

RestartWorst worst_restart(const std::vector<Restart>& runs) {
    if (runs.empty()) throw Error("no restart run to judge");
    RestartWorst worst;
    for (const Restart& run : runs) {
        worst.up_max_s = std::max(worst.up_max_s, run.up_s);
        worst.both_halves = worst.both_halves && run.both_halves;
    }
    return worst;
}

namespace {

int run_spur(const std::vector<std::string>& args, std::ostream& out) {
    const Options options = parse_options(args, {"wave", "vctrl", "fref", "kvco", "from", "cycles"}, {});
    const double cycles = options.number("cycles");
    if (cycles != std::floor(cycles) || cycles < 1 || cycles > 1000) throw Error("--cycles takes a whole number");
    const Wave wave = read_wave(options.text("wave"));
    const double fref = options.number("fref");
    const double kvco = options.number("kvco");
    const Spur spur = estimate_spur(wave.time(), wave.vector(options.text("vctrl")), fref, kvco,
                                    options.number("from"), static_cast<int>(cycles));
    print_figure(out, "spur_dbc", spur.dbc, 2);
    print_figure(out, "spur_ripple_uv", spur.ripple.amplitude * 1e6, 3);
    print_figure(out, "spur_drift_mv_per_us", spur.ripple.drift * 1e-3, 4);
    return 0;
}

int run_restart(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options = parse_options(args, {"waves", "en", "up", "dn", "vdd"}, {});
    std::istringstream list(options.text("waves"));
    std::vector<Restart> runs;
    std::string path;
    while (list >> path) {
        const Wave wave = read_wave(path);
        RestartTraces traces;
        traces.time = &wave.time();
        traces.enable = &wave.vector(options.text("en"));
        traces.up = &wave.vector(options.text("up"));
        traces.dn = &wave.vector(options.text("dn"));
        runs.push_back(measure_restart(traces, options.number("vdd")));
        err << "pll_measure: " << path << ": first UP pulse " << runs.back().up_s * 1e9 << " ns, "
            << (runs.back().both_halves ? "both halves" : "one half only") << "\n";
    }
    const RestartWorst worst = worst_restart(runs);
    print_figure(out, "up_max_ns", worst.up_max_s * 1e9, 4);
    print_figure(out, "both_halves", worst.both_halves ? 1 : 0, 0);
    print_figure(out, "orders", static_cast<double>(runs.size()), 0);
    return 0;
}

}  // namespace

int run_detector(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.front() == "spur") return run_spur(args, out);
    return run_restart(args, out, err);
}

}  // namespace measure
