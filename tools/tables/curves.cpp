#include "tables/curves.hpp"

#include <cmath>
#include <stdexcept>
#include <string>

namespace tables {

std::vector<double> derivative(const std::vector<double>& x, const std::vector<double>& y) {
    size_t n = x.size();
    if (n < 3 || y.size() != n) throw std::invalid_argument("derivative needs three or more equal-length points");
    for (size_t i = 1; i < n; ++i)
        if (!(x[i] > x[i - 1])) throw std::invalid_argument("derivative needs ascending x");

    std::vector<double> slope(n);
    for (size_t i = 0; i < n; ++i) {
        size_t mid = i == 0 ? 1 : (i == n - 1 ? n - 2 : i);
        double h1 = x[mid] - x[mid - 1];
        double h2 = x[mid + 1] - x[mid];
        double a = y[mid - 1], b = y[mid], c = y[mid + 1];

        // Parabola through the three points, differentiated at x[i]
        double first = (b - a) / h1;
        double second = ((c - b) / h2 - first) / (h1 + h2);
        double u = x[i] - x[mid - 1];
        slope[i] = first + second * (2 * u - h1);
    }
    return slope;
}

std::vector<double> log_derivative(const std::vector<double>& x, const std::vector<double>& y) {
    std::vector<double> logs(y.size());
    for (size_t i = 0; i < y.size(); ++i) {
        if (!(std::fabs(y[i]) > 0)) throw std::invalid_argument("log derivative of a zero value");
        logs[i] = std::log(std::fabs(y[i]));
    }
    return derivative(x, logs);
}

double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at) {
    size_t n = x.size();
    if (n < 2 || y.size() != n) throw std::invalid_argument("interpolate needs two or more equal-length points");
    double span = x[n - 1] - x[0];
    double slack = 1e-9 * std::fabs(span);
    if (at < x[0] - slack || at > x[n - 1] + slack)
        throw std::out_of_range("interpolate: " + std::to_string(at) + " outside the data");

    size_t high = 1;
    while (high < n - 1 && x[high] < at) ++high;
    double fraction = (at - x[high - 1]) / (x[high] - x[high - 1]);
    return y[high - 1] + fraction * (y[high] - y[high - 1]);
}

double crossing(const std::vector<double>& t, const std::vector<double>& v, double level, double after, bool rising) {
    for (size_t i = 1; i < t.size() && i < v.size(); ++i) {
        if (t[i] <= after) continue;
        double a = v[i - 1] - level;
        double b = v[i] - level;
        bool crossed = rising ? (a < 0 && b >= 0) : (a > 0 && b <= 0);
        if (!crossed) continue;
        double when = t[i - 1] + (t[i] - t[i - 1]) * a / (a - b);
        if (when > after) return when;
    }
    throw std::runtime_error(std::string("no ") + (rising ? "rising" : "falling") + " crossing of " +
                             std::to_string(level) + " after " + std::to_string(after));
}

std::vector<double> bias_grid(double stop, double step) {
    std::vector<double> grid;
    long count = static_cast<long>(std::floor(stop / step + 1e-6));
    for (long i = 0; i <= count; ++i) grid.push_back(i * step);
    if (stop - grid.back() > 1e-6 * step) grid.push_back(stop);
    return grid;
}

double gate_capacitance(double imaginary_current, double frequency) {
    constexpr double pi = 3.14159265358979323846;
    return -imaginary_current / (2 * pi * frequency);
}

std::vector<DeviceRow> device_rows(const SweepData& sweep, const std::vector<double>& cgg, double fins,
                                   const std::vector<double>& grid) {
    if (!(fins > 0) || !(sweep.delta > 0)) throw std::invalid_argument("device_rows needs fins and a Vds step");
    if (cgg.size() != grid.size()) throw std::invalid_argument("device_rows needs one Cgg per grid point");
    if (sweep.lower.size() != sweep.bias.size() || sweep.upper.size() != sweep.bias.size())
        throw std::invalid_argument("device_rows needs equal-length sweeps");
    std::vector<double> gm_id = log_derivative(sweep.bias, sweep.current);

    std::vector<double> gds(sweep.bias.size());
    for (size_t i = 0; i < gds.size(); ++i) gds[i] = (sweep.upper[i] - sweep.lower[i]) / (2 * sweep.delta);

    std::vector<DeviceRow> rows;
    for (size_t k = 0; k < grid.size(); ++k) {
        DeviceRow row;
        row.vgs = grid[k];
        row.id = interpolate(sweep.bias, sweep.current, grid[k]) / fins;
        row.gm_id = interpolate(sweep.bias, gm_id, grid[k]);
        row.gm = row.gm_id * row.id;
        row.gds = interpolate(sweep.bias, gds, grid[k]) / fins;
        row.cgg = cgg[k] / fins;
        rows.push_back(row);
    }
    return rows;
}

InverterDelay inverter_delay(const std::vector<double>& t, const std::vector<double>& input,
                             const std::vector<double>& output, double vdd, double second_edge) {
    double half = vdd / 2;
    if (t.empty() || t.back() <= second_edge) throw std::runtime_error("run ends before the second edge");
    if (interpolate(t, output, t.front()) < 0.95 * vdd) throw std::runtime_error("output does not start high");
    if (interpolate(t, output, second_edge) > 0.05 * vdd) throw std::runtime_error("output not low before the falling input");
    if (output.back() < 0.95 * vdd) throw std::runtime_error("output not high at the end of the run");

    InverterDelay delay;
    double input_rise = crossing(t, input, half, t.front(), true);
    delay.fall = crossing(t, output, half, input_rise, false) - input_rise;
    double input_fall = crossing(t, input, half, second_edge, false);
    delay.rise = crossing(t, output, half, input_fall, true) - input_fall;
    if (input_rise > second_edge) throw std::runtime_error("input rises after the second edge");
    return delay;
}

}  // namespace tables
