#include "measure/pdcp_noise.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

const double pi = 3.14159265358979323846;
const double boltzmann = 1.380649e-23;

bool parse_value(const std::string& text, double& value) {
    std::istringstream in(text);
    in >> value;
    return !in.fail() && in.eof() && std::isfinite(value);
}

void check_spectrum(const std::vector<double>& frequency, const std::vector<double>& power, const char* what) {
    if (frequency.size() != power.size() || frequency.size() < 2)
        throw Error(std::string("the ") + what + " spectrum is empty or ragged");
    for (double p : power)
        if (!(p > 0.0) || !std::isfinite(p)) throw Error(std::string("the ") + what + " spectrum is not positive");
}

std::string line_of(const std::string& key, const std::vector<double>& values) {
    std::string line = key + " =";
    char text[32];
    for (double v : values) {
        std::snprintf(text, sizeof text, " %.6e", v);
        line += text;
    }
    return line + "\n";
}

}  // namespace


std::map<std::string, GroupNoise> group_noise(const NoiseTable& table,
                                              const std::vector<std::pair<std::string, std::string>>& groups) {
    const std::size_t points = table.frequency().size();
    std::map<std::string, GroupNoise> result;
    for (const auto& group : groups) result[group.first] = {std::vector<double>(points), std::vector<double>(points)};
    result["other"] = {std::vector<double>(points), std::vector<double>(points)};

    const std::vector<double>& spectrum = table.column("onoise_spectrum");
    std::vector<double> sum(points, 0.0);
    int devices = 0;
    for (std::size_t i = 0; i < table.names.size(); ++i) {
        const std::string& name = table.names[i];
        if (name.compare(0, 7, "onoise_") != 0 || name == "onoise_spectrum") continue;
        const auto partner = std::find(table.names.begin(), table.names.end(), name + "_1overf");
        if (partner == table.names.end()) continue;
        const std::vector<double>& flicker = table.columns[partner - table.names.begin()];

        // instance path without the device letter
        std::string path = name.substr(7);
        const auto dot = path.find('.');
        if (dot != std::string::npos && dot == 1) path = path.substr(2);
        std::string group = "other";
        for (const auto& candidate : groups)
            if (path.compare(0, candidate.second.size(), candidate.second) == 0) {
                group = candidate.first;
                break;
            }

        GroupNoise& target = result[group];
        for (std::size_t k = 0; k < points; ++k) {
            const double total = table.columns[i][k] * table.columns[i][k];
            const double slow = std::min(total, flicker[k] * flicker[k]);
            target.white[k] += total - slow;
            target.flicker[k] += slow;
            sum[k] += total;
        }
        ++devices;
    }
    if (devices == 0) throw Error("the noise table holds no device contributions (pts_per_summary missing?)");

    // the devices must add up to the whole
    for (std::size_t k = 0; k < points; ++k) {
        const double whole = spectrum[k] * spectrum[k];
        if (!(whole > 0.0) || std::fabs(sum[k] - whole) > 0.01 * whole)
            throw Error("the devices add up to " + std::to_string(sum[k]) + " of " + std::to_string(whole) +
                        " at " + std::to_string(table.frequency()[k]) + " Hz");
    }
    return result;
}

std::vector<double> gated_noise(const GroupNoise& inside, const GroupNoise& outside, double duty) {
    if (!(duty > 0.0 && duty < 1.0)) throw Error("the window's duty must lie between 0 and 1");
    const std::size_t points = outside.white.size();
    if (inside.white.size() != points || inside.flicker.size() != points || outside.flicker.size() != points)
        throw Error("the inside and outside spectra differ in length");
    std::vector<double> average(points);
    for (std::size_t k = 0; k < points; ++k)
        average[k] = outside.white[k] + outside.flicker[k] + duty * (inside.white[k] - outside.white[k]) +
                     duty * duty * (inside.flicker[k] - outside.flicker[k]);
    return average;
}

double window_duty(const std::vector<double>& time, const std::vector<double>& up, const std::vector<double>& dn,
                   double vdd, double period) {
    if (time.size() < 2 || up.size() != time.size() || dn.size() != time.size())
        throw Error("the window traces are empty or ragged");
    if (!(vdd > 0.0) || !(period > 0.0)) throw Error("vdd and the period must be positive");
    const double half = 0.5 * vdd;

    // time both are high, each linear between samples
    double both = 0.0;
    for (std::size_t i = 1; i < time.size(); ++i) {
        const double t0 = time[i - 1], t1 = time[i];
        if (!(t1 > t0)) throw Error("the window trace's time does not rise");
        auto high_span = [&](double a, double b, double& from, double& to) {
            from = t0;
            to = t1;
            if (a >= half && b >= half) return true;
            if (a < half && b < half) return false;
            const double cross = t0 + (half - a) / (b - a) * (t1 - t0);
            if (a < half) from = cross; else to = cross;
            return true;
        };
        double u0, u1, d0, d1;
        if (high_span(up[i - 1], up[i], u0, u1) && high_span(dn[i - 1], dn[i], d0, d1))
            both += std::max(0.0, std::min(u1, d1) - std::max(u0, d0));
    }
    if (both > period) throw Error("UP and DN overlap for longer than a cycle");
    return both / period;
}

double r_branch_noise(double frequency, double r, double c, double temp_c) {
    if (!(r > 0.0) || !(c > 0.0) || !(frequency > 0.0)) throw Error("R, C and the frequency must be positive");
    const double x = 2.0 * pi * frequency * r * c;
    return 4.0 * boltzmann * (temp_c + 273.15) / r * x * x / (1.0 + x * x);
}

double spectrum_at(const std::vector<double>& frequency, const std::vector<double>& power, double at) {
    check_spectrum(frequency, power, "interpolated");
    if (at < frequency.front() || at > frequency.back())
        throw Error("the spectrum does not reach " + std::to_string(at) + " Hz");
    std::size_t k = 1;
    while (k + 1 < frequency.size() && frequency[k] < at) ++k;
    const double s = std::log(at / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
    return power[k - 1] * std::pow(power[k] / power[k - 1], s);
}

double integrate_power(const std::vector<double>& frequency, const std::vector<double>& power) {
    check_spectrum(frequency, power, "integrated");
    double total = 0.0;
    for (std::size_t k = 1; k < frequency.size(); ++k) {
        const double ratio = frequency[k] / frequency[k - 1];
        const double exponent = std::log(power[k] / power[k - 1]) / std::log(ratio);
        if (std::fabs(exponent + 1.0) < 1e-9)
            total += power[k - 1] * frequency[k - 1] * std::log(ratio);
        else
            total += power[k - 1] * frequency[k - 1] * (std::pow(ratio, exponent + 1.0) - 1.0) / (exponent + 1.0);
    }
    return total;
}

double rising_slope(const std::vector<double>& time, const std::vector<double>& value, double vdd, double after) {
    if (time.size() < 2 || value.size() != time.size()) throw Error("the edge trace is empty or ragged");
    if (!(vdd > 0.0)) throw Error("vdd must be positive");
    const auto mids = crossings(time, value, 0.5 * vdd, Slope::rising, 0.1 * vdd);
    double mid = -1.0;
    for (double t : mids)
        if (t > after) mid = t;
    if (mid < 0.0) throw Error("no rising edge after " + std::to_string(after * 1e9) + " ns");

    // the last 40 % crossing before it and the first 60 % crossing after it
    double t40 = -1.0, t60 = -1.0;
    for (double t : crossings(time, value, 0.4 * vdd, Slope::rising))
        if (t <= mid) t40 = t;
    for (double t : crossings(time, value, 0.6 * vdd, Slope::rising))
        if (t >= mid && t60 < 0.0) t60 = t;
    if (!(t40 >= 0.0) || !(t60 > t40))
        throw Error("the rising edge at " + std::to_string(mid * 1e9) + " ns has no clean 40 to 60 % span");
    return 0.2 * vdd / (t60 - t40);
}

double sampled_white(double sigma, double fref) {
    if (!(sigma > 0.0) || !(fref > 0.0)) throw Error("sigma and fref must be positive");
    return 2.0 * sigma * sigma / fref;
}

namespace {

void check_output(const std::vector<double>& frequency, const std::vector<double>& values, const std::string& key) {
    if (frequency.front() > 1e4 * (1 + 1e-9) || frequency.back() < 1e9 * (1 - 1e-9))
        throw Error("the frequency grid does not cover 1e4 to 1e9 Hz");
    for (double v : values)
        if (!(v > 0.0) || !std::isfinite(v)) throw Error(key + " holds a value that is not positive");
}

int run_current(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options = parse_options(
        args, {"inside", "outside", "window", "up", "dn", "vdd", "fref", "r", "c", "temp", "out"}, {});
    const NoiseTable inside = read_noise_table(options.text("inside"));
    const NoiseTable outside = read_noise_table(options.text("outside"));
    const std::vector<double>& frequency = outside.frequency();
    if (inside.frequency() != frequency) throw Error("the inside and outside runs have different frequencies");

    // groups by instance
    const std::vector<std::pair<std::string, std::string>> groups = {
        {"pump", "xqpdcp."}, {"bias", "xbias."}, {"filter_r", "xfilter.r1"}};
    auto in = group_noise(inside, groups);
    auto off = group_noise(outside, groups);

    // window duty from the lock transient
    const Wave wave = read_wave(options.text("window"));
    const double vdd = options.number("vdd");
    const double fref = options.number("fref");
    const double duty = window_duty(wave.time(), wave.vector(options.text("up")), wave.vector(options.text("dn")),
                                    vdd, 1.0 / fref);
    if (duty < 0.05 || duty > 0.6) throw Error("the window's duty is " + std::to_string(duty) + ", not near 1/4");

    const std::vector<double> pump = gated_noise(in.at("pump"), off.at("pump"), duty);
    const std::vector<double> bias = gated_noise(in.at("bias"), off.at("bias"), duty);
    std::vector<double> resistor(frequency.size());
    for (std::size_t k = 0; k < frequency.size(); ++k)
        resistor[k] = off.at("filter_r").white[k] + off.at("filter_r").flicker[k];
    check_output(frequency, pump, "noise.pump.current");
    check_output(frequency, bias, "noise.bias.current");
    check_output(frequency, resistor, "noise.filter_r.current");

    // R against its closed form
    const double r = options.number("r"), c = options.number("c"), temp = options.number("temp");
    for (double f : {1e6, 1e8}) {
        const double ratio = spectrum_at(frequency, resistor, f) / r_branch_noise(f, r, c, temp);
        char name[40];
        std::snprintf(name, sizeof name, "filter_r_check_%gmhz", f * 1e-6);
        print_figure(out, name, ratio, 4);
        if (std::fabs(ratio - 1.0) > 0.05)
            throw Error("the filter R gives " + std::to_string(ratio) + " of 4kT/R |sRC/(1+sRC)|^2 at " +
                        std::to_string(f) + " Hz");
    }

    // figures
    print_figure(out, "window_duty", duty, 4);
    const std::vector<std::pair<std::string, const std::vector<double>*>> rows = {
        {"pump_a2_per_hz", &pump},
        {"bias_a2_per_hz", &bias},
        {"filter_r_a2_per_hz", &resistor},
        {"pump_window_white_a2_per_hz", &in.at("pump").white},
        {"pump_window_flicker_a2_per_hz", &in.at("pump").flicker},
        {"other_window_white_a2_per_hz", &in.at("other").white}};
    const std::vector<std::pair<double, const char*>> decades = {{1e5, "0p1mhz"}, {1e6, "1mhz"}, {1e7, "10mhz"}};
    for (const auto& decade : decades) {
        std::size_t k = 0;
        while (k + 1 < frequency.size() && std::fabs(std::log(frequency[k] / decade.first)) > 1e-6) ++k;
        if (std::fabs(std::log(frequency[k] / decade.first)) > 1e-6)
            throw Error("the frequency grid has no point at " + std::to_string(decade.first) + " Hz");
        for (const auto& row : rows) {
            char text[96];
            std::snprintf(text, sizeof text, "%s_%s = %.3e\n", row.first.c_str(), decade.second, (*row.second)[k]);
            out << text;
        }
    }

    // noise file
    std::ofstream file(options.text("out"));
    if (!file) throw Error("cannot write " + options.text("out"));
    file << "# pump, bias and filter R noise into VCTRL, cycle averages, window duty " << duty << "\n";
    file << line_of("noise.frequency_hz", frequency);
    file << line_of("noise.pump.current", pump);
    file << line_of("noise.bias.current", bias);
    file << line_of("noise.filter_r.current", resistor);
    if (!file) throw Error("cannot write " + options.text("out"));
    err << "pll_measure: wrote " << options.text("out") << "\n";
    return 0;
}

// the frequency grid of a noise file that already holds it
std::vector<double> grid_of(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open noise file " + path);
    std::string line;
    while (std::getline(file, line)) {
        std::istringstream words(line);
        std::string key, equals;
        if (!(words >> key >> equals) || key != "noise.frequency_hz" || equals != "=") continue;
        std::vector<double> grid;
        for (std::string word; words >> word;) {
            double value = 0.0;
            if (!parse_value(word, value) || !(value > 0.0) || (!grid.empty() && !(value > grid.back())))
                throw Error(path + ": a garbled frequency grid");
            grid.push_back(value);
        }
        if (grid.size() < 2) throw Error(path + ": a frequency grid of fewer than two points");
        return grid;
    }
    throw Error(path + " has no noise.frequency_hz line");
}

int run_edges(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options = parse_options(args, {"name", "edges", "vdd", "fref", "after", "append"}, {});
    const std::string name = options.text("name");
    if (name.empty() || name.find_first_not_of("abcdefghijklmnopqrstuvwxyz_") != std::string::npos)
        throw Error("--name takes lower-case letters and underscores");
    const double vdd = options.number("vdd"), fref = options.number("fref"), after = options.number("after");
    const std::vector<double> grid = grid_of(options.text("append"));

    std::istringstream list(options.text("edges"));
    double variance = 0.0;
    int count = 0;
    for (std::string spec; list >> spec;) {
        const auto first = spec.find(':'), second = spec.find(':', first == std::string::npos ? 0 : first + 1);
        if (first == std::string::npos || second == std::string::npos)
            throw Error("an edge is NOISE:WAVE:VECTOR, not '" + spec + "'");
        const NoiseTable table = read_noise_table(spec.substr(0, first));
        const std::vector<double>& density = table.column("onoise_spectrum");
        std::vector<double> power(density.size());
        for (std::size_t k = 0; k < density.size(); ++k) power[k] = density[k] * density[k];
        const double vrms = std::sqrt(integrate_power(table.frequency(), power));
        const Wave wave = read_wave(spec.substr(first + 1, second - first - 1));
        const std::string vector = spec.substr(second + 1);
        const double slope = rising_slope(wave.time(), wave.vector(vector), vdd, after);
        const double sigma = vrms / slope;
        err << "pll_measure: " << vector << ": " << vrms * 1e6 << " uV rms, " << slope * 1e-12 << " V/ps, "
            << sigma * 1e15 << " fs\n";
        variance += sigma * sigma;
        ++count;
    }
    if (count == 0) throw Error("--edges names no edge");

    const double sigma = std::sqrt(variance);
    const double psd = sampled_white(sigma, fref);
    print_figure(out, name + "_sigma_fs", sigma * 1e15, 3);
    char text[96];
    std::snprintf(text, sizeof text, "%s_s2_per_hz = %.4e\n", name.c_str(), psd);
    out << text;

    std::ofstream file(options.text("append"), std::ios::app);
    if (!file) throw Error("cannot append to " + options.text("append"));
    file << line_of("noise." + name + ".input_time", std::vector<double>(grid.size(), psd));
    if (!file) throw Error("cannot append to " + options.text("append"));
    return 0;
}

}  // namespace

int run_pdcp_noise(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    if (args.size() < 2) throw Error("pdcp-noise needs current or edges");
    std::vector<std::string> rest(args.begin() + 1, args.end());
    if (args[1] == "current") return run_current(rest, out, err);
    if (args[1] == "edges") return run_edges(rest, out, err);
    throw Error("pdcp-noise takes current or edges, not '" + args[1] + "'");
}

}  // namespace measure
