#include <cmath>
#include <filesystem>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/pdcp.hpp"
#include "measure/spur.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

std::string pdcp_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "pdcp" / name).string();
}

PumpCycle cycle_of(const std::string& name) {
    const Wave wave = read_wave(pdcp_case(name));
    CycleTraces traces;
    traces.time = &wave.time();
    traces.ref = &wave.vector("v(ref)");
    traces.cki = &wave.vector("v(cki)");
    traces.ckq = &wave.vector("v(ckq)");
    traces.current = &wave.vector("i(vpump)");
    return measure_cycle(traces, 0.7);
}

PointRun point(int seed, const char* name, double lock, double ratio = 1.0) {
    PointRun run;
    run.seed = seed;
    run.point = name;
    run.code = name[0] == 'c' ? 0 : 16;
    run.cycle.iup = 70e-6;
    run.cycle.idn = 70e-6 * ratio;
    run.cycle.lock = lock;
    return run;
}

int command(const std::vector<std::string>& args, std::string& output) {
    std::ostringstream out, err;
    const int status = run_command(args, out, err);
    output = out.str();
    return status;
}

}  // namespace

TEST_CASE("pdcp: a secant step from one cycle lands on zero charge") {
    // REF 0.5 ns ahead with 70 uA of UP current: 28 fC locks 100 ps ahead, 42 fC 100 ps behind
    CHECK_NEAR(lock_offset(-0.5e-9, 28.0e-15, 70e-6), -0.1e-9, 1e-15);
    CHECK_NEAR(lock_offset(-0.5e-9, 42.0e-15, 70e-6), 0.1e-9, 1e-15);
    CHECK_THROWS(lock_offset(-0.5e-9, 34e-15, 0.0));
    CHECK_THROWS(lock_offset(-0.5e-9, std::nan(""), 70e-6));
}

TEST_CASE("pdcp: one cycle with Idn at 0.9 of Iup locks 0.1 of the DN window late") {
    const PumpCycle cycle = cycle_of("cycle.txt");
    CHECK_NEAR(cycle.offset, -0.5e-9, 1e-15);
    CHECK_NEAR(cycle.window, 1.0e-9, 1e-15);
    CHECK_NEAR(cycle.iup, 70e-6, 1e-9);
    CHECK_NEAR(cycle.idn, 63e-6, 1e-9);
    CHECK_NEAR(cycle.charge, 42.35e-15, 0.01e-15);
    // both windows end at 2.205 ns, DN starts at 1.155 ns
    CHECK_NEAR(cycle.lock, 105e-12, 0.2e-12);
    CHECK_NEAR(cycle_of("cycle_equal.txt").lock, 0.0, 0.2e-12);
}

TEST_CASE("pdcp: a garbled cycle, a pump left on or a missing trace fails") {
    CHECK_THROWS(cycle_of("cycle_garbled.txt"));
    CHECK_THROWS(cycle_of("cycle_late.txt"));
    CHECK_THROWS(cycle_of("no_such_cycle.txt"));
    CHECK_THROWS(measure_cycle(CycleTraces{}, 0.7));
}

TEST_CASE("pdcp: the worst lock point is the largest magnitude in either order") {
    std::vector<PointRun> runs = {point(1, "mid", -30e-12), point(2, "top", 20e-12), point(3, "code0", 90e-12)};
    WorstLock worst = worst_lock(runs, true);
    CHECK(worst.seed == 1 && worst.point == "mid");
    CHECK_NEAR(worst.lock, -30e-12, 1e-18);
    std::swap(runs[0], runs[1]);
    worst = worst_lock(runs, true);
    CHECK(worst.seed == 1);
    CHECK_NEAR(worst.lock, -30e-12, 1e-18);
    worst = worst_lock(runs, false);
    CHECK(worst.seed == 3 && worst.point == "code0");
    CHECK_THROWS(worst_lock({point(3, "code0", 90e-12)}, true));
}

TEST_CASE("pdcp: Idn/Iup sigma over the seeds and the worst ratio in either order") {
    std::vector<PointRun> runs = {point(0, "mid", 0.0, 0.80), point(1, "mid", 0.0, 0.95),
                                  point(2, "mid", 0.0, 1.08), point(2, "bottom", 0.0, 1.02)};
    RatioFigures ratios = ratio_figures(runs);
    CHECK_NEAR(ratios.sigma, 0.0919, 0.0001);
    CHECK_NEAR(ratios.worst, 1.08, 1e-12);
    CHECK(ratios.worst_seed == 2);
    std::swap(runs[1], runs[2]);
    ratios = ratio_figures(runs);
    CHECK_NEAR(ratios.worst, 1.08, 1e-12);
    CHECK(ratios.worst_seed == 2);
    CHECK_THROWS(ratio_figures({point(1, "mid", 0.0, 0.9)}));
}

TEST_CASE("pdcp: the command reads its run list and fails on a garbled one") {
    std::string output;
    CHECK(command({"pdcp", "--runs", pdcp_case("runs.txt"), "--vdd", "0.7"}, output) == 0);
    CHECK(output.find("spe_ps = 105.00\n") != std::string::npos);
    CHECK(output.find("seeds = 2\n") != std::string::npos);
    CHECK(output.find("lock_bottom_ps = 105.00\n") != std::string::npos);
    CHECK(output.find("systematic_bottom_ps = 100.00\n") != std::string::npos);
    CHECK(output.find("skew_bottom_ps = 5.00\n") != std::string::npos);
    CHECK(output.find("ratio_sigma_pct = 7.071\n") != std::string::npos);
    CHECK(output.find("ratio_worst = 0.9000\n") != std::string::npos);
    CHECK(command({"pdcp", "--runs", pdcp_case("runs_garbled.txt"), "--vdd", "0.7"}, output) != 0);
    CHECK(command({"pdcp", "--runs", pdcp_case("no_such_runs.txt"), "--vdd", "0.7"}, output) != 0);
}

TEST_CASE("pdcp: a 1 mV ripple at 250 MHz with 10 GHz/V gives -34 dBc") {
    const double pi = 3.14159265358979323846;
    std::vector<double> time, vctrl;
    for (int i = 0; i <= 12000; ++i) {
        const double t = i * 1e-12;
        time.push_back(t);
        vctrl.push_back(0.33 + 1e5 * t + 1e-3 * std::sin(2 * pi * 250e6 * t + 0.3));
    }
    const Spur spur = estimate_spur(time, vctrl, 250e6, 10e9, 0.0, 3);
    CHECK_NEAR(spur.dbc, 20 * std::log10(0.02), 0.05);
    CHECK_NEAR(spur.ripple.amplitude, 1e-3, 0.01e-3);
    CHECK_THROWS(estimate_spur(time, vctrl, 250e6, 0.0, 0.0, 3));
    CHECK_THROWS(estimate_spur(time, vctrl, 250e6, 10e9, 2e-9, 3));
    vctrl[500] = std::nan("");
    CHECK_THROWS(estimate_spur(time, vctrl, 250e6, 10e9, 0.0, 3));
}
