#include <unistd.h>

#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/isf.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const double pi = 3.14159265358979323846;
const int phases = 20;
const double period = 142.7e-12;

std::string isf_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "isf" / name).string();
}

std::string scratch(const std::string& name) {
    return (std::filesystem::temp_directory_path() / ("buttress_isf_" + std::to_string(getpid()) + "_" + name)).string();
}

std::vector<double> grid() {
    std::vector<double> f;
    for (int i = 0; i <= 50; ++i) f.push_back(1e4 * std::pow(10.0, i / 10.0));
    return f;
}

// the same spectrum at every phase, scaled by weight(k)
DeviceNoise spectra(const std::vector<double>& f, double white, double flicker_1hz,
                    double (*weight)(int) = [](int) { return 1.0; }) {
    DeviceNoise noise;
    for (int k = 0; k < phases; ++k) {
        std::vector<double> w, fl;
        for (double x : f) {
            w.push_back(white * weight(k));
            fl.push_back(flicker_1hz / x * weight(k));
        }
        noise.white.push_back(w);
        noise.flicker.push_back(fl);
    }
    return noise;
}

std::vector<double> sine(double amplitude) {
    std::vector<double> h;
    for (int k = 0; k < phases; ++k) h.push_back(amplitude * std::sin(2 * pi * k / phases));
    return h;
}

int run(const std::vector<std::string>& args, std::string* text = nullptr) {
    std::ostringstream out, err;
    const int status = run_command(args, out, err);
    if (text) *text = out.str();
    return status;
}

}  // namespace

TEST_CASE("isf: a sinusoidal ISF turns white noise into <h^2> S_w / (2 pi f)^2") {
    const auto f = grid();
    const double amplitude = 2e3;  // s/C, 2 ps/fC
    const double white = 4e-24;
    const auto st = timing_noise(sine(amplitude), spectra(f, white, 0.0), f, 1);
    for (std::size_t i = 0; i < f.size(); ++i) {
        const double expected = 0.5 * amplitude * amplitude * white / std::pow(2 * pi * f[i], 2);
        CHECK_NEAR(st[i] / expected, 1.0, 1e-9);
    }

    // three stages count three times; the rms, not the peak, carries white noise
    const auto three = timing_noise(sine(amplitude), spectra(f, white, 0.0), f, 3);
    CHECK_NEAR(three[10] / st[10], 3.0, 1e-12);
    const double with_peak = amplitude * amplitude * white / std::pow(2 * pi * f[10], 2);
    CHECK(std::fabs(st[10] / with_peak - 1.0) > 0.4);
}

TEST_CASE("isf: a constant ISF turns flicker noise into h^2 S_f / (2 pi f)^2") {
    const auto f = grid();
    const double h = 1.5e3;
    const double flicker = 3e-17;  // A^2 at 1 Hz
    const auto st = timing_noise(std::vector<double>(phases, h), spectra(f, 0.0, flicker), f, 1);
    for (std::size_t i = 0; i < f.size(); ++i) {
        const double expected = h * h * flicker / f[i] / std::pow(2 * pi * f[i], 2);
        CHECK_NEAR(st[i] / expected, 1.0, 1e-9);
    }
}

TEST_CASE("isf: flicker converts through the mean of h sqrt(S_f), so a sinusoidal ISF cancels it") {
    const auto f = grid();
    const double flicker = 3e-17;
    const auto flat = timing_noise(sine(2e3), spectra(f, 0.0, flicker), f, 1);
    CHECK(flat[0] < 1e-12 * 2e3 * 2e3 * flicker / f[0] / std::pow(2 * pi * f[0], 2));

    // noise that follows (1 + sin)^2 leaves <sin (1 + sin)> = 1/2 of the amplitude, of either sign
    auto weight = [](int k) { return std::pow(1.0 + std::sin(2 * pi * k / phases), 2); };
    const auto shaped = timing_noise(sine(2e3), spectra(f, 0.0, flicker, weight), f, 1);
    const auto negative = timing_noise(sine(-2e3), spectra(f, 0.0, flicker, weight), f, 1);
    const double expected = 1e3 * 1e3 * flicker / f[0] / std::pow(2 * pi * f[0], 2);
    CHECK_NEAR(shaped[0] / expected, 1.0, 1e-9);
    CHECK_NEAR(negative[0] / expected, 1.0, 1e-9);
}

TEST_CASE("isf: phase noise of a timing spectrum") {
    const double f_out = 7e9;
    const double st = 2e-9 / std::pow(2 * pi * f_out, 2);
    CHECK_NEAR(phase_noise_dbc(st, f_out), -90.0, 1e-9);
    CHECK_NEAR(phase_noise_dbc(2 * st, f_out), -90.0 + 10 * std::log10(2.0), 1e-9);
    CHECK_THROWS(phase_noise_dbc(0.0, f_out));
}

TEST_CASE("isf: kick shifts from crossing lists") {
    // reference edges every period; three kicks at 0.3, 4.6 and 8.1 cycles with known shifts
    std::vector<double> reference, kicked;
    const std::vector<double> times = {10.3 * period, 14.6 * period, 18.1 * period};
    const std::vector<double> shifts = {0.8e-12, -0.35e-12, 0.05e-12};
    for (int n = 0; n < 30; ++n) {
        const double t = n * period;
        double offset = 0.0;
        for (std::size_t j = 0; j < times.size(); ++j)
            if (t > times[j] + period) offset += shifts[j];
            else if (t > times[j]) offset += 0.5 * shifts[j];  // the edge right after a kick has not settled
        reference.push_back(t);
        kicked.push_back(t + offset);
    }
    double spread = -1.0;
    const auto found = kick_shifts(reference, kicked, times, 22 * period, 2, &spread);
    CHECK(found.size() == 3);
    for (std::size_t j = 0; j < 3; ++j) CHECK_NEAR(found[j].shift, shifts[j], 1e-18);
    CHECK_NEAR(found[0].before, 0.0, 1e-18);
    CHECK_NEAR(found[2].before, 0.45e-12, 1e-18);
    CHECK_NEAR(spread, 0.0, 1e-18);

    // shifts that add up to more than a quarter cycle are followed edge by edge
    std::vector<double> far;
    for (double t : reference) far.push_back(t + 20e-12 * ((t > times[0]) + (t > times[1]) + (t > times[2])));
    const auto followed = kick_shifts(reference, far, times, 22 * period, 2);
    for (std::size_t j = 0; j < 3; ++j) CHECK_NEAR(followed[j].shift, 20e-12, 1e-18);
    CHECK_NEAR(followed[2].before, 40e-12, 1e-18);

    // kicks closer than the window allows
    CHECK_THROWS(kick_shifts(reference, kicked, {10.3 * period, 11.6 * period}, 22 * period, 2));
    // a kicked run that lost an edge
    std::vector<double> short_run(kicked.begin(), kicked.begin() + 16);
    CHECK_THROWS(kick_shifts(reference, short_run, times, 22 * period, 2));
}

TEST_CASE("isf: the plan puts kick k at phase k / phases of its cycle") {
    std::vector<double> edges;
    for (int n = 0; n < 40; ++n) edges.push_back(0.1e-9 + n * period);
    std::vector<SlotRequest> slots;
    for (int k = 0; k < 4; ++k) slots.push_back({"a", "n1", k * 5, 3});
    slots.push_back({"b", "sp", 7, 3});
    const KickPlan plan = plan_kicks(edges, slots, phases, 1.0e-9);
    CHECK(plan.kicks.size() == 5);
    CHECK(plan.kicks[0].sign == 1 && plan.kicks[1].sign == -1 && plan.kicks[2].sign == 1 && plan.kicks[4].sign == 1);

    // first edge at or after 1 ns is edge 7
    CHECK_NEAR(plan.kicks[0].time, edges[7], 1e-18);
    CHECK_NEAR(plan.kicks[1].time, edges[10] + 0.25 * period, 1e-18);
    CHECK_NEAR(plan.kicks[3].time, edges[16] + 0.75 * period, 1e-18);
    CHECK_NEAR(plan.kicks[4].time, edges[7] + 0.35 * period, 1e-18);
    CHECK_NEAR(plan.ends.at("a"), edges[19], 1e-18);
    CHECK_NEAR(plan.holds[10].time, edges[6] + 0.5 * period, 1e-18);
    CHECK_NEAR(plan.frequency, 1.0 / period, 1.0);

    // written and read back
    std::stringstream text;
    write_plan(text, plan);
    const KickPlan again = parse_plan(text, "plan");
    CHECK(again.kicks.size() == 5 && again.kicks[4].label == "sp" && again.kicks[4].phase == 7);
    CHECK(again.kicks[3].sign == -1);
    CHECK_NEAR(again.kicks[3].time, plan.kicks[3].time, 1e-20);

    for (auto& slot : slots) slot.cycles = 30;
    CHECK_THROWS(plan_kicks(edges, slots, phases, 1.0e-9));
    CHECK_THROWS(plan_kicks(edges, {{"a", "n1", 20, 3}}, phases, 1.0e-9));
    CHECK_THROWS(plan_kicks(edges, {{"a", "n1", 2, 1}}, phases, 1.0e-9));
}

TEST_CASE("isf: the ISF between its points is linear and wraps round the cycle") {
    const std::vector<IsfPoint> points = {{"n1", 0.6, 3.0, false}, {"n1", 0.1, 1.0, false}, {"n1", 0.3, 0.0, true}};
    CHECK_NEAR(isf_at(points, "n1", 0.35), 2.0, 1e-12);
    CHECK_NEAR(isf_at(points, "n1", 0.85), 2.0, 1e-12);
    CHECK_NEAR(isf_at(points, "n1", 0.0), 1.4, 1e-12);
    CHECK_NEAR(isf_at(points, "n1", 0.6), 3.0, 1e-12);
    const auto grid = isf_of(points, "n1", 4);
    CHECK(grid.size() == 4);
    CHECK_NEAR(grid[1], 1.6, 1e-12);
    CHECK_THROWS(isf_at(points, "sp", 0.2));
}

TEST_CASE("isf: garbled or missing inputs fail") {
    std::ifstream plan(isf_case("garbled_plan.txt"));
    CHECK(plan.good());
    CHECK_THROWS(parse_plan(plan, "garbled_plan.txt"));
    CHECK_THROWS(read_plan(isf_case("no_such_plan.txt")));

    std::ifstream table(isf_case("noise_short_row.txt"));
    CHECK(table.good());
    CHECK_THROWS(parse_noise_table(table, "noise_short_row.txt"));
    CHECK_THROWS(read_noise_table(isf_case("no_such_table.txt")));

    std::istringstream no_phases("isf n1 0 1.0e3\n");
    CHECK_THROWS(parse_isf(no_phases, "isf"));
    std::istringstream gap("phases = 20\nisf n1 0 1.0e3\n");
    const auto points = parse_isf(gap, "isf");
    CHECK_THROWS(isf_of(points, "n1", phases));

    std::istringstream rail_drain("nph vdd sp ring_head 3\n");
    CHECK_THROWS(parse_devices(rail_drain, "devices"));

    CHECK(run({"ring-noise", "--isf", isf_case("no_such.isf"), "--devices", isf_case("no_such.txt"), "--noise",
               isf_case("."), "--frequency", "7e9", "--out", scratch("never.noise")}) != 0);
    CHECK(!std::filesystem::exists(scratch("never.noise")));
}

TEST_CASE("isf: ring-noise writes the noise file from ISF and noise tables") {
    const std::string dir = scratch("noise");
    std::filesystem::create_directories(dir);
    const auto f = grid();
    const double amplitude = 2e3, white = 4e-24, flicker = 3e-17;

    // n1 has a sinusoidal ISF, the device runs from n1 to the rail with white and flicker noise
    {
        std::ofstream isf(dir + "/isf.out");
        isf << "phases = " << phases << "\n";
        for (int k = 0; k < phases; ++k) isf << "isf n1 " << static_cast<double>(k) / phases << " " << amplitude * std::sin(2 * pi * k / phases) << "\n";
        isf << "shift zero 0 1e-17\n";
        std::ofstream devices(dir + "/devices.txt");
        devices << "nni n1 vss ring_inverter 3\n";
        for (int k = 0; k < phases; ++k) {
            std::ofstream table(dir + "/n1_" + std::to_string(k) + ".txt");
            table << "frequency w_nni f_nni\n";
            for (double x : f) table << x << " " << white << " " << flicker / x << "\n";
        }
    }
    std::string text;
    CHECK(run({"ring-noise", "--isf", dir + "/isf.out", "--devices", dir + "/devices.txt", "--noise", dir,
               "--frequency", "7e9", "--out", dir + "/ring.noise"},
              &text) == 0);

    // flicker cancels on the sinusoid, so 1 MHz holds the white part of three stages
    const double expected = 3 * 0.5 * amplitude * amplitude * white / std::pow(2 * pi * 1e6, 2);
    std::istringstream lines(text);
    std::string name, equal;
    double value = 0.0, at_1mhz = 0.0, pn = 0.0;
    while (lines >> name >> equal >> value) {
        if (name == "ring_inverter_1mhz_fs2_per_hz") at_1mhz = value * 1e-30;
        if (name == "ring_pn_1mhz_dbc") pn = value;
    }
    CHECK_NEAR(at_1mhz / expected, 1.0, 1e-4);
    CHECK_NEAR(pn, phase_noise_dbc(expected, 7e9), 0.01);

    std::ifstream file(dir + "/ring.noise");
    std::string line, keys;
    while (std::getline(file, line))
        if (!line.empty() && line[0] != '#') keys += line.substr(0, line.find(' ')) + " ";
    CHECK(keys == "noise.frequency_hz noise.ring_inverter.vco_time noise.ring_frequency_hz ");

    // one phase's table missing
    std::filesystem::remove(dir + "/n1_7.txt");
    CHECK(run({"ring-noise", "--isf", dir + "/isf.out", "--devices", dir + "/devices.txt", "--noise", dir,
               "--frequency", "7e9", "--out", dir + "/again.noise"}) != 0);
    std::filesystem::remove_all(dir);
}
