#include "measure/edges.hpp"

#include <algorithm>
#include <string>

#include "measure/wave.hpp"

namespace measure {

namespace {

void check_lengths(const std::vector<double>& time, const std::vector<double>& value) {
    if (time.size() != value.size())
        throw Error("time has " + std::to_string(time.size()) + " samples, the waveform " +
                    std::to_string(value.size()));
    if (time.size() < 2) throw Error("a waveform needs at least two samples");
}

double interpolate(double t0, double v0, double t1, double v1, double at) {
    if (t1 == t0) return v1;
    return v0 + (v1 - v0) * (at - t0) / (t1 - t0);
}

}  // namespace

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope, double hysteresis) {
    check_lengths(time, value);
    if (hysteresis < 0.0) throw Error("negative hysteresis");

    // mirror a falling edge into a rising one
    const double sign = slope == Slope::rising ? 1.0 : -1.0;
    const double level = sign * threshold;
    std::vector<double> edges;
    bool armed = false;

    for (std::size_t i = 0; i < value.size(); ++i) {
        const double v = sign * value[i];
        if (armed && v >= level) {
            const double before = sign * value[i - 1];
            edges.push_back(time[i - 1] + (time[i] - time[i - 1]) * (level - before) / (v - before));
            armed = false;
        } else if (v < level - hysteresis) {
            armed = true;
        }
    }
    return edges;
}

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at) {
    check_lengths(time, value);
    if (at < time.front() || at > time.back())
        throw Error("time " + std::to_string(at * 1e9) + " ns lies outside the run");
    auto upper = std::upper_bound(time.begin(), time.end(), at);
    if (upper == time.end()) return value.back();
    const std::size_t i = static_cast<std::size_t>(upper - time.begin());
    return interpolate(time[i - 1], value[i - 1], time[i], value[i], at);
}

double time_average(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to) {
    check_lengths(time, value);
    if (!(to > from)) throw Error("empty averaging window");
    if (from < time.front() || to > time.back()) throw Error("averaging window lies outside the run");

    // trapezoids between the window ends and every sample inside
    double area = 0.0;
    double last_time = from;
    double last_value = value_at(time, value, from);
    auto first = std::upper_bound(time.begin(), time.end(), from);
    for (auto it = first; it != time.end() && *it < to; ++it) {
        const std::size_t i = static_cast<std::size_t>(it - time.begin());
        area += 0.5 * (last_value + value[i]) * (time[i] - last_time);
        last_time = time[i];
        last_value = value[i];
    }
    area += 0.5 * (last_value + value_at(time, value, to)) * (to - last_time);
    return area / (to - from);
}

}  // namespace measure
