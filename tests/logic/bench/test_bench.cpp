#include <cmath>
#include <filesystem>
#include <fstream>
#include <sstream>

#include "bench.hpp"
#include "check.hpp"
#include "model/figures.hpp"
#include "trace.hpp"

namespace {

std::string example() {
    return (std::filesystem::path(__FILE__).parent_path().parent_path().parent_path() / "cases" / "model" /
            "tt_example.params")
        .string();
}

model::Run states_and_bands(const std::vector<std::pair<int, int>>& records) {
    model::Run run;
    double t = 2e-9;
    for (const auto& record : records) {
        model::Cycle cycle;
        cycle.time = t;
        cycle.state = record.first;
        cycle.band = record.second;
        run.cycles.push_back(cycle);
        t += 4e-9;
    }
    return run;
}

// a run started from the preset in band 12 at 0.368 V, near the example set's 7 GHz point
model::Setup preset_at_band12(int cycles) {
    model::Setup setup;
    setup.start_from_preset = true;
    setup.band = 12;
    setup.vctrl = setup.vint = 0.368;
    setup.cycles = cycles;
    return setup;
}

}  // namespace

TEST_CASE("logic bench: band searches give their trials and choice, and a cut search chooses nothing") {
    const auto run = states_and_bands(
        {{-1, 0}, {2, 8}, {3, 8}, {3, 8}, {3, 12}, {3, 14}, {3, 14}, {3, 15}, {4, 14}, {4, 14}, {2, 14}, {3, 8}, {3, 4}, {2, 4}});
    const auto searches = logic_bench::band_searches(run);
    CHECK(searches.size() == 2);
    CHECK(searches[0].start == 2 && searches[0].end == 8);
    CHECK((searches[0].trials == std::vector<int>{8, 12, 14, 15}));
    CHECK(searches[0].chosen == 14);
    CHECK((searches[1].trials == std::vector<int>{8, 4}));
    CHECK(searches[1].chosen == -1);
    CHECK((logic_bench::state_path(run, 6) == std::vector<int>{3, 4, 2, 3, 2}));
    CHECK((logic_bench::state_path(run, 0) == std::vector<int>{2, 3, 4, 2, 3, 2}));
    CHECK(logic_bench::first_cycle(run, 4, [](const model::Cycle& c) { return c.state == 4; }) == 8);
    CHECK(logic_bench::first_cycle(run, 0, [](const model::Cycle& c) { return c.state == 6; }) == -1);
}

// ratios rising 5 % a band with band 10 nearest the target
TEST_CASE("logic bench: a step the wrong way is found, in either direction, and near steps are let go") {
    std::vector<double> ratios;
    for (int band = 0; band < 16; ++band) ratios.push_back(std::pow(1.05, band - 10) * 1.01);
    logic_bench::Search right;
    right.trials = {8, 12, 10, 11};
    right.chosen = 10;
    CHECK(logic_bench::wrong_step(right, ratios, 1.5 / 64) == -1);
    logic_bench::Search slow_down;
    slow_down.trials = {8, 4, 6};
    CHECK(logic_bench::wrong_step(slow_down, ratios, 1.5 / 64) == 0);
    logic_bench::Search fast_up;
    fast_up.trials = {8, 12, 14};
    CHECK(logic_bench::wrong_step(fast_up, ratios, 1.5 / 64) == 1);
    // band 10 is 1 % off, inside the tolerance, so either way is right after it
    logic_bench::Search near;
    near.trials = {8, 12, 10, 11};
    CHECK(logic_bench::wrong_step(near, ratios, 1.5 / 64) == -1);
    CHECK(logic_bench::wrong_step(near, ratios, 0.005) == 2);
}

TEST_CASE("logic bench: the nearer band is found in either order and a farther choice fails") {
    const std::vector<double> up = {0.90, 0.97, 1.05, 1.12};
    const std::vector<double> down = {1.12, 1.05, 0.97, 0.90};
    CHECK(logic_bench::nearest_band(up) == 1);
    CHECK(logic_bench::nearest_band(down) == 2);
    CHECK(logic_bench::nearer_kept(1, up, 0.01));
    CHECK(!logic_bench::nearer_kept(2, up, 0.01));
    CHECK(logic_bench::nearer_kept(2, up, 0.03));
    CHECK(!logic_bench::nearer_kept(1, down, 0.01));
    CHECK(!logic_bench::nearer_kept(-1, up, 1.0));
    CHECK_THROWS(logic_bench::nearest_band({}));
}

// 0.35 (1 - exp(-t / 30 ns)) enters 1 % of 0.35 V at 30 ns ln 100 = 138.2 ns
TEST_CASE("logic bench: settling time of a sampled curve, from below and above") {
    std::vector<double> times, rising, falling;
    for (int k = 0; k <= 400; ++k) {
        const double t = k * 1e-9;
        times.push_back(t);
        rising.push_back(0.35 * (1.0 - std::exp(-t / 30e-9)));
        falling.push_back(0.35 + 0.35 * std::exp(-t / 30e-9));
    }
    CHECK_NEAR(logic_bench::settle_time(times, rising, 0.35, 0.0035), 138.155e-9, 0.05e-9);
    CHECK_NEAR(logic_bench::settle_time(times, falling, 0.35, 0.0035), 138.155e-9, 0.05e-9);
    CHECK_NEAR(logic_bench::settle_time(times, rising, 0.35, 0.035), 69.08e-9, 0.05e-9);
    std::vector<double> short_times(times.begin(), times.begin() + 50);
    std::vector<double> short_volts(rising.begin(), rising.begin() + 50);
    CHECK_THROWS(logic_bench::settle_time(short_times, short_volts, 0.35, 0.0035));
    short_volts.pop_back();
    CHECK_THROWS(logic_bench::settle_time(short_times, short_volts, 0.35, 0.35));
    CHECK_THROWS(logic_bench::settle_time({0.0}, {0.35}, 0.35, 0.0035));
}

TEST_CASE("logic bench: mean offset over the last cycles keeps its sign") {
    model::Run run;
    for (int k = 0; k < 100; ++k) {
        const double t = 2e-9 + k * 4e-9;
        run.ref_edges.push_back(t);
        run.cki_edges.push_back(t - (k < 50 ? 200e-12 : -40e-12));
    }
    CHECK_NEAR(logic_bench::mean_offset(run, 4e-9, 50), -40e-12, 1e-16);
    CHECK_NEAR(logic_bench::mean_offset(run, 4e-9, 100), 80e-12, 1e-16);
    CHECK_THROWS(logic_bench::mean_offset(run, 4e-9, 101));
    run.cki_edges.resize(60);
    CHECK_THROWS(logic_bench::mean_offset(run, 4e-9, 10));
}

TEST_CASE("logic bench: ring scale and saturation move the ring as asked") {
    const auto params = model::read_params(example());
    const model::Ring plain(params);
    const model::Ring faster(params, std::vector<double>(16, 2.0));
    const model::Ring flat(params, {}, true);
    CHECK_NEAR(faster.frequency(12, 0.35), 2.0 * plain.frequency(12, 0.35), 1.0);
    CHECK_NEAR(faster.gain(12, 0.35), 2.0 * plain.gain(12, 0.35), 1.0);
    CHECK_NEAR(flat.frequency(12, 0.6), plain.frequency(12, plain.high()), 1.0);
    CHECK_NEAR(flat.frequency(12, 0.1), plain.frequency(12, plain.low()), 1.0);
    CHECK(plain.frequency(12, 0.6) > 1.1 * plain.frequency(12, plain.high()));
    CHECK(flat.gain(12, 0.6) == 0.0);
    CHECK_THROWS(model::Ring(params, std::vector<double>(15, 1.0)));
    CHECK_THROWS(model::Ring(params, std::vector<double>(16, -1.0)));

    model::Setup setup;
    setup.nsel = 3;
    setup.ring_scale = std::vector<double>(16, 0.5);
    const auto ratios = logic_bench::vmid_ratios(params, setup);
    CHECK_NEAR(ratios[12], 0.5 * plain.frequency(12, 0.35) / 7e9, 1e-12);
}

// The REF edges of a preset run: a 5 % step shortens the period from its edge on, and a jump
// delays every later edge once.
TEST_CASE("logic bench: REF frequency step and phase jump") {
    const auto params = model::read_params(example());
    std::ostream quiet(nullptr);
    model::Setup setup = preset_at_band12(60);
    setup.ref_step_at = 20e-9;
    setup.ref_step_ratio = 1.05;
    auto run = model::simulate(params, setup, quiet);
    const auto& edges = run.ref_edges;
    CHECK_NEAR(edges[3] - edges[2], 4e-9, 1e-15);
    CHECK_NEAR(edges[10] - edges[9], 4e-9 / 1.05, 1e-15);
    CHECK_NEAR(edges[5], 22e-9, 1e-15);
    CHECK_NEAR(edges[6] - edges[5], 4e-9 / 1.05, 1e-15);

    setup.ref_step_at = model::never;
    setup.ref_jump_at = 43e-9;
    setup.ref_jump_s = 1.5e-9;
    run = model::simulate(params, setup, quiet);
    CHECK_NEAR(run.ref_edges[10], 42e-9, 1e-15);
    CHECK_NEAR(run.ref_edges[11], 47.5e-9, 1e-15);
    CHECK_NEAR(run.ref_edges[30], 123.5e-9, 1e-15);
    setup.ref_jump_s = 3e-9;
    CHECK_THROWS(model::simulate(params, setup, quiet));
}

TEST_CASE("logic bench: divided source, dead ring and jitter on the divided edges") {
    const auto params = model::read_params(example());
    std::ostream quiet(nullptr);
    model::Setup setup = preset_at_band12(100);

    setup.divided_source_from = 200e-9;
    setup.divided_source_hz = 500e6;
    auto run = model::simulate(params, setup, quiet);
    CHECK(!run.cki_edges.empty());
    std::size_t k = 0;
    while (run.cki_edges[k] < 200e-9) ++k;
    CHECK_NEAR(run.cki_edges[k], 202e-9, 1e-15);
    CHECK_NEAR(run.cki_edges[k + 1] - run.cki_edges[k], 2e-9, 1e-15);
    CHECK(run.cki_edges.size() - k == 100);

    setup.divided_source_hz = 0.0;
    run = model::simulate(params, setup, quiet);
    CHECK(run.cki_edges.back() < 200e-9);

    setup.divided_source_from = model::never;
    setup.ring_dead_from = 150.3e-9;
    run = model::simulate(params, setup, quiet);
    CHECK(run.cki_edges.back() < 150.3e-9 + 100e-12);
    CHECK(run.cki_edges.size() > 30);

    // 5 ps rms moves the edges by that much, and the same seed repeats them
    setup.ring_dead_from = model::never;
    const auto clean = model::simulate(params, setup, quiet);
    setup.divided_jitter_s = 5e-12;
    setup.jitter_seed = 7;
    const auto shaky = model::simulate(params, setup, quiet);
    const auto again = model::simulate(params, setup, quiet);
    double sum = 0.0;
    for (int e = 0; e < 10; ++e) sum += std::pow(shaky.cki_edges[e] - clean.cki_edges[e], 2);
    const double rms = std::sqrt(sum / 10);
    CHECK(rms > 2e-12 && rms < 10e-12);
    CHECK(shaky.cki_edges[20] == again.cki_edges[20]);
}

// detector skew moves the settled lock point by its negative
TEST_CASE("logic bench: detector skew moves the lock point") {
    const auto params = model::read_params(example());
    std::ostream quiet(nullptr);
    model::Setup setup = preset_at_band12(800);
    setup.detector_skew_s = 200e-12;
    auto run = model::simulate(params, setup, quiet);
    CHECK_NEAR(logic_bench::mean_offset(run, 4e-9, 32), params.pump_lock_s - 200e-12, 2e-12);
    setup.detector_skew_s = -200e-12;
    run = model::simulate(params, setup, quiet);
    CHECK_NEAR(logic_bench::mean_offset(run, 4e-9, 32), params.pump_lock_s + 200e-12, 2e-12);
}

TEST_CASE("logic bench: bus reads and writes land on their cycles, and a bad access fails") {
    const auto params = model::read_params(example());
    std::ostream quiet(nullptr);
    model::Setup setup;
    setup.cycles = 40;
    setup.bus = {{10, false, 0, 0}, {14, true, 6, 0x1234}, {18, false, 1, 0}, {22, true, 3, 1}, {26, false, 1, 0}};
    auto run = model::simulate(params, setup, quiet);
    CHECK(run.reads.size() == 3);
    CHECK(run.reads[0].cycle == 10 && run.reads[0].data == 0x0003);
    CHECK(run.reads[1].cycle == 18 && (run.reads[1].data & 0x80) != 0);
    CHECK((run.reads[2].data & 0x80) == 0);
    setup.bus.push_back({26, false, 2, 0});
    CHECK_THROWS(model::simulate(params, setup, quiet));
    setup.bus.back() = {45, false, 2, 0};
    CHECK_THROWS(model::simulate(params, setup, quiet));
    setup.bus.back() = {1, false, 2, 0};
    CHECK_THROWS(model::simulate(params, setup, quiet));
}

TEST_CASE("logic bench: a missing or garbled parameter set fails its checks, and a throwing check fails") {
    const auto folder = std::filesystem::temp_directory_path() / "logic_bench_sets";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    std::filesystem::copy_file(example(), folder / "tt.params");
    {
        std::ofstream garbled(folder / "ss.params");
        garbled << "corner = ss\nfilter.r_ohm 1200\n";
    }
    std::ostringstream out;
    std::ostream quiet(nullptr);
    logic_bench::Bench bench(out, quiet);
    bench.load_sets(folder.string());
    CHECK(bench.set("tt") != nullptr);
    CHECK(bench.set("ss") == nullptr);
    CHECK(bench.set("ff") == nullptr);
    CHECK(bench.set("example") == nullptr);

    int ran = 0;
    auto body = [&](const model::Params&, std::string& detail) {
        ++ran;
        detail = "ran";
        return true;
    };
    bench.check("on tt", "tt", body);
    bench.check("on ss", "ss", body);
    bench.check("on ff", "ff", body);
    bench.check("throws", [](std::string&) -> bool { throw model::Error("no lock"); });
    CHECK(ran == 1);
    CHECK(bench.checks() == 4);
    CHECK(bench.failures() == 3);
    const std::string text = out.str();
    CHECK(text.find("ok   on tt: ran\n") != std::string::npos);
    CHECK(text.find("FAIL on ss: cannot run") != std::string::npos);
    CHECK(text.find("FAIL on ff: cannot run") != std::string::npos);
    CHECK(text.find("FAIL throws: cannot run: no lock") != std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST_CASE("logic bench: the 0 C sets must hold 0 C runs, and the seed set must be a single ss_seedK at 105 C") {
    const auto folder = std::filesystem::temp_directory_path() / "logic_bench_cold_sets";
    std::filesystem::remove_all(folder);
    std::filesystem::create_directories(folder);
    const std::string text = [] {
        std::ifstream in(example());
        std::stringstream body;
        body << in.rdbuf();
        return body.str();
    }();
    auto write = [&](const std::string& name, const std::string& corner, const std::string& temp) {
        std::string body = text;
        body.replace(body.find("corner = tt"), 11, "corner = " + corner);
        body.replace(body.find("temp_c = 25"), 11, "temp_c = " + temp);
        std::ofstream(folder / name) << body;
    };
    write("tt0.params", "tt", "0");
    write("ss0.params", "ss", "105");
    write("ss_seed7.params", "ss", "105");
    std::ostream quiet(nullptr);
    std::ostringstream out;
    logic_bench::Bench bench(out, quiet);
    bench.load_sets(folder.string());
    CHECK(bench.set("tt0") != nullptr);
    CHECK(bench.set("ss0") == nullptr);
    CHECK(bench.set("ff0") == nullptr);
    CHECK(bench.set("ss_seed7") != nullptr);
    CHECK(bench.corner_sets().size() == 7 && bench.corner_sets().back() == "ss_seed7");

    write("ss_seed9.params", "ss", "105");
    logic_bench::Bench twice(out, quiet);
    twice.load_sets(folder.string());
    CHECK(twice.set("ss_seed7") == nullptr && twice.set("ss_seed9") == nullptr);
    CHECK(twice.corner_sets().back() == "ss_seed");
    CHECK(twice.set_error("ss_seed").find("not one") != std::string::npos);
    std::filesystem::remove_all(folder);
}
