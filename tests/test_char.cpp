#include <algorithm>
#include <cmath>
#include <filesystem>
#include <sstream>

#include "check.hpp"
#include "measure/char.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const double rail = 0.7;

std::string char_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "char" / name).string();
}

// a clock of 20 ps edges, high from each rise for `high` seconds
double clock_level(const std::vector<double>& rises, double high, double t) {
    double level = 0.0;
    for (double rise : rises) {
        const double up = std::clamp((t - rise) / 20e-12 + 0.5, 0.0, 1.0);
        const double down = std::clamp((t - rise - high) / 20e-12 + 0.5, 0.0, 1.0);
        level = std::max(level, up - down);
    }
    return rail * level;
}

// ramp from 0 to 1 over 10 ps, starting at `at`
double step_on(double t, double at) { return std::clamp((t - at) / 10e-12, 0.0, 1.0); }

struct PumpBench {
    std::vector<double> time, current, ref, cki, ckq;
};

// CK_i every 4 ns from 1.5 ns, CK_q 1 ns later; UP runs from REF + 20 ps to CK_q, DN from
// CK_i + 25 ps to CK_q, each reaching half its current 5 ps later
PumpBench pump_bench(const std::vector<double>& offsets, double iup, double idn) {
    PumpBench bench;
    std::vector<double> ref_edges, cki_edges, ckq_edges;
    for (std::size_t k = 0; k < offsets.size(); ++k) {
        const double c = 1.5e-9 + 4e-9 * static_cast<double>(k);
        cki_edges.push_back(c);
        ckq_edges.push_back(c + 1e-9);
        ref_edges.push_back(c + offsets[k]);
    }
    const double end = cki_edges.back() + 3e-9;
    for (double t = 0.0; t <= end; t += 1e-12) {
        double current = 0.0;
        for (std::size_t k = 0; k < offsets.size(); ++k) {
            const double q = ckq_edges[k];
            current += iup * (step_on(t, ref_edges[k] + 20e-12) - step_on(t, q));
            current -= idn * (step_on(t, cki_edges[k] + 25e-12) - step_on(t, q));
        }
        bench.time.push_back(t);
        bench.current.push_back(current);
        bench.ref.push_back(clock_level(ref_edges, 2e-9, t));
        bench.cki.push_back(clock_level(cki_edges, 2e-9, t));
        bench.ckq.push_back(clock_level(ckq_edges, 2e-9, t));
    }
    return bench;
}

PumpFigures measure_pump(const PumpBench& bench, bool need_gain) {
    return pump_figures({bench.time, bench.current, bench.ref, bench.cki, bench.ckq}, rail, need_gain);
}

// divider chain: ring period 80 ps, pll_div2 17 ps, pll_divm 40 ps, CK_i 29 ps and CK_q 32 ps
// after their pll_divm edge; the pll_divm high time is half its period
DividerEdges divider_chain(int m, int cycles, int skipped_ring_edge = -1) {
    DividerEdges edges;
    const double ring_period = 80e-12;
    const int n = 4 * m;
    for (int k = 0; k < n * cycles + n; ++k)
        if (k != skipped_ring_edge) edges.ring.push_back(1e-9 + k * ring_period);
    for (int k = 0; k < 2 * m * cycles + 2 * m; ++k) {
        const double ck2 = 1e-9 + 2 * k * ring_period + 17e-12;
        edges.ck2.push_back(ck2);
        edges.ck2_falls.push_back(ck2 + 0.48 * 2 * ring_period);
        if (k % m != 0) continue;
        const double ckm = ck2 + 40e-12;
        edges.ckm.push_back(ckm);
        edges.ckm_falls.push_back(ckm + m * ring_period);
        if ((k / m) % 2 == 0)
            edges.cki.push_back(ckm + 29e-12);
        edges.ckq.push_back(ckm + m * ring_period + 32e-12);
    }
    // CK_q rises every other pll_divm fall, half a CK_i period after CK_i
    std::vector<double> ckq;
    for (std::size_t k = 0; k < edges.ckq.size(); k += 2) ckq.push_back(edges.ckq[k]);
    edges.ckq = ckq;
    return edges;
}

}  // namespace

TEST_CASE("ring window: an even number of periods cancels the alternating load") {
    std::vector<double> edges;
    double t = 0.0;
    for (int k = 0; k < 40; ++k) {
        edges.push_back(t);
        t += (k % 2 == 0) ? 98e-12 : 102e-12;
    }
    CHECK_NEAR(window_frequency(edges, 0.5e-9, 1.55e-9) / 1e9, 10.0, 1e-9);
    CHECK_NEAR(window_frequency(edges, 0.45e-9, 1.55e-9) / 1e9, 10.0, 1e-9);
    CHECK_THROWS(window_frequency(edges, 0.5e-9, 0.65e-9));
    CHECK_THROWS(window_frequency(edges, 1.0e-9, 0.9e-9));
}

TEST_CASE("ring window halves: a ring that slows down shows in the second half") {
    std::vector<double> edges;
    double t = 0.0;
    for (int k = 0; k < 20; ++k) {
        edges.push_back(t);
        const double slow = k < 8 ? 0.0 : 5e-12;
        t += ((k % 2 == 0) ? 98e-12 : 102e-12) + slow;
    }
    const auto halves = window_halves(edges, 0.0, 1.645e-9);
    CHECK_NEAR(halves.first / 1e9, 10.0, 1e-9);
    CHECK_NEAR(halves.second / 1e9, 8.0 / 0.84, 1e-9);
    CHECK_NEAR(halves.whole / 1e9, 16.0 / 1.64, 1e-9);

    // seven whole periods give four; three give none
    const auto short_window = window_halves(edges, 0.0, 0.75e-9);
    CHECK_NEAR(short_window.whole / 1e9, 10.0, 1e-9);
    CHECK_THROWS(window_halves(edges, 0.0, 0.35e-9));
    CHECK_THROWS(window_halves(edges, 1.0e-9, 0.9e-9));
}

TEST_CASE("ring windows file: read, and a garbled or missing one fails") {
    const auto windows = read_ring_windows(char_case("windows.txt"));
    CHECK(windows.size() == 2);
    CHECK_NEAR(windows[1].vctrl, 0.4125, 1e-12);
    CHECK_NEAR(windows[1].to, 2.7e-9, 1e-21);
    CHECK_THROWS(read_ring_windows(char_case("windows_garbled.txt")));
    CHECK_THROWS(read_ring_windows(char_case("nothing.txt")));
}

TEST_CASE("divider: count, chain delay across more than a ring period, CK_i to CK_q at lock") {
    const auto figures = divider_figures(divider_chain(7, 3), 28, 0.5e-9, 4e-9);
    CHECK(figures.counts.size() >= 2);
    for (int count : figures.counts) CHECK(count == 28);
    CHECK_NEAR(figures.ring_hz / 1e9, 12.5, 1e-6);
    CHECK_NEAR(figures.delay * 1e12, 86.0, 1e-6);
    CHECK_NEAR(figures.iq * 1e12, 7 * 80.0 + 3.0, 1e-6);
    // high time of half the pll_divm period, so 1 ns at lock, plus the 3 ps skew
    CHECK_NEAR(figures.iq_at_lock * 1e12, 1003.0, 1e-6);
    CHECK_NEAR(figures.div2_duty, 0.48, 1e-9);
    CHECK_NEAR(figures.divm_duty, 0.5, 1e-9);
}

TEST_CASE("divider: a lost ring edge shows as a wrong count, too few cycles fail") {
    const auto figures = divider_figures(divider_chain(4, 3, 40), 16, 0.5e-9, 4e-9);
    bool wrong = false;
    for (int count : figures.counts) wrong = wrong || count != 16;
    CHECK(wrong);
    CHECK_THROWS(divider_figures(divider_chain(4, 3), 16, 10e-9, 4e-9));
}

TEST_CASE("pump: currents, delay, gain and lock point from a known detector") {
    const double iup = 70e-6, idn = 69e-6;
    const auto bench = pump_bench({-0.5e-9, -40e-12, -15e-12, 15e-12, 40e-12}, iup, idn);
    const auto figures = measure_pump(bench, true);
    CHECK_NEAR(figures.iup * 1e6, 70.0, 0.05);
    CHECK_NEAR(figures.idn * 1e6, 69.0, 0.05);
    CHECK_NEAR(figures.delay * 1e12, 27.5, 0.5);
    CHECK(figures.gain_cycles == 4);
    CHECK_NEAR(figures.gain / -iup, 1.0, 0.005);
    // zero net charge: Iup (1 ns - x - 20 ps) = Idn (1 ns - 25 ps)
    const double lock = 1e-9 - 20e-12 - idn / iup * (1e-9 - 25e-12);
    CHECK_NEAR(figures.lock * 1e12, lock * 1e12, 0.3);
}

TEST_CASE("pump: a detector pumping the wrong way, or no cycle to measure, fails") {
    const auto reversed = pump_bench({-0.5e-9, -40e-12, -15e-12, 15e-12, 40e-12}, -70e-6, -69e-6);
    CHECK_THROWS(measure_pump(reversed, true));
    const auto near_lock_only = pump_bench({-40e-12, -15e-12, 15e-12, 40e-12}, 70e-6, 69e-6);
    CHECK_THROWS(measure_pump(near_lock_only, false));
    const auto no_gain = pump_bench({-0.5e-9, -0.5e-9}, 70e-6, 69e-6);
    CHECK(measure_pump(no_gain, false).gain_cycles == 0);
    CHECK_THROWS(measure_pump(no_gain, true));
}

TEST_CASE("line fit: slope and intercept, and too few points fail") {
    const auto line = fit_line({1.0, 2.0, 3.0, 4.0}, {-1.0, -3.0, -5.0, -7.0});
    CHECK_NEAR(line.slope, -2.0, 1e-12);
    CHECK_NEAR(line.intercept, 1.0, 1e-12);
    CHECK_THROWS(fit_line({1.0}, {2.0}));
    CHECK_THROWS(fit_line({1.0, 1.0}, {2.0, 3.0}));
}

TEST_CASE("sampler: the worst delay whichever output is slower") {
    for (int order = 0; order < 2; ++order) {
        const double si_delay = order == 0 ? 30e-12 : 45e-12;
        const double sq_delay = order == 0 ? 45e-12 : 30e-12;
        std::vector<double> time, ref, si, sq;
        const std::vector<double> ref_edges = {1e-9, 5e-9, 9e-9, 13e-9};
        for (double t = 0.0; t < 16e-9; t += 1e-12) {
            time.push_back(t);
            ref.push_back(clock_level(ref_edges, 2e-9, t));
            si.push_back(rail * step_on(t, 5e-9 + si_delay - 5e-12));
            sq.push_back(rail * (1.0 - step_on(t, 9e-9 + sq_delay - 5e-12)));
        }
        const auto figures = sampler_figures(time, ref, si, sq, rail, 4e-9);
        CHECK_NEAR(figures.delay * 1e12, 45.0, 0.1);
        CHECK(figures.si_changes == 1);
        CHECK(figures.sq_changes == 1);

        // SQ changing 3 ns after REF is not a sample of REF
        for (std::size_t i = 0; i < time.size(); ++i) sq[i] = rail * (1.0 - step_on(time[i], 12e-9));
        CHECK_THROWS(sampler_figures(time, ref, si, sq, rail, 4e-9));
    }
}

TEST_CASE("settling: time into a 5 % band of an exponential, and a trace still moving fails") {
    std::vector<double> time, value, ramp;
    for (double t = 0.0; t <= 30e-9; t += 10e-12) {
        time.push_back(t);
        value.push_back(t < 1e-9 ? 0.0 : 10e-6 * (1.0 - std::exp(-(t - 1e-9) / 1e-9)));
        ramp.push_back(t * 1e3);
    }
    const auto result = settling(time, value, 1e-9, 0.05);
    CHECK_NEAR(result.final_value * 1e6, 10.0, 1e-3);
    CHECK_NEAR(result.time * 1e9, std::log(20.0), 0.01);
    CHECK_THROWS(settling(time, ramp, 1e-9, 0.05));
    std::vector<double> dead(time.size(), 0.0);
    CHECK_THROWS(settling(time, dead, 1e-9, 0.05));
}

TEST_CASE("char command: a garbled or missing wave and an unknown measurement fail") {
    std::ostringstream out, err;
    const std::vector<std::string> pump = {"char", "pump", "--wave", char_case("wave_garbled.txt"), "--vdd", "0.7",
                                           "--ref", "v(ref)", "--cki", "v(cki)", "--ckq", "v(ckq)", "--current",
                                           "i(vvctrl)"};
    CHECK(run_char(pump, out, err) != 0);
    auto missing = pump;
    missing[3] = char_case("nothing.txt");
    CHECK(run_char(missing, out, err) != 0);
    CHECK(run_char({"char", "weather"}, out, err) != 0);
    CHECK(run_char({"char", "pump", "--wave"}, out, err) != 0);
}

TEST_CASE("tuning curve: the model's monotone cubic and its inverse, on known points") {
    const TuningCurve straight({0.2, 0.3, 0.4}, {1e9, 2e9, 3e9});
    CHECK_NEAR(straight.frequency(0.25) / 1e9, 1.5, 1e-12);
    CHECK_NEAR(straight.vctrl_for(2.5e9), 0.35, 1e-9);

    // y = x^2 at 0, 1, 2: slopes 1, 1.5 and 3 at the points, so 0.4375 at 0.5 and 2.3125 at 1.5
    const auto curve = read_tuning_curve(char_case("params_ring.txt"), 3);
    CHECK_NEAR(curve.frequency(0.5), 0.4375, 1e-12);
    CHECK_NEAR(curve.frequency(1.5), 2.3125, 1e-12);
    CHECK_NEAR(curve.vctrl_for(2.3125), 1.5, 1e-9);
    CHECK_NEAR(curve.frequency(3.0), 7.0, 1e-12);
    CHECK_THROWS(curve.vctrl_for(5.0));
    CHECK_THROWS(TuningCurve({0.2, 0.3, 0.4}, {1e9, 3e9, 2e9}));
}

TEST_CASE("tuning curve: a missing band, a garbled value or a repeated key fails") {
    CHECK_THROWS(read_tuning_curve(char_case("params_ring.txt"), 7));
    CHECK_THROWS(read_tuning_curve(char_case("params_garbled.txt"), 3));
    CHECK_THROWS(read_tuning_curve(char_case("params_repeated.txt"), 3));
    CHECK_THROWS(read_tuning_curve(char_case("nothing.txt"), 3));
    std::ostringstream out, err;
    CHECK(run_char({"char", "lock", "--params", char_case("params_ring.txt"), "--band", "4", "--freq", "2.5e9"}, out, err) == 0);
    CHECK(out.str() == "vctrl_v = 1.500000e+00\n");
}
