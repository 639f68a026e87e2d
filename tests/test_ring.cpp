#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <functional>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/fd.hpp"
#include "measure/ring.hpp"

using namespace measure;

namespace {

const double vmid = 0.35;
const double gain = 1.8;  // Kvco/f at VMID, 1/V
const std::vector<double> points = {0.225, 0.2875, 0.35, 0.4125, 0.475};

std::string case_file(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "ring" / name).string();
}

std::string scratch_file(const std::string& name) {
    return (std::filesystem::temp_directory_path() / ("buttress_ring_" + std::to_string(getpid()) + "_" + name))
        .string();
}

// bands 10 % apart at VMID, each a straight line with Kvco/f = 1.8 /V there; scale moves one band
RingCurves straight_bands(const std::function<double(int)>& scale = [](int) { return 1.0; }) {
    RingCurves curves;
    for (int b = 0; b < ring_bands; ++b) {
        BandCurve curve;
        curve.band = b;
        const double f_mid = 3e9 * std::pow(1.1, b) * scale(b);
        for (double v : points) {
            curve.vctrl.push_back(v);
            curve.freq.push_back(f_mid * (1.0 + gain * (v - vmid)));
        }
        curves.bands.push_back(curve);
    }
    return curves;
}

std::string as_text(const RingCurves& curves) {
    std::ostringstream text;
    write_curves(text, curves);
    return text.str();
}

RingCurves parse_text(const std::string& text) {
    std::istringstream in(text);
    return parse_curves(in, "test");
}

// overlap of a band with the one above, both straight, from their scales
double expected_overlap(double low_scale, double high_scale) {
    const double top = low_scale * (1.0 + gain * 0.125);
    const double bottom = high_scale * 1.1 * (1.0 - gain * 0.125);
    const double span = std::min(low_scale, high_scale * 1.1) * gain * 0.25;
    return 100.0 * (top - bottom) / span;
}

}  // namespace

TEST_CASE("ring: straight bands give their overlap, reach, gain and FD step") {
    const RingFigures figures = analyse_ring(straight_bands(), vmid, -0.44e-12, 110e-12);
    CHECK_NEAR(figures.fmin, 3e9 * (1.0 - gain * 0.125), 1e3);
    CHECK_NEAR(figures.fmax, 3e9 * std::pow(1.1, 15) * (1.0 + gain * 0.125), 1e4);
    CHECK_NEAR(figures.overlap_pct, expected_overlap(1.0, 1.0), 1e-6);
    CHECK_NEAR(figures.overlap_pct, 82.78, 0.01);
    for (const auto& band : figures.bands) CHECK_NEAR(band.kvco_per_f, gain, 1e-9);
    CHECK_NEAR(figures.bands[5].reach_low, 0.225 / (1.0 - 1.0 / 1.1), 1e-9);
    CHECK_NEAR(figures.bands[5].reach_high, 2.25, 1e-9);
    CHECK(figures.bands[0].reach_low < 0.0);
    CHECK(figures.bands[15].reach_high < 0.0);
    CHECK_NEAR(figures.reach_min_ratio, 2.25, 1e-9);
    CHECK(figures.reach_short == 0);
    CHECK_NEAR(figures.fd_step_max_pct, 100.0 * gain * 0.44 / 110.0, 1e-9);
    CHECK_NEAR(figures.bands[3].fd_step_pct, 0.72, 1e-9);
}

TEST_CASE("ring: the smallest overlap is found low or high, whichever is smaller") {
    // band 3 slowed, band 10 sped up; each narrows the overlap on one side
    auto low_deeper = [](int b) { return b == 3 ? 0.95 : b == 10 ? 1.02 : 1.0; };
    auto high_deeper = [](int b) { return b == 3 ? 0.95 : b == 10 ? 1.08 : 1.0; };

    const RingFigures low = analyse_ring(straight_bands(low_deeper), vmid, 0.44e-12, 110e-12);
    CHECK(low.overlap_band == 3);
    CHECK_NEAR(low.overlap_pct, expected_overlap(0.95, 1.0), 1e-6);
    CHECK_NEAR(low.overlap_pct, 72.81, 0.01);

    const RingFigures high = analyse_ring(straight_bands(high_deeper), vmid, 0.44e-12, 110e-12);
    CHECK(high.overlap_band == 9);
    CHECK_NEAR(high.overlap_pct, expected_overlap(1.0, 1.08), 1e-6);
    CHECK_NEAR(high.overlap_pct, 67.62, 0.01);
}

TEST_CASE("ring: bands that do not meet give a negative overlap and a short reach") {
    auto gap = [](int b) { return b >= 8 ? 1.5 : 1.0; };
    const RingFigures figures = analyse_ring(straight_bands(gap), vmid, 0.44e-12, 110e-12);
    CHECK(figures.overlap_band == 7);
    CHECK(figures.overlap_pct < 0.0);
    CHECK(figures.bands[7].reach_short);
    CHECK(figures.bands[8].reach_short);
    CHECK(figures.reach_short == 2);
    CHECK_NEAR(figures.reach_min_ratio, 0.225 / (1.5 * 1.1 - 1.0), 1e-9);
}

TEST_CASE("ring: slope of a curved band and the control voltage for a frequency") {
    BandCurve curve;
    for (double v : points) {
        curve.vctrl.push_back(v);
        curve.freq.push_back(5e9 + 8e9 * v + 6e9 * v * v);
    }
    CHECK_NEAR(slope_at(curve, 0.35), 8e9 + 12e9 * 0.35, 1.0);
    CHECK_NEAR(slope_at(curve, 0.225), 8e9 + 12e9 * 0.225, 1.0);
    CHECK_NEAR(slope_at(curve, 0.45), 8e9 + 12e9 * 0.45, 1.0);
    CHECK_NEAR(frequency_at(curve, 0.35), 5e9 + 8e9 * 0.35 + 6e9 * 0.35 * 0.35, 1.0);
    CHECK_THROWS(frequency_at(curve, 0.5));

    int clamped = 0;
    CHECK_NEAR(vctrl_for(curve, curve.freq[2], &clamped), 0.35, 1e-12);
    CHECK(clamped == 0);
    CHECK_NEAR(vctrl_for(curve, 1e9, &clamped), 0.225, 1e-12);
    CHECK(clamped == -1);
    CHECK_NEAR(vctrl_for(curve, 20e9, &clamped), 0.475, 1e-12);
    CHECK(clamped == 1);
}

TEST_CASE("ring: a curve file reads back as written") {
    RingCurves curves = straight_bands();
    curves.comments = {"ring bench at tt"};
    const RingCurves again = parse_text(as_text(curves));
    CHECK(again.comments.size() == 1 && again.comments.front() == "ring bench at tt");
    CHECK(again.bands.size() == 16);
    CHECK_NEAR(again.bands[9].freq[4], curves.bands[9].freq[4], 1e4);
}

TEST_CASE("ring: missing, repeated, unordered or non-monotonic bands fail") {
    const std::string text = as_text(straight_bands());
    std::vector<std::string> lines;
    std::istringstream in(text);
    for (std::string line; std::getline(in, line);) lines.push_back(line);
    auto join = [](const std::vector<std::string>& list) {
        std::string out;
        for (const auto& line : list) out += line + "\n";
        return out;
    };

    // band 15 missing
    CHECK_THROWS(parse_text(join({lines.begin(), lines.end() - 5})));
    // band 6 missing
    std::vector<std::string> no_six = lines;
    no_six.erase(no_six.begin() + 30, no_six.begin() + 35);
    CHECK_THROWS(parse_text(join(no_six)));
    // one point of band 2 missing
    std::vector<std::string> short_band = lines;
    short_band.erase(short_band.begin() + 12);
    CHECK_THROWS(parse_text(join(short_band)));
    // two points of band 4 swapped
    std::vector<std::string> swapped = lines;
    std::swap(swapped[21], swapped[22]);
    CHECK_THROWS(parse_text(join(swapped)));
    // an extra column
    std::vector<std::string> wide = lines;
    wide[3] += " 1";
    CHECK_THROWS(parse_text(join(wide)));

    // frequency falling with VCTRL inside band 11
    RingCurves bent = straight_bands();
    bent.bands[11].freq[3] = bent.bands[11].freq[1];
    CHECK_THROWS(parse_text(as_text(bent)));
    CHECK_THROWS(analyse_ring(bent, vmid, 0.44e-12, 110e-12));

    // band 8 slower than band 7 at VMID
    auto swap_order = [](int b) { return b == 8 ? 0.85 : 1.0; };
    CHECK_THROWS(analyse_ring(straight_bands(swap_order), vmid, 0.44e-12, 110e-12));

    // no point at VMID, no charge
    CHECK_THROWS(analyse_ring(straight_bands(), 0.33, 0.44e-12, 110e-12));
    CHECK_THROWS(analyse_ring(straight_bands(), vmid, 0.0, 110e-12));
}

TEST_CASE("ring: command reads a file and fails on a garbled or missing one") {
    const std::string path = scratch_file("curves.txt");
    {
        std::ofstream file(path);
        file << as_text(straight_bands());
    }
    std::ostringstream out, err;
    const std::vector<std::string> args = {"ring", "--curves", path, "--vmid", "0.35",
                                           "--qfd", "-0.44e-12", "--c", "105e-12", "--c1", "5e-12"};
    CHECK(run_command(args, out, err) == 0);
    CHECK(out.str().find("overlap_pct = 82.78\n") != std::string::npos);
    CHECK(out.str().find("kvco_per_f_b12 = 1.8000\n") != std::string::npos);
    CHECK(out.str().find("fd_step_max_pct = 0.720\n") != std::string::npos);
    std::filesystem::remove(path);

    std::vector<std::string> garbled = args;
    garbled[2] = case_file("garbled.txt");
    CHECK(run_command(garbled, out, err) == 1);
    std::vector<std::string> missing = args;
    missing[2] = case_file("no_such_file.txt");
    CHECK(run_command(missing, out, err) == 1);
    std::vector<std::string> no_charge = args;
    no_charge.resize(5);
    CHECK(run_command(no_charge, out, err) != 0);
}

namespace {

// leakage plus current pulses with 20 ps edges centred on their start and end
struct Pulse {
    double start, end, amps;
};

void fd_trace(const std::vector<Pulse>& pulses, std::vector<double>& time, std::vector<double>& current) {
    time.clear();
    current.clear();
    const double ramp = 20e-12;
    for (int i = 0; i <= 10000; ++i) {
        const double t = i * 10e-12;
        double amps = -0.2e-12;
        for (const auto& pulse : pulses) {
            auto edge = [&](double at) { return std::min(1.0, std::max(0.0, (t - at) / ramp + 0.5)); };
            amps += pulse.amps * (edge(pulse.start) - edge(pulse.end));
        }
        time.push_back(t);
        current.push_back(amps);
    }
}

}  // namespace

TEST_CASE("fd: one DN pulse gives its charge and sign") {
    std::vector<double> time, current;
    fd_trace({{49.05e-9, 53.05e-9, -110e-6}, {49.10e-9, 49.12e-9, -80e-6}}, time, current);
    const FdFigures figures = measure_fd(time, current, 10e-9, 90e-9, 20e-6);
    CHECK(figures.pulses.size() == 1);
    CHECK_NEAR(figures.pulses[0].charge, -110e-6 * 4e-9 - 80e-6 * 0.02e-9, 1e-16);
    CHECK_NEAR(figures.window_charge, figures.pulses[0].charge - 0.2e-12 * 80e-9, 1e-18);

    fd_trace({{20e-9, 24e-9, 110e-6}, {60e-9, 62e-9, -50e-6}}, time, current);
    const FdFigures two = measure_fd(time, current, 10e-9, 90e-9, 20e-6);
    CHECK(two.pulses.size() == 2);
    CHECK_NEAR(two.pulses[0].charge, 440e-15, 1e-16);
    CHECK_NEAR(two.pulses[1].charge, -100e-15, 1e-16);

    fd_trace({}, time, current);
    CHECK(measure_fd(time, current, 10e-9, 90e-9, 20e-6).pulses.empty());
    CHECK_THROWS(measure_fd(time, current, 10e-9, 200e-9, 20e-6));
}

TEST_CASE("fd: command checks the count and the sign, and fails on a missing file") {
    std::vector<double> time, current;
    fd_trace({{49.05e-9, 53.05e-9, -110e-6}}, time, current);
    const std::string path = scratch_file("fd.txt");
    {
        std::ofstream file(path);
        file << "time i(vvint)\n";
        for (std::size_t i = 0; i < time.size(); ++i) file << time[i] << " " << current[i] << "\n";
    }
    std::vector<std::string> args = {"fd", "--wave", path, "--current", "i(vvint)", "--from", "10e-9",
                                     "--to", "90e-9", "--sign", "-1"};
    std::ostringstream out, err;
    CHECK(run_command(args, out, err) == 0);
    CHECK(out.str().find("fd_charge_pc = -0.44000\n") != std::string::npos);
    CHECK(out.str().find("fd_sign = -1\n") != std::string::npos);

    args[10] = "1";
    CHECK(run_command(args, out, err) == 1);
    args[10] = "-1";
    args[6] = "60e-9";
    CHECK(run_command(args, out, err) == 1);
    std::filesystem::remove(path);
    args[6] = "10e-9";
    CHECK(run_command(args, out, err) == 1);
}
