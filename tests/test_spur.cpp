#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/spur.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const double pi = 3.14159265358979323846;
const double fref = 250e6;
const double vdd = 0.665;

std::string spur_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "spur" / name).string();
}

std::string scratch(const std::string& name) {
    return (std::filesystem::temp_directory_path() / ("buttress_spur_" + std::to_string(getpid()) + "_" + name))
        .string();
}

// ripple of a1 at fref and a2 at 2 fref on a drift, sampled every 2 ps over 20 ns
struct Trace {
    std::vector<double> time, value;
};
Trace ripple(double a1, double a2, double drift) {
    Trace trace;
    for (int i = 0; i <= 10000; ++i) {
        const double t = i * 2e-12;
        trace.time.push_back(t);
        trace.value.push_back(0.35 + drift * t + a1 * std::sin(2 * pi * fref * t + 0.7) +
                              a2 * std::cos(4 * pi * fref * t));
    }
    return trace;
}

// logic level with 20 ps edges through the given high stretches
std::vector<double> logic(const std::vector<double>& time, const std::vector<Pulse>& highs) {
    std::vector<double> value;
    for (double t : time) {
        double level = 0.0;
        for (const Pulse& p : highs) {
            const double up = std::clamp((t - p.rise) / 20e-12 + 0.5, 0.0, 1.0);
            const double down = std::clamp((t - p.fall) / 20e-12 + 0.5, 0.0, 1.0);
            level += up - down;
        }
        value.push_back(vdd * level);
    }
    return value;
}

struct Restarts {
    std::vector<double> time, enable, up, dn;
    RestartTraces traces() const { return {&time, &enable, &up, &dn}; }
};
Restarts restart_run(const std::vector<Pulse>& up, const std::vector<Pulse>& dn) {
    Restarts run;
    for (int i = 0; i <= 3000; ++i) run.time.push_back(i * 5e-12);
    run.enable = logic(run.time, {{5e-9, 20e-9}});
    run.up = logic(run.time, up);
    run.dn = logic(run.time, dn);
    return run;
}

}  // namespace

TEST_CASE("spur: a known ripple on a drift gives its dBc") {
    const Trace trace = ripple(12e-6, 40e-6, 2e5);
    const Ripple r = measure_ripple(trace.time, trace.value, fref, 4e-9, 3);
    CHECK_NEAR(r.amplitude, 12e-6, 0.05e-6);
    CHECK_NEAR(r.drift, 2e5, 1e3);
    // 3 GHz/V x 12 uV / 500 MHz = 7.2e-5, -82.85 dBc
    CHECK_NEAR(spur_dbc(3e9, r.amplitude, fref), 20 * std::log10(7.2e-5), 0.05);
}

TEST_CASE("spur: the second harmonic alone gives no component at fref") {
    const Trace trace = ripple(0.0, 40e-6, -3e5);
    const Ripple r = measure_ripple(trace.time, trace.value, fref, 2e-9, 4);
    CHECK(r.amplitude < 0.2e-6);
    CHECK_THROWS(spur_dbc(3e9, 0.0, fref));
}

TEST_CASE("spur: a window past the wave, too few samples or a garbled file fails") {
    const Trace trace = ripple(12e-6, 0.0, 0.0);
    CHECK_THROWS(measure_ripple(trace.time, trace.value, fref, 14e-9, 2));
    CHECK_THROWS(measure_ripple(trace.time, trace.value, fref, 4e-9, 0));
    std::ostringstream out, err;
    CHECK(run_command({"spur", "--wave", spur_case("short.txt"), "--vctrl", "v(vctrl)", "--fref", "250e6",
                       "--kvco", "3e9", "--from", "0", "--cycles", "1"},
                      out, err) != 0);
    CHECK(run_command({"spur", "--wave", spur_case("garbled.txt"), "--vctrl", "v(vctrl)", "--fref", "250e6",
                       "--kvco", "3e9", "--from", "0", "--cycles", "1"},
                      out, err) != 0);
}

TEST_CASE("spur: the command prints the dBc of a written wave") {
    const Trace trace = ripple(12e-6, 40e-6, 2e5);
    const std::string path = scratch("ripple.txt");
    {
        std::ofstream file(path);
        file << "time v(vctrl)\n";
        file.precision(12);
        for (std::size_t i = 0; i < trace.time.size(); ++i) file << trace.time[i] << " " << trace.value[i] << "\n";
    }
    std::ostringstream out, err;
    CHECK(run_command({"spur", "--wave", path, "--vctrl", "v(vctrl)", "--fref", "250e6", "--kvco", "3e9",
                       "--from", "4e-9", "--cycles", "3"},
                      out, err) == 0);
    std::filesystem::remove(path);
    CHECK(out.str().find("spur_dbc = -82.85") != std::string::npos);
    CHECK(out.str().find("spur_ripple_uv = 12.0") != std::string::npos);
}

TEST_CASE("restart: the first window's UP length and both halves, in both orders") {
    const Restarts ref_first = restart_run({{8.0e-9, 9.1e-9}}, {{8.3e-9, 9.1e-9}});
    const Restart a = measure_restart(ref_first.traces(), vdd);
    CHECK_NEAR(a.up_s, 1.1e-9, 5e-12);
    CHECK(a.both_halves);
    const Restarts cki_first = restart_run({{8.3e-9, 9.1e-9}}, {{8.0e-9, 9.1e-9}});
    const Restart b = measure_restart(cki_first.traces(), vdd);
    CHECK_NEAR(b.up_s, 0.8e-9, 5e-12);
    CHECK(b.both_halves);
    CHECK_NEAR(worst_restart({a, b}).up_max_s, 1.1e-9, 5e-12);
    CHECK_NEAR(worst_restart({b, a}).up_max_s, 1.1e-9, 5e-12);
}

TEST_CASE("restart: an UP set before EN counts from its set edge") {
    const Restarts early = restart_run({{3.0e-9, 9.1e-9}}, {{8.3e-9, 9.1e-9}});
    CHECK_NEAR(measure_restart(early.traces(), vdd).up_s, 6.1e-9, 5e-12);
}

TEST_CASE("restart: a first window with one half fails in either order") {
    const Restarts split = restart_run({{6.0e-9, 6.9e-9}, {10.0e-9, 10.9e-9}}, {{9.8e-9, 10.9e-9}});
    const Restart one = measure_restart(split.traces(), vdd);
    CHECK(!one.both_halves);
    const Restart both = {0.9e-9, true};
    CHECK(!worst_restart({one, both}).both_halves);
    CHECK(!worst_restart({both, one}).both_halves);
}

TEST_CASE("restart: a missing pulse, a missing EN edge or a garbled wave fails") {
    const Restarts no_dn = restart_run({{8.0e-9, 9.1e-9}}, {});
    CHECK_THROWS(measure_restart(no_dn.traces(), vdd));
    const Restarts stuck = restart_run({{8.0e-9, 30e-9}}, {{8.3e-9, 9.1e-9}});
    CHECK_THROWS(measure_restart(stuck.traces(), vdd));
    Restarts no_enable = restart_run({{8.0e-9, 9.1e-9}}, {{8.3e-9, 9.1e-9}});
    no_enable.enable.assign(no_enable.time.size(), 0.0);
    CHECK_THROWS(measure_restart(no_enable.traces(), vdd));
    CHECK_THROWS(worst_restart({}));
    std::ostringstream out, err;
    CHECK(run_command({"restart", "--waves", spur_case("garbled.txt"), "--en", "v(vctrl)", "--up", "v(vctrl)",
                       "--dn", "v(vctrl)", "--vdd", "0.665"},
                      out, err) != 0);
}
