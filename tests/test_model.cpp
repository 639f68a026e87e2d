#include <algorithm>
#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "model/command.hpp"
#include "model/curve.hpp"
#include "model/figures.hpp"
#include "model/filter.hpp"
#include "model/loop.hpp"
#include "model/loop_gain.hpp"
#include "model/params.hpp"

namespace {

std::string model_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "model" / name).string();
}

std::string example_text() {
    std::ifstream file(model_case("tt_example.params"));
    std::stringstream text;
    text << file.rdbuf();
    return text.str();
}

// the example with one line replaced, or dropped when the replacement is empty
std::string with_line(const std::string& key, const std::string& replacement) {
    std::istringstream lines(example_text());
    std::string result;
    bool found = false;
    for (std::string line; std::getline(lines, line);) {
        if (line.compare(0, key.size() + 2, key + " =") == 0) {
            found = true;
            if (replacement.empty()) continue;
            line = replacement;
        }
        result += line + "\n";
    }
    if (!found) check::fail("no line for " + key + " in the example", __FILE__, __LINE__);
    return result;
}

model::LoopSpec design_loop() {
    model::LoopSpec spec;
    spec.icp = 70e-6;
    spec.kvco = 13.2e9;
    spec.n = 28;
    spec.r = 1.2e3;
    spec.c = 110e-12;
    spec.c1 = 4.4e-12;
    spec.tref = 1e-12;
    spec.delay = 0.0;
    return spec;
}

}  // namespace

// With a 1 ps period the sampling is negligible and the loop is the continuous type-2 loop
// Icp Kvco (1 + s R C) / (N Ct s^2 (1 + s tau)), solved separately.
TEST_CASE("model: sampled loop meets the continuous loop's figures") {
    const auto figures = model::loop_figures(design_loop());
    CHECK_NEAR(figures.crossover_hz, 6.0661e6, 0.005 * 6.0661e6);
    CHECK_NEAR(figures.bandwidth_hz, 8.6843e6, 0.005 * 8.6843e6);
    CHECK_NEAR(figures.phase_margin_deg, 67.807, 0.3);
}

// Without C1 the continuous loop is second order: wn^2 = Icp Kvco / (N C), zeta = R C wn / 2,
// w3dB = wn sqrt(1 + 2 zeta^2 + sqrt((1 + 2 zeta^2)^2 + 1)), PM = atan(wc R C).
TEST_CASE("model: second-order loop has its closed-form bandwidth and margin") {
    auto spec = design_loop();
    spec.c1 = 1e-19;
    const auto figures = model::loop_figures(spec);
    CHECK_NEAR(figures.bandwidth_hz, 7.4801e6, 0.005 * 7.4801e6);
    CHECK_NEAR(figures.crossover_hz, 6.4130e6, 0.005 * 6.4130e6);
    CHECK_NEAR(figures.phase_margin_deg, 79.352, 0.3);
}

TEST_CASE("model: a factor of 2 in Icp or Kvco moves the bandwidth") {
    auto spec = design_loop();
    spec.tref = 4e-9;
    spec.delay = 0.1e-9;
    const double base = model::loop_figures(spec).bandwidth_hz;

    auto doubled = spec;
    doubled.icp *= 2.0;
    CHECK(model::loop_figures(doubled).bandwidth_hz > 1.6 * base);
    doubled = spec;
    doubled.kvco *= 2.0;
    CHECK(model::loop_figures(doubled).bandwidth_hz > 1.6 * base);
    auto halved = spec;
    halved.icp *= 0.5;
    CHECK(model::loop_figures(halved).bandwidth_hz < 0.7 * base);
}

TEST_CASE("model: the sampling delay costs phase margin") {
    auto spec = design_loop();
    spec.tref = 4e-9;
    const double prompt = model::loop_figures(spec).phase_margin_deg;
    spec.delay = 2e-9;
    const double late = model::loop_figures(spec).phase_margin_deg;
    // 2 ns at a 6 MHz crossover is about 4.4 degrees
    CHECK(late < prompt - 3.0);
    CHECK(late > prompt - 7.0);
}

// reference values from a 1 ps Runge-Kutta integration of the two node equations
TEST_CASE("model: filter follows a current step into either node") {
    const model::FilterValues values{1.2e3, 110e-12, 4.4e-12};
    const model::FilterSegment into_vctrl(values, {0.0, 0.0}, 10e-6, 0.0);
    CHECK_NEAR(into_vctrl.at(1e-9).vctrl, 2.0709682e-3, 1e-9);
    CHECK_NEAR(into_vctrl.at(1e-9).vint, 8.0703618e-6, 1e-11);
    CHECK_NEAR(into_vctrl.at(5e-9).vctrl, 7.3879230e-3, 1e-9);
    CHECK_NEAR(into_vctrl.at(5e-9).vint, 1.5902853e-4, 1e-10);
    CHECK_NEAR(into_vctrl.at(20e-9).vctrl, 1.2627024e-2, 1e-9);
    CHECK_NEAR(into_vctrl.at(20e-9).vint, 1.3131009e-3, 1e-9);

    const model::FilterSegment into_vint(values, {0.0, 0.0}, 0.0, 10e-6);
    CHECK_NEAR(into_vint.at(5e-9).vctrl, 1.5902853e-4, 1e-10);
    CHECK_NEAR(into_vint.at(5e-9).vint, 4.4818431e-4, 1e-10);
    CHECK_NEAR(into_vint.at(20e-9).vint, 1.7656578e-3, 1e-9);
}

TEST_CASE("model: worst value is found in either order") {
    const auto low = model::lowest({7.2, 9.1, 8.0});
    CHECK_NEAR(low.value, 7.2, 0.0);
    CHECK(low.index == 0);
    const auto low_reversed = model::lowest({8.0, 9.1, 7.2});
    CHECK_NEAR(low_reversed.value, 7.2, 0.0);
    CHECK(low_reversed.index == 2);

    const auto high = model::highest({9.1, 7.2, 8.0});
    CHECK_NEAR(high.value, 9.1, 0.0);
    CHECK(high.index == 0);
    const auto high_reversed = model::highest({8.0, 7.2, 9.1});
    CHECK_NEAR(high_reversed.value, 9.1, 0.0);
    CHECK(high_reversed.index == 2);
    CHECK_THROWS(model::lowest({}));
}

TEST_CASE("model: monotone curve passes its points and keeps a straight line") {
    const model::Curve line({0.2, 0.3, 0.5}, {1.0, 2.0, 4.0});
    CHECK_NEAR(line.value(0.3), 2.0, 1e-12);
    CHECK_NEAR(line.value(0.4), 3.0, 1e-12);
    CHECK_NEAR(line.slope(0.45), 10.0, 1e-9);
    CHECK_NEAR(line.value(0.6), 5.0, 1e-12);
    CHECK_NEAR(line.inverse(3.5), 0.45, 1e-9);
    CHECK_THROWS(line.inverse(4.5));
}

TEST_CASE("model: example parameters read, and the pump line crosses zero at the lock point") {
    const auto params = model::read_params(model_case("tt_example.params"));
    CHECK(params.corner == "tt");
    CHECK(params.ring_band_hz[15].size() == params.ring_vctrl_v.size());
    const auto pump = model::pump_model(params);
    const double iq = 0.25 / params.fref_hz;
    const double lock = params.pump_lock_s;
    CHECK_NEAR(pump.scale * pump.iup(16), -params.pump_gain_a, 1e-12);
    CHECK_NEAR(pump.iup(16) * (iq - lock - pump.skew) - pump.idn(16) * iq, 0.0, 1e-20);
    CHECK_NEAR(pump.iup(8), 5.2725e-5, 1e-12);

    const model::Ring ring(params);
    CHECK_NEAR(ring.frequency(12, 0.368), 7.0e9, 2e6);
    CHECK_NEAR(ring.gain(12, 0.368) / 7.0e9, 1.9, 0.02);
    CHECK_NEAR(ring.vctrl_for(12, 7.0e9), 0.368, 0.5e-3);
    CHECK_THROWS(ring.vctrl_for(0, 7.0e9));
}

TEST_CASE("model: a partial set runs the step and fails where it has no figures") {
    CHECK_THROWS(model::read_params(model_case("tt_partial.params")));
    const auto params = model::read_params(model_case("tt_partial.params"), model::Coverage::partial);
    CHECK(params.ring_band_known[12] && !params.ring_band_known[10]);
    CHECK(params.div_known[3] && !params.div_known[0]);
    CHECK_NEAR(params.div_delay_s[3], 64e-12, 1e-24);
    CHECK(params.exit_known[3] && !params.exit_known[0]);
    CHECK_NEAR(params.exit_edge_s[3], -18e-12, 1e-24);

    const model::Ring ring(params);
    CHECK_NEAR(ring.frequency(12, 0.368), 7.0e9, 2e6);
    CHECK_THROWS(ring.frequency(10, 0.368));

    model::Setup setup;
    setup.start_from_preset = true;
    setup.band = 12;
    setup.vctrl = 0.368;
    setup.vint = 0.368;
    setup.cycles = 16;
    std::ostream quiet(nullptr);
    const auto run = model::simulate(params, setup, quiet);
    CHECK(run.release_time > 0.0);
    setup.nsel = 0;
    CHECK_THROWS(model::simulate(params, setup, quiet));

    // div.m must match the divider values, and the VMID keys go together
    const std::string text = [] {
        std::ifstream file(model_case("tt_partial.params"));
        std::stringstream content;
        content << file.rdbuf();
        return content.str();
    }();
    CHECK_THROWS(model::parse_params(text + "bias.vmid_v = 0.35\n", "vmid alone", model::Coverage::partial));
    auto replaced = [&](const std::string& from, const std::string& to) {
        std::string result = text;
        result.replace(result.find(from), from.size(), to);
        return result;
    };
    CHECK_THROWS(model::parse_params(replaced("div.m = 7", "div.m = 6 7"), "two M", model::Coverage::partial));
    CHECK_THROWS(model::parse_params(replaced("div.m = 7", "div.m = 8"), "M = 8", model::Coverage::partial));
    CHECK_THROWS(model::parse_params(replaced("exit.edge_s = -18e-12", "exit.edge_s = -18e-12 -20e-12"),
                                     "two exit edges for one M", model::Coverage::partial));
    CHECK_THROWS(model::parse_params(replaced("exit.lead_s = 18e-12", ""), "no exit lead", model::Coverage::partial));
    CHECK_THROWS(model::parse_params(with_line("div.delay_s", "div.m = 7\ndiv.delay_s = 1e-10"), "full with div.m"));
}

TEST_CASE("model: missing, garbled, repeated or unknown parameters fail") {
    CHECK_THROWS(model::read_params(model_case("no_such_file.params")));
    CHECK_THROWS(model::parse_params(with_line("filter.r_ohm", ""), "missing"));
    CHECK_THROWS(model::parse_params(with_line("filter.r_ohm", "filter.r_ohm = 1.2k"), "garbled"));
    CHECK_THROWS(model::parse_params(with_line("filter.r_ohm", "filter.r_ohm 1.2e3"), "no equals"));
    CHECK_THROWS(model::parse_params(with_line("div.delay_s", "div.delay_s = 60e-12 60e-12 60e-12"), "short"));
    CHECK_THROWS(model::parse_params(with_line("pump.gain_a", "pump.gain_a = 6.89e-5"), "sign"));
    CHECK_THROWS(model::parse_params(with_line("ring.band_hz.3", "ring.band_hz.3 = 3e9 4e9"), "points"));
    CHECK_THROWS(model::parse_params(example_text() + "filter.c_f = 110e-12\n", "repeated"));
    CHECK_THROWS(model::parse_params(example_text() + "filter.l_h = 1e-9\n", "unknown"));
    model::parse_params(example_text(), "example");
}

// A settling trace: the ring within 50 ppm from cycle 100 and the offset 30 ps off its settled
// 35 ps until cycle 120, so the lock time is the REF edge of cycle 120 less the reset release.
TEST_CASE("model: cold lock time from the last miss, around a non-zero lock point") {
    const double tref = 4e-9;
    const int n = 28;
    // each cycle's mean frequency is the ring phase gained over it
    auto build = [&](auto frequency_of) {
        model::Run run;
        double cycles = 0.0;
        for (int k = 0; k < 2000; ++k) {
            const double t = 2e-9 + k * tref;
            model::Cycle cycle;
            cycle.time = t;
            cycle.ring_hz = frequency_of(k);
            if (k > 0) cycles += frequency_of(k) * tref;
            cycle.ring_cycles = cycles;
            run.cycles.push_back(cycle);
            run.ref_edges.push_back(t);
            const double offset = k < 120 ? 65e-12 : 35e-12;
            run.cki_edges.push_back(t - offset);
        }
        return run;
    };
    const auto run = build([&](int k) { return n * 250e6 * (k < 100 ? 1.001 : 1.00001); });
    const auto lock = model::lock_time(run, n, 250e6, 1e-9, model::LockCriteria{});
    CHECK_NEAR(lock.settled_offset_s, 35e-12, 1e-15);
    CHECK(lock.first_good_cycle == 120);
    CHECK_NEAR(lock.time_s, 2e-9 + 120 * tref - 1e-9, 1e-15);

    // a cycle whose mean is off while the edge value is on target still counts as a miss
    auto late = build([&](int k) { return n * 250e6 * (k < 100 || k == 150 ? 1.001 : 1.00001); });
    late.cycles[150].ring_hz = n * 250e6;
    CHECK(model::lock_time(late, n, 250e6, 1e-9, model::LockCriteria{}).first_good_cycle == 151);

    // no lock: the REF edge after the last miss, or the last REF edge, is a lower bound
    const auto never = build([&](int k) { return n * 250e6 * (k < 100 || k == 1999 ? 1.001 : 1.00001); });
    const auto never_lock = model::lock_time(never, n, 250e6, 1e-9, model::LockCriteria{});
    CHECK(!never_lock.locked);
    CHECK_NEAR(never_lock.time_s, 2e-9 + 1999 * tref - 1e-9, 1e-15);
    const auto brief = build([&](int k) { return n * 250e6 * (k < 100 || k == 1500 ? 1.001 : 1.00001); });
    const auto brief_lock = model::lock_time(brief, n, 250e6, 1e-9, model::LockCriteria{});
    CHECK(!brief_lock.locked);
    CHECK(brief_lock.first_good_cycle == 1501);
    CHECK_NEAR(brief_lock.time_s, 2e-9 + 1501 * tref - 1e-9, 1e-15);
    CHECK(lock.locked);

    // a CK_i edge missing near the end leaves no settled point, and the cycle after it bounds the time
    auto gap = run;
    gap.cki_edges.erase(gap.cki_edges.begin() + 1990);
    const auto gap_lock = model::lock_time(gap, n, 250e6, 1e-9, model::LockCriteria{});
    CHECK(!gap_lock.locked);
    CHECK(std::isnan(gap_lock.settled_offset_s));
    CHECK_NEAR(gap_lock.time_s, 2e-9 + 1991 * tref - 1e-9, 1e-15);

    // too short to judge, or records that do not match, are still errors
    auto short_run = run;
    short_run.cycles.resize(1000);
    short_run.ref_edges.resize(1000);
    CHECK_THROWS(model::lock_time(short_run, n, 250e6, 1e-9, model::LockCriteria{}));
    auto uneven = run;
    uneven.ref_edges.pop_back();
    CHECK_THROWS(model::lock_time(uneven, n, 250e6, 1e-9, model::LockCriteria{}));
}

TEST_CASE("model: the longest cold lock puts a run without lock first, in either order") {
    const auto unlocked_last = model::longest_lock({3.0, 5.0, 4.0}, {false, false, true});
    CHECK(unlocked_last.index == 2);
    CHECK_NEAR(unlocked_last.value, 4.0, 1e-12);
    const auto unlocked_first = model::longest_lock({4.0, 5.0, 3.0}, {true, false, false});
    CHECK(unlocked_first.index == 0);
    CHECK(model::longest_lock({3.0, 5.0}, {false, false}).index == 1);
    CHECK(model::longest_lock({5.0, 3.0}, {false, false}).index == 0);
    CHECK(model::longest_lock({6.0, 7.0}, {true, true}).index == 1);
    CHECK_THROWS(model::longest_lock({3.0, 5.0}, {false}));
}

// The band forced far below the target: acquisition times out again and again, and the run
// gives a lower bound instead of an error.
TEST_CASE("model: a cold start held in a band far from the target does not lock") {
    const auto params = model::read_params(model_case("tt_example.params"));
    model::Setup setup;
    setup.nsel = 3;
    setup.band_override = true;
    setup.band = 0;
    setup.cycles = 1100;
    std::ostream quiet(nullptr);
    const auto run = model::simulate(params, setup, quiet);
    CHECK(!run.locked_seen);
    const auto lock = model::lock_time(run, 28, 250e6, setup.rst_release, model::LockCriteria{});
    CHECK(!lock.locked);
    CHECK(lock.time_s >= 1100 * 4e-9 - 1024 * 4e-9);
}

// Seed 1 at ss, 0 C does not lock at N = 24: the rows carry the lower bound and the flag, and
// the bandwidth and phase margin are still given at every N.
TEST_CASE("model: rows of a parameter set whose loop does not lock at one N") {
    std::ostringstream out, err;
    CHECK(model::run_command({"--params", model_case("unlocked_ss0_seed1.params"), "--log", "/dev/null", "rows",
                              "--cycles", "3000"},
                             out, err) == 0);
    const std::string text = out.str();
    CHECK(text.find("coldlock_locked_n24 = 0\n") != std::string::npos);
    CHECK(text.find("coldlock_us_n24 = 11.9970\n") != std::string::npos);
    CHECK(text.find("settled_offset_ps_n24") == std::string::npos);
    CHECK(text.find("coldlock_locked_n16 = 1\n") != std::string::npos);
    CHECK(text.find("coldlock_us = 11.9970\ncoldlock_n = 24\ncoldlock_unlocked = 1\n") != std::string::npos);
    CHECK(text.find("bw_mhz_n24 = ") != std::string::npos);
    CHECK(text.find("pm_deg_n24 = ") != std::string::npos);
    CHECK(text.find("pm_min_deg = ") != std::string::npos);

    // a garbled set still fails
    const std::string garbled = (std::filesystem::temp_directory_path() / "buttress_garbled.params").string();
    {
        std::ofstream file(garbled);
        file << with_line("filter.r_ohm", "filter.r_ohm = 1.2k");
    }
    std::ostringstream none, reason;
    CHECK(model::run_command({"--params", garbled, "--log", "/dev/null", "rows"}, none, reason) == 1);
    CHECK(none.str().empty());
    std::filesystem::remove(garbled);
}

// The preset start of the whole-loop bench: the ring starts with the dividers on a REF edge, as
// at a standby exit, so the first CK_i edge comes N ring cycles and the set's exit edge at M = 7
// later. The loop then settles on the measured lock point from 3 % fast.
TEST_CASE("model: preset start places the first CK_i edge and settles on the lock point") {
    const auto params = model::read_params(model_case("tt_example.params"));
    const model::Ring ring(params);
    model::Setup setup;
    setup.start_from_preset = true;
    setup.nsel = 3;
    setup.band = 12;
    setup.vctrl = 0.368;
    setup.vint = 0.368;
    setup.cycles = 600;
    std::ostream quiet(nullptr);

    auto run = model::simulate(params, setup, quiet);
    CHECK(run.release_time > 0.0);
    CHECK(!run.cki_edges.empty());
    const double first = run.release_time + 28.0 / ring.frequency(12, 0.368) + params.exit_edge_s[3];
    CHECK_NEAR(run.cki_edges.front(), first, 0.2e-12);

    setup.vctrl = 0.39;
    setup.vint = 0.39;
    run = model::simulate(params, setup, quiet);
    const auto offsets = model::nearest_offsets(run.ref_edges, run.cki_edges, 4e-9);
    double sum = 0.0;
    for (std::size_t k = offsets.size() - 32; k < offsets.size(); ++k) sum += offsets[k];
    CHECK_NEAR(sum / 32.0, params.pump_lock_s, 0.2e-12);
    CHECK_NEAR(run.cycles.back().ring_hz, 7.0e9, 7.0e9 * 50e-6);

    // a lock point past the mismatch term moves the DN edge instead of the UP edge
    const auto late = model::parse_params(with_line("pump.lock_s", "pump.lock_s = 20e-12"), "late lock point");
    CHECK(model::pump_model(late).skew < 0.0);
    run = model::simulate(late, setup, quiet);
    const auto late_offsets = model::nearest_offsets(run.ref_edges, run.cki_edges, 4e-9);
    sum = 0.0;
    for (std::size_t k = late_offsets.size() - 32; k < late_offsets.size(); ++k) sum += late_offsets[k];
    CHECK_NEAR(sum / 32.0, 20e-12, 0.2e-12);
}

namespace {

// REF samples a divided clock whose phase at the REF edge moves by "step" of a cycle each time;
// CK_i is high over [0, 0.5) and CK_q over [0.25, 0.75) of the cycle
std::vector<int> beat(double step, int cycles, bool enable) {
    model::SlipDetector detector;
    std::vector<int> pulses;
    for (int k = 0; k < cycles; ++k) {
        double phase = std::fmod(0.1 + k * step, 1.0);
        if (phase < 0.0) phase += 1.0;
        pulses.push_back(detector.sample(phase < 0.5, phase >= 0.25 && phase < 0.75, enable));
    }
    return pulses;
}

int count(const std::vector<int>& pulses, int sign) {
    int total = 0;
    for (int pulse : pulses) total += pulse == sign;
    return total;
}

}  // namespace

// A slow ring puts each REF edge earlier in the divided cycle, so the phase steps back and
// every slip crosses the CK_i falling edge with SI rising: ten slips in 200 cycles at 5 %.
TEST_CASE("model: FD comparator gives one pulse of the right sign per slip") {
    const auto slow = beat(-0.05, 200, true);
    CHECK(count(slow, 1) == 10);
    CHECK(count(slow, -1) == 0);
    const auto fast = beat(0.05, 200, true);
    CHECK(count(fast, -1) == 10);
    CHECK(count(fast, 1) == 0);
    CHECK(count(beat(-0.05, 200, false), 1) == 0);
}

TEST_CASE("model: FD comparator is blanked for two cycles after a pulse") {
    model::SlipDetector detector;
    const bool si[] = {false, true, false, true, false, true};
    const int expected[] = {0, 1, 0, 0, -1, 0};
    for (int k = 0; k < 6; ++k) CHECK(detector.sample(si[k], true, true) == expected[k]);
}

TEST_CASE("model: hold leakage follows the held voltage and never drives a node past a rail") {
    const std::string table = "filter.leak_v = 0.2 0.35 0.5\nfilter.leak_vint_a = 2e-9 1e-9 -1e-9\n"
                              "filter.leak_vctrl_a = -1e-10 -1e-10 -3e-10\n";
    std::string text;
    std::istringstream lines(example_text());
    for (std::string line; std::getline(lines, line);)
        if (line.compare(0, 12, "filter.leak_") != 0) text += line + "\n";
    text += table;
    const auto params = model::parse_params(text, "table");
    CHECK_NEAR(params.leak_vint_at(0.35), 1e-9, 1e-21);
    CHECK_NEAR(params.leak_vint_at(0.275), 1.5e-9, 1e-21);
    CHECK_NEAR(params.leak_vint_at(0.65), -3e-9, 1e-21);
    CHECK_NEAR(params.leak_vint_at(0.1), 2.667e-9, 1e-12);
    CHECK_NEAR(params.leak_vctrl_at(0.45), -2.333e-10, 1e-13);
    CHECK(params.leak_vint_at(-0.01) > 0.0);
    CHECK(params.leak_vctrl_at(-0.01) == 0.0);
    CHECK(params.leak_vint_at(params.vdd_v + 0.01) < 0.0);

    // one value stands for a constant, and a table must match its voltages
    const auto plain = model::parse_params(example_text(), "example");
    CHECK(plain.leak_vint_at(0.1) == plain.leak_vint_at(0.6));
    std::string short_table = text;
    short_table.replace(short_table.find("2e-9 1e-9 -1e-9"), 15, "2e-9 1e-9");
    CHECK_THROWS(model::parse_params(short_table, "short table"));
    std::string falling = text;
    falling.replace(falling.find("0.2 0.35 0.5"), 12, "0.5 0.35 0.2");
    CHECK_THROWS(model::parse_params(falling, "falling voltages"));
}

TEST_CASE("model: the exit lists take one value a ratio") {
    const auto params = model::parse_params(example_text(), "example");
    CHECK(params.exit_known[0] && params.exit_known[3]);
    CHECK_NEAR(params.exit_edge_s[0], -40e-12, 1e-24);
    CHECK_NEAR(params.exit_edge_s[3], -18e-12, 1e-24);
    CHECK_NEAR(params.exit_charge_c[1], -1.0e-15, 1e-27);
    CHECK_NEAR(params.exit_lead_s[2], 25e-12, 1e-24);

    // a missing list, a short one, a word that is no number or an edge beyond half a period
    CHECK_THROWS(model::parse_params(with_line("exit.edge_s", ""), "edge missing"));
    CHECK_THROWS(model::parse_params(with_line("exit.lead_s", ""), "lead missing"));
    CHECK_THROWS(model::parse_params(with_line("exit.charge_c", "exit.charge_c = -1e-15 -1e-15 -1e-15"), "short"));
    CHECK_THROWS(model::parse_params(with_line("exit.edge_s", "exit.edge_s = -40e-12 -30e-12 -25ps -18e-12"),
                                     "garbled"));
    CHECK_THROWS(model::parse_params(with_line("exit.edge_s", "exit.edge_s = -40e-12 -30e-12 -25e-12 3e-9"),
                                     "edge beyond half a period"));

    // the exit left out whole: no ratio has it, and the rows give no relock
    std::string no_exit = with_line("exit.edge_s", "");
    {
        std::istringstream lines(no_exit);
        std::string kept;
        for (std::string line; std::getline(lines, line);)
            if (line.compare(0, 5, "exit.") != 0) kept += line + "\n";
        no_exit = kept;
    }
    const auto without = model::parse_params(no_exit, "no exit");
    for (int k = 0; k < 4; ++k) CHECK(!without.exit_known[k]);
    const std::string path = (std::filesystem::temp_directory_path() / "buttress_no_exit.params").string();
    {
        std::ofstream file(path);
        file << no_exit;
    }
    std::ostringstream rows, errors;
    CHECK(model::run_command({"--params", path, "--log", "/dev/null", "rows", "--cycles", "3000"}, rows, errors) == 0);
    CHECK(rows.str().find("relock") == std::string::npos);
    CHECK(rows.str().find("bw_min_mhz = ") != std::string::npos);
    std::filesystem::remove(path);

    // the printed set reads back with the same lists
    std::ostringstream printed;
    model::print_params(printed, params);
    const auto again = model::parse_params(printed.str(), "printed");
    for (int k = 0; k < 4; ++k) {
        CHECK(again.exit_edge_s[k] == params.exit_edge_s[k]);
        CHECK(again.exit_charge_c[k] == params.exit_charge_c[k]);
        CHECK(again.exit_lead_s[k] == params.exit_lead_s[k]);
    }
}

namespace {

struct ExitSeen {
    double offset_s = 0.0;  // first CK_i edge after the exit against the REF edge a period later
    double expected_s = 0.0;
    double charge_c = 0.0;
};

// Standby from lock at one N and the exit: the first CK_i edge against its REF edge, and what
// the ring's own frequency at the held VCTRL and the set's exit edge at that M put it at
ExitSeen exit_at(const model::Params& params, int nsel) {
    model::Setup setup;
    setup.nsel = nsel;
    setup.cycles = 3600;
    setup.bus.push_back({3000, true, 0, 0x4000 | nsel});
    setup.bus.push_back({3500, true, 0, nsel});
    std::ostream quiet(nullptr);
    const auto run = model::simulate(params, setup, quiet);
    if (run.exits != 1) check::fail("the run did not leave standby once", __FILE__, __LINE__);

    const double tref = params.tref();
    const int m = 4 + nsel;
    const auto& held = run.cycles.at(3500);
    const double ring_hz = model::Ring(params).frequency(held.band, held.vctrl);
    const auto first = std::upper_bound(run.cki_edges.begin(), run.cki_edges.end(), run.release_time);
    if (first == run.cki_edges.end()) check::fail("no CK_i edge after the exit", __FILE__, __LINE__);
    ExitSeen seen;
    seen.offset_s = *first - (run.release_time + tref);
    seen.expected_s = 4.0 * m / ring_hz - tref + params.exit_edge_s[nsel];
    seen.charge_c = run.exit_charge_c;
    return seen;
}

}  // namespace

// Unequal exit edges at M = 4 and 7, in both orders: each exit puts its first CK_i edge where
// the set's edge for the M in use says, and adds that M's charge beyond the pump line.
TEST_CASE("model: each exit takes the edge and charge of the M in use") {
    const std::string early_at_16 = with_line("exit.edge_s", "exit.edge_s = -60e-12 -30e-12 -25e-12 25e-12");
    const std::string early_at_28 = with_line("exit.edge_s", "exit.edge_s = 25e-12 -30e-12 -25e-12 -60e-12");
    for (const auto& text : {early_at_16, early_at_28}) {
        const auto params = model::parse_params(text, "unequal edges");
        for (int nsel : {0, 3}) {
            const ExitSeen seen = exit_at(params, nsel);
            CHECK_NEAR(seen.offset_s, seen.expected_s, 0.5e-12);
            const double line = params.pump_gain_a * (params.exit_lead_s[nsel] - params.pump_lock_s);
            CHECK_NEAR(seen.charge_c, params.exit_charge_c[nsel] - line, 1e-21);
        }
    }

    // the edges differ by 85 ps, far beyond the held ring's own error
    const auto first = model::parse_params(early_at_16, "early at 16");
    const auto second = model::parse_params(early_at_28, "early at 28");
    CHECK_NEAR(exit_at(first, 0).offset_s - exit_at(second, 0).offset_s, -85e-12, 1e-12);
    CHECK_NEAR(exit_at(first, 3).offset_s - exit_at(second, 3).offset_s, 85e-12, 1e-12);
}

namespace {

double figure(const std::string& text, const std::string& name) {
    const auto at = text.find("\n" + name + " = ");
    if (at == std::string::npos) check::fail("the rows give no " + name, __FILE__, __LINE__);
    return std::stod(text.substr(at + name.size() + 4));
}

std::string rows_of(const std::string& text) {
    const std::string path = (std::filesystem::temp_directory_path() / "buttress_relock.params").string();
    {
        std::ofstream file(path);
        file << text;
    }
    std::ostringstream out, err;
    const int status = model::run_command({"--params", path, "--log", "/dev/null", "rows"}, out, err);
    std::filesystem::remove(path);
    if (status != 0) check::fail("rows failed: " + err.str(), __FILE__, __LINE__);
    return "\n" + out.str();
}

}  // namespace

// The example's exit edge is 22 ps earlier at N = 16 than at N = 28, which makes its relock the
// longer one; 300 ps off at N = 28 turns that round. The row takes the worse ratio either way.
TEST_CASE("model: relock runs at N = 16 and 28 and the row takes the worse") {
    const std::string example = rows_of(example_text());
    const double n16 = figure(example, "relock_n16_us");
    const double n28 = figure(example, "relock_n28_us");
    CHECK(figure(example, "relock_n16_locked") == 1 && figure(example, "relock_n28_locked") == 1);
    CHECK(n16 > n28 && n16 < 1.0);
    CHECK(figure(example, "relock_us") == n16);
    CHECK(figure(example, "relock_n") == 16);
    CHECK(figure(example, "relock_locked") == 1);
    CHECK(figure(example, "relock_n16_exit_edge_ps") == -40.0);

    const std::string late = rows_of(with_line("exit.edge_s", "exit.edge_s = -40e-12 -30e-12 -25e-12 -300e-12"));
    CHECK(figure(late, "relock_n16_us") == n16);
    CHECK(figure(late, "relock_n28_us") > n16);
    CHECK(figure(late, "relock_us") == figure(late, "relock_n28_us"));
    CHECK(figure(late, "relock_n") == 28);
}

// Standby from lock on the example set: LOCKED falls, the ring stops and the filter keeps its
// voltage but for the leakage; the exit relocks without a search, within the relock row's 1 us.
TEST_CASE("model: standby holds the codes and the exit relocks") {
    const auto params = model::parse_params(example_text(), "example");
    model::Setup setup;
    setup.nsel = 3;
    setup.cycles = 6000;
    setup.bus.push_back({3000, true, 0, 0x4003});
    setup.bus.push_back({3500, true, 0, 0x0003});
    std::ostream quiet(nullptr);
    const auto run = model::simulate(params, setup, quiet);
    CHECK(run.cycles[2999].locked && run.cycles[2999].state == 6);
    CHECK(!run.cycles[3100].locked && !run.cycles[3100].ring_en && run.cycles[3100].state == 7);
    CHECK(run.cycles[3100].band == run.cycles[2999].band);
    CHECK(std::fabs(run.cycles[3499].vint - run.cycles[2999].vint) < 1e-3);
    CHECK(run.exits == 1);
    const auto lock = model::lock_time(run, 28, params.fref_hz, run.ref_edges[3500], model::LockCriteria{});
    CHECK(lock.locked && lock.time_s < 1e-6);
    for (std::size_t k = 3500; k < run.cycles.size(); ++k) CHECK(run.cycles[k].state != 2 && run.cycles[k].state != 3);
    CHECK(run.cycles.back().locked);

    // thinned records while the ring is stopped
    setup.stopped_record_every = 100;
    const auto thin = model::simulate(params, setup, quiet);
    CHECK(thin.cycles.size() < run.cycles.size() && thin.cycles.size() > 5500);
    CHECK(thin.cycles.size() == thin.ref_edges.size());
}
