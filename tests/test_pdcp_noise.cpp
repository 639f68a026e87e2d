#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/pdcp_noise.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const double pi = 3.14159265358979323846;
const double kt4 = 4.0 * 1.380649e-23 * 298.15;

std::string noise_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "pdcp_noise" / name).string();
}

std::string scratch(const std::string& name) {
    return (std::filesystem::temp_directory_path() /
            ("buttress_pdcp_noise_" + std::to_string(getpid()) + "_" + name))
        .string();
}

GroupNoise flat(double white, double flicker, std::size_t points = 3) {
    return {std::vector<double>(points, white), std::vector<double>(points, flicker)};
}

// UP high over [up_rise, up_fall], DN over [dn_rise, dn_fall], 20 ps edges, 1 ps samples over 4 ns
struct Window {
    std::vector<double> time, up, dn;
};
Window window(double up_rise, double up_fall, double dn_rise, double dn_fall) {
    auto level = [](double t, double rise, double fall) {
        const double on = std::fmin(std::fmax((t - rise) / 20e-12 + 0.5, 0.0), 1.0);
        const double off = std::fmin(std::fmax((t - fall) / 20e-12 + 0.5, 0.0), 1.0);
        return 0.7 * (on - off);
    };
    Window w;
    for (int i = 0; i <= 4000; ++i) {
        const double t = i * 1e-12;
        w.time.push_back(t);
        w.up.push_back(level(t, up_rise, up_fall));
        w.dn.push_back(level(t, dn_rise, dn_fall));
    }
    return w;
}

// noise1 table of a resistor R in series with C into a held node, and a pump device of flat
// white and flicker density, on ngspice's dec 10 1e4 1e9 grid
void write_table(const std::string& path, double r, double c, double pump_white, double pump_flicker) {
    std::ofstream file(path);
    file << "frequency onoise_spectrum onoise_n.xqpdcp.nsu1 onoise_n.xqpdcp.nsu1_1overf onoise_r.xfilter.r1 "
            "onoise_r.xfilter.r1_1overf onoise_n.xbias.nn1 onoise_n.xbias.nn1_1overf\n";
    for (int k = 0; k <= 50; ++k) {
        const double f = std::pow(10.0, 4.0 + k / 10.0);
        const double x = 2 * pi * f * r * c;
        const double resistor = kt4 / r * x * x / (1 + x * x);
        const double flicker = pump_flicker * 1e6 / f;
        const double bias = 1e-26;
        const double whole = pump_white + flicker + resistor + bias;
        file << f << " " << std::sqrt(whole) << " " << std::sqrt(pump_white + flicker) << " " << std::sqrt(flicker)
             << " " << std::sqrt(resistor) << " 0 " << std::sqrt(bias) << " 0\n";
    }
}

std::string file_text(const std::string& path) {
    std::ifstream file(path);
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

}  // namespace

TEST_CASE("pdcp noise: a resistor in series with C gives 4kT/R above its corner and half at it") {
    const double r = 1.2e3, c = 110e-12;
    CHECK_NEAR(r_branch_noise(1e12, r, c, 25.0) / (kt4 / r), 1.0, 1e-6);
    CHECK_NEAR(r_branch_noise(1.0 / (2 * pi * r * c), r, c, 25.0) / (kt4 / r), 0.5, 1e-9);
    CHECK_NEAR(r_branch_noise(1e9, r, c, 25.0) * 1e23, 1.372, 0.005);
    CHECK_THROWS(r_branch_noise(1e6, 0.0, c, 25.0));
}

TEST_CASE("pdcp noise: devices are grouped by instance, white and flicker apart") {
    const NoiseTable table = read_noise_table(noise_case("two_devices.txt"));
    const auto groups = group_noise(table, {{"pump", "xqpdcp."}, {"filter_r", "xfilter.r1"}});
    CHECK_NEAR(groups.at("pump").white[0] * 1e24, 7.0, 1e-6);
    CHECK_NEAR(groups.at("pump").flicker[0] * 1e24, 9.0, 1e-6);
    CHECK_NEAR(groups.at("pump").white[1] * 1e24, 15.0, 1e-6);
    CHECK_NEAR(groups.at("pump").flicker[1] * 1e24, 1.0, 1e-6);
    CHECK_NEAR(groups.at("filter_r").white[0] * 1e24, 9.0, 1e-6);
    CHECK_NEAR(groups.at("other").white[0], 0.0, 1e-40);

    // the same devices under the other group's prefix land there
    const auto swapped = group_noise(table, {{"pump", "xfilter.r1"}, {"filter_r", "xqpdcp."}});
    CHECK_NEAR(swapped.at("filter_r").flicker[0] * 1e24, 9.0, 1e-6);
    CHECK_NEAR(swapped.at("pump").white[0] * 1e24, 9.0, 1e-6);
}

TEST_CASE("pdcp noise: a short sum, a missing spectrum, a garbled row or a missing file fail") {
    CHECK_THROWS(group_noise(read_noise_table(noise_case("short_sum.txt")), {{"filter_r", "xfilter.r1"}}));
    CHECK_THROWS(group_noise(read_noise_table(noise_case("no_spectrum.txt")), {{"filter_r", "xfilter.r1"}}));
    CHECK_THROWS(read_noise_table(noise_case("garbled.txt")));
    CHECK_THROWS(read_noise_table(noise_case("missing.txt")));
}

TEST_CASE("pdcp noise: white scales by the duty and flicker by its square") {
    const GroupNoise inside = flat(4e-23, 2e-23), outside = flat(1e-23, 0.5e-23);
    const auto average = gated_noise(inside, outside, 0.25);
    CHECK_NEAR(average[0] * 1e23, 1.5 + 0.25 * 3.0 + 0.0625 * 1.5, 1e-9);

    // the two states in the other order give another figure
    const auto reversed = gated_noise(outside, inside, 0.25);
    CHECK_NEAR(reversed[0] * 1e23, 6.0 - 0.25 * 3.0 - 0.0625 * 1.5, 1e-9);
    CHECK_THROWS(gated_noise(inside, outside, 0.0));
    CHECK_THROWS(gated_noise(inside, flat(1e-23, 1e-23, 2), 0.25));
}

TEST_CASE("pdcp noise: the window duty is the overlap of UP and DN") {
    const Window w = window(0.6e-9, 2.2e-9, 1.1e-9, 2.1e-9);
    CHECK_NEAR(window_duty(w.time, w.up, w.dn, 0.7, 4e-9), 0.25, 1e-4);
    CHECK_NEAR(window_duty(w.time, w.dn, w.up, 0.7, 4e-9), 0.25, 1e-4);
    const Window shifted = window(1.6e-9, 2.2e-9, 1.1e-9, 2.1e-9);
    CHECK_NEAR(window_duty(shifted.time, shifted.up, shifted.dn, 0.7, 4e-9), 0.125, 1e-4);
    CHECK_THROWS(window_duty(w.time, w.up, std::vector<double>(3, 0.0), 0.7, 4e-9));
}

TEST_CASE("pdcp noise: sigma is the integrated output noise over the edge's slope") {
    // a one-pole node: density^2 = S0 / (1 + (f/fc)^2) integrates to S0 fc pi / 2
    std::vector<double> frequency, power;
    const double s0 = 1e-17, fc = 5e9;
    for (int k = 0; k <= 80; ++k) {
        const double f = std::pow(10.0, 4.0 + k / 10.0);
        frequency.push_back(f);
        power.push_back(s0 / (1 + (f / fc) * (f / fc)));
    }
    const double variance = integrate_power(frequency, power);
    CHECK_NEAR(variance / (s0 * fc * pi / 2), 1.0, 0.01);

    // a 0.7 V ramp over 20 ps, then a second, steeper one, of which the last counts
    std::vector<double> time, value;
    for (int i = 0; i <= 400; ++i) {
        const double t = i * 0.5e-12;
        time.push_back(t);
        double v = 0.0;
        if (t > 20e-12 && t < 40e-12) v = 0.7 * (t - 20e-12) / 20e-12;
        if (t >= 40e-12 && t < 100e-12) v = 0.7;
        if (t >= 150e-12) v = std::fmin(0.7, 0.7 * (t - 150e-12) / 10e-12);
        value.push_back(v);
    }
    CHECK_NEAR(rising_slope(time, value, 0.7, 0.0) * 1e-12, 0.07, 1e-4);
    CHECK_NEAR(rising_slope(time, value, 0.7, 0.0) * 1e-12, 0.07, 1e-4);
    std::vector<double> first(time.begin(), time.begin() + 200), first_value(value.begin(), value.begin() + 200);
    CHECK_NEAR(rising_slope(first, first_value, 0.7, 0.0) * 1e-12, 0.035, 1e-4);
    CHECK_THROWS(rising_slope(time, value, 0.7, 200e-12));

    // 100 fs sampled once a 4 ns cycle
    CHECK_NEAR(sampled_white(100e-15, 250e6) * 1e35, 8.0, 1e-9);
    CHECK_THROWS(sampled_white(0.0, 250e6));
}

TEST_CASE("pdcp noise: the current command writes the three sources and checks R") {
    const double r = 1.2e3, c = 110e-12;
    const std::string inside = scratch("inside.txt"), outside = scratch("outside.txt"), wave = scratch("window.txt"),
                      out = scratch("noise.txt");
    write_table(inside, r, c, 4e-23, 2e-23);
    write_table(outside, r, c, 1e-23, 0.5e-23);
    {
        const Window w = window(1.1e-9, 2.1e-9, 1.1e-9, 2.1e-9);
        std::ofstream file(wave);
        file << "time v(up) v(dn)\n";
        for (std::size_t i = 0; i < w.time.size(); ++i) file << w.time[i] << " " << w.up[i] << " " << w.dn[i] << "\n";
    }
    std::vector<std::string> args = {"pdcp-noise", "current", "--inside", inside, "--outside", outside,
                                     "--window", wave, "--up", "v(up)", "--dn", "v(dn)", "--vdd", "0.7",
                                     "--fref", "250e6", "--r", "1200", "--c", "110e-12", "--temp", "25",
                                     "--out", out};
    std::ostringstream text, errors;
    CHECK(run_command(args, text, errors) == 0);
    CHECK(text.str().find("window_duty = 0.25") != std::string::npos);
    CHECK(text.str().find("filter_r_check_1mhz = 1.000") != std::string::npos);
    CHECK(text.str().find("pump_a2_per_hz_1mhz = 2.344e-23") != std::string::npos);
    const std::string noise = file_text(out);
    CHECK(noise.find("noise.frequency_hz = 1.000000e+04") != std::string::npos);
    CHECK(noise.find("noise.filter_r.current =") != std::string::npos);
    CHECK(noise.find("noise.bias.current =") != std::string::npos);

    // an R twice the one simulated fails the closed-form check
    args[17] = "2400";
    std::ostringstream text2, errors2;
    CHECK(run_command(args, text2, errors2) == 1);

    // edges append their white timing noise on the same grid
    {
        std::ofstream file(scratch("edge.txt"));
        file << "frequency onoise_spectrum\n";
        for (int k = 0; k <= 80; ++k) file << std::pow(10.0, 4.0 + k / 10.0) << " 1e-9\n";
    }
    {
        std::ofstream file(scratch("ramp.txt"));
        file << "time v(q)\n";
        for (int i = 0; i <= 100; ++i) file << i * 1e-12 << " " << std::fmin(0.7, std::fmax(0.0, (i - 40) * 0.035)) << "\n";
    }
    std::ostringstream text3, errors3;
    CHECK(run_command({"pdcp-noise", "edges", "--name", "dividers", "--vdd", "0.7", "--fref", "250e6", "--after",
                       "0", "--edges", scratch("edge.txt") + ":" + scratch("ramp.txt") + ":v(q)", "--append", out},
                      text3, errors3) == 0);
    // 1 nV/rtHz to 1 THz is 1 mV rms, over 35 mV/ps is 28.6 fs
    CHECK(text3.str().find("dividers_sigma_fs = 28.57") != std::string::npos);
    CHECK(file_text(out).find("noise.dividers.input_time = 6.53") != std::string::npos);
    std::ostringstream text4, errors4;
    CHECK(run_command({"pdcp-noise", "edges", "--name", "dividers", "--vdd", "0.7", "--fref", "250e6", "--after",
                       "0", "--edges", noise_case("garbled.txt") + ":" + scratch("ramp.txt") + ":v(q)", "--append",
                       out},
                      text4, errors4) == 1);
    for (const auto& name : {"inside.txt", "outside.txt", "window.txt", "noise.txt", "edge.txt", "ramp.txt"})
        std::filesystem::remove(scratch(name));
}
