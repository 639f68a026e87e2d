#include "measure/fd.hpp"

#include <cmath>
#include <cstdio>

#include "measure/edges.hpp"
#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

// trapezoidal integral of the piecewise-linear current over [from, to]
double charge_between(const std::vector<double>& time, const std::vector<double>& current, double from,
                      double to) {
    if (to <= from) return 0.0;
    return time_average(time, current, from, to) * (to - from);
}

}  // namespace

FdFigures measure_fd(const std::vector<double>& time, const std::vector<double>& current, double from,
                     double to, double threshold, double merge_gap, double guard) {
    if (time.size() != current.size() || time.size() < 2) throw Error("the current trace is empty or ragged");
    if (!(threshold > 0.0)) throw Error("the pulse threshold must be positive");
    if (!(to > from)) throw Error("the window must end after it starts");
    if (from < time.front() || to > time.back())
        throw Error("the window " + std::to_string(from * 1e9) + " to " + std::to_string(to * 1e9) +
                    " ns is not inside the run");

    FdFigures figures;
    figures.window_charge = charge_between(time, current, from, to);

    // stretches over the threshold
    std::vector<FdPulse> stretches;
    bool inside = false;
    for (std::size_t i = 0; i < time.size(); ++i) {
        if (time[i] < from || time[i] > to) continue;
        const bool over = std::fabs(current[i]) > threshold;
        if (over && !inside) stretches.push_back({time[i], time[i], 0.0});
        if (over) stretches.back().end = time[i];
        inside = over;
    }
    for (const auto& stretch : stretches) {
        if (!figures.pulses.empty() && stretch.start - figures.pulses.back().end < merge_gap)
            figures.pulses.back().end = stretch.end;
        else
            figures.pulses.push_back(stretch);
    }

    for (auto& pulse : figures.pulses) {
        const double start = std::max(from, pulse.start - guard);
        const double end = std::min(to, pulse.end + guard);
        pulse.charge = charge_between(time, current, start, end);
    }
    return figures;
}

int run_fd(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options =
        parse_options(args, {"wave", "current", "from", "to", "sign"}, {"threshold"});
    const double sign = options.number("sign");
    if (sign != 1.0 && sign != -1.0) throw Error("--sign takes 1 or -1");
    const double threshold = options.has("threshold") ? options.number("threshold") : 20e-6;

    const Wave wave = read_wave(options.text("wave"));
    const FdFigures figures = measure_fd(wave.time(), wave.vector(options.text("current")),
                                         options.number("from"), options.number("to"), threshold);

    const int count = static_cast<int>(figures.pulses.size());
    print_figure(out, "fd_pulses", count, 0);
    print_figure(out, "fd_window_charge_pc", figures.window_charge * 1e12, 5);
    if (count != 1) {
        err << "pll_measure: " << count << " FD pulses in the window, expected exactly one\n";
        return 1;
    }
    const FdPulse& pulse = figures.pulses.front();
    const double pulse_sign = pulse.charge < 0.0 ? -1.0 : 1.0;
    print_figure(out, "fd_charge_pc", pulse.charge * 1e12, 5);
    print_figure(out, "fd_sign", pulse_sign, 0);
    print_figure(out, "fd_width_ns", (pulse.end - pulse.start) * 1e9, 3);
    if (pulse_sign != sign) {
        err << "pll_measure: the FD pulse has the wrong sign\n";
        return 1;
    }
    return 0;
}

}  // namespace measure
