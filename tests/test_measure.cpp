#include <unistd.h>

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <fstream>
#include <map>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/edges.hpp"
#include "measure/loop.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const double vdd = 0.7;
const double tref = 4e-9;
const double ramp = 20e-12;
const double c_int = 85e-12;
const double c_shunt = 3.5e-12;

std::string case_file(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "measure" / name).string();
}

std::string scratch_file(const std::string& name) {
    return (std::filesystem::temp_directory_path() /
            ("buttress_measure_" + std::to_string(getpid()) + "_" + name))
        .string();
}

// sum of unit ramps centred on each edge, so a trace crosses half scale exactly at the edge
double ramps(const std::vector<double>& edges, double t) {
    auto done = std::upper_bound(edges.begin(), edges.end(), t - 0.5 * ramp);
    auto pending = std::upper_bound(edges.begin(), edges.end(), t + 0.5 * ramp);
    double level = static_cast<double>(done - edges.begin());
    for (auto it = done; it != pending; ++it) level += (t - *it) / ramp + 0.5;
    return level;
}

double clock(const std::vector<double>& rises, const std::vector<double>& falls, double t) {
    return vdd * (ramps(rises, t) - ramps(falls, t));
}

struct Trace {
    std::vector<double> time, ref, cki, out, vint, vctrl, supply;
    LoopTraces traces() const {
        LoopTraces traces{time, ref, cki, vint, vctrl};
        traces.out = &out;
        traces.supply = &supply;
        return traces;
    }
};

struct TraceRecipe {
    std::vector<double> offsets_ps;
    double lock_point_ps = 35.0;
    int n = 28;
    int flipped_cycle = -1;
    int missing_edge = -1;
};

// REF edges every 4 ns, CKI ahead of REF by the offset, N output edges in every reference cycle
// and a pump charge that pulls the offset toward the lock point, landing 0.5 ns after each REF edge
Trace make_trace(const TraceRecipe& recipe) {
    const int cycles = static_cast<int>(recipe.offsets_ps.size());
    std::vector<double> ref_rises, ref_falls, cki_rises, cki_falls, out_rises, out_falls, charges;

    for (int k = 0; k < cycles; ++k) {
        const double ref_edge = 2e-9 + k * tref;
        const double offset = recipe.offsets_ps[k] * 1e-12;
        ref_rises.push_back(ref_edge);
        ref_falls.push_back(ref_edge + 0.5 * tref);
        cki_rises.push_back(ref_edge - offset);
        cki_falls.push_back(ref_edge - offset + 0.5 * tref);

        double charge = -(offset - recipe.lock_point_ps * 1e-12) * 70e-6;
        if (k == recipe.flipped_cycle) charge = -charge;
        charges.push_back(charge);
    }
    // output edges follow CKI, as the dividers make CKI from them, 60 ps ahead of it
    std::vector<double> cki_span = cki_rises;
    cki_span.insert(cki_span.begin(), cki_rises.front() - tref);
    cki_span.push_back(cki_rises.back() + tref);
    int index = 0;
    for (std::size_t k = 0; k + 1 < cki_span.size(); ++k) {
        const double spacing = (cki_span[k + 1] - cki_span[k]) / recipe.n;
        for (int i = 0; i < recipe.n; ++i, ++index) {
            if (index == recipe.missing_edge) continue;
            out_rises.push_back(cki_span[k] - 60e-12 + i * spacing);
            out_falls.push_back(out_rises.back() + 0.5 * spacing);
        }
    }

    Trace trace;
    const double steps[] = {1.1e-12, 2.3e-12, 1.7e-12, 0.9e-12};
    const double end = 2e-9 + (cycles - 1) * tref + 2.5e-9;
    double t = 0.0;
    for (int i = 0; t <= end; ++i) {
        double stored = 0.0;
        for (int k = 0; k < cycles; ++k) {
            const double x = (t - (2e-9 + k * tref + 0.5e-9)) / 1e-9;
            stored += charges[k] * std::min(std::max(x, 0.0), 1.0);
        }
        trace.time.push_back(t);
        trace.ref.push_back(clock(ref_rises, ref_falls, t));
        trace.cki.push_back(clock(cki_rises, cki_falls, t));
        trace.out.push_back(clock(out_rises, out_falls, t));
        trace.vint.push_back(0.35 + stored / (c_int + c_shunt));
        trace.vctrl.push_back(0.35 + stored / (c_int + c_shunt));
        trace.supply.push_back(-2e-3);
        t += steps[i % 4];
    }
    return trace;
}

std::vector<double> settling(double start_ps, double end_ps, int cycles) {
    std::vector<double> offsets;
    for (int k = 0; k < cycles; ++k) offsets.push_back(end_ps + (start_ps - end_ps) * std::exp(-k / 2.5));
    return offsets;
}

LoopSettings settings_for(int n) {
    LoopSettings settings;
    settings.vdd = vdd;
    settings.n = n;
    settings.c = c_int;
    settings.c1 = c_shunt;
    settings.tref = tref;
    return settings;
}

std::vector<CycleOffset> offsets_of(const std::vector<double>& values_ps) {
    std::vector<CycleOffset> offsets;
    for (std::size_t k = 0; k < values_ps.size(); ++k)
        offsets.push_back({static_cast<int>(k), 2e-9 + k * tref, values_ps[k] * 1e-12});
    return offsets;
}

void write_wave(const std::string& path, const Trace& trace) {
    std::ofstream file(path);
    file << " time v(ref) v(cki) v(clkout) v(vint) v(vctrl) i(vdd)\n";
    char line[256];
    for (std::size_t i = 0; i < trace.time.size(); ++i) {
        std::snprintf(line, sizeof line, " %.10e  %.10e  %.10e  %.10e  %.10e  %.10e  %.10e\n", trace.time[i],
                      trace.ref[i], trace.cki[i], trace.out[i], trace.vint[i], trace.vctrl[i], trace.supply[i]);
        file << line;
    }
}

std::vector<std::string> loop_args(const std::string& wave) {
    return {"loop",  "--wave", wave,          "--ref",  "v(ref)", "--cki", "v(cki)",  "--out",
            "v(clkout)", "--vint", "v(vint)", "--vctrl", "v(vctrl)", "--supply", "i(vdd)", "--vdd",
            "0.7",   "--n",    "28",          "--c",    "85e-12", "--c1",  "3.5e-12"};
}

std::map<std::string, double> parse_figures(const std::string& text) {
    std::map<std::string, double> figures;
    std::istringstream lines(text);
    std::string name, equals;
    double value = 0.0;
    while (lines >> name >> equals >> value) figures[name] = value;
    return figures;
}

}  // namespace

// edges

TEST_CASE("measure: rising and falling crossings interpolate between samples") {
    // coarse, uneven samples with the threshold away from each interval's midpoint
    const std::vector<double> time = {0, 1.0e-9, 1.5e-9, 2.9e-9, 3.3e-9, 5.0e-9, 5.6e-9, 7.0e-9};
    const std::vector<double> value = {0, 0.1, 0.6, 0.6, 0.1, 0.2, 0.7, 0.7};

    const auto rising = crossings(time, value, 0.35, Slope::rising);
    CHECK(rising.size() == 2);
    CHECK_NEAR(rising[0], 1.25e-9, 1e-18);
    CHECK_NEAR(rising[1], 5.0e-9 + 0.6e-9 * 0.15 / 0.5, 1e-18);

    const auto falling = crossings(time, value, 0.35, Slope::falling);
    CHECK(falling.size() == 1);
    CHECK_NEAR(falling[0], 2.9e-9 + 0.4e-9 * 0.25 / 0.5, 1e-18);
}

TEST_CASE("measure: a trace that starts high gives no edge at time zero") {
    const std::vector<double> time = {0, 1e-9, 2e-9, 3e-9};
    const std::vector<double> value = {0.7, 0.7, 0.0, 0.7};
    const auto rising = crossings(time, value, 0.35, Slope::rising);
    CHECK(rising.size() == 1);
    CHECK_NEAR(rising[0], 2.5e-9, 1e-18);
}

TEST_CASE("measure: hysteresis ignores ripple around the threshold") {
    const std::vector<double> time = {0, 1e-9, 2e-9, 3e-9, 4e-9, 5e-9, 6e-9};
    const std::vector<double> value = {0.0, 0.4, 0.3, 0.4, 0.7, 0.0, 0.7};
    CHECK(crossings(time, value, 0.35, Slope::rising).size() == 3);
    const auto filtered = crossings(time, value, 0.35, Slope::rising, 0.07);
    CHECK(filtered.size() == 2);
    CHECK_NEAR(filtered[0], 1e-9 * 0.35 / 0.4, 1e-18);
    CHECK_NEAR(filtered[1], 5.5e-9, 1e-18);
}

TEST_CASE("measure: time average weights non-uniform samples by time") {
    // -1 mA for 2 ns on two samples, then -3 mA on many
    std::vector<double> time = {0.0, 2.0e-9};
    std::vector<double> current = {-1e-3, -1e-3};
    for (int i = 1; i <= 20; ++i) {
        time.push_back(2.0e-9 + i * 0.1e-9);
        current.push_back(-3e-3);
    }
    CHECK_NEAR(time_average(time, current, 0.0, 4e-9), -1.975e-3, 1e-12);
    CHECK_NEAR(time_average(time, current, 1e-9, 2.05e-9), (-1e-3 * 1e-9 - 1.5e-3 * 0.05e-9) / 1.05e-9, 1e-12);
    CHECK_NEAR(value_at(time, current, 2.05e-9), -2e-3, 1e-12);
    CHECK_THROWS(time_average(time, current, 0.0, 5e-9));
}

// offsets

TEST_CASE("measure: a late reference gives a positive offset") {
    std::vector<std::string> notes;
    const auto late = cycle_offsets({10e-9}, {6.1e-9, 9.98e-9, 13.9e-9}, tref, 20e-9, notes);
    CHECK(late.size() == 1);
    CHECK_NEAR(late[0].offset, 20e-12, 1e-18);

    const auto early = cycle_offsets({10e-9}, {6.1e-9, 10.03e-9, 13.9e-9}, tref, 20e-9, notes);
    CHECK(early.size() == 1);
    CHECK_NEAR(early[0].offset, -30e-12, 1e-18);
    CHECK(notes.empty());
}

TEST_CASE("measure: reference edges before the first CKI edge are skipped, later gaps fail") {
    std::vector<std::string> notes;
    const auto offsets = cycle_offsets({2e-9, 6e-9, 10e-9}, {6.01e-9, 10.01e-9}, tref, 20e-9, notes);
    CHECK(offsets.size() == 2);
    CHECK(offsets[0].cycle == 1);
    CHECK(notes.size() == 1);

    CHECK_THROWS(cycle_offsets({2e-9, 6e-9, 10e-9, 14e-9}, {2e-9, 6e-9, 14e-9}, tref, 20e-9, notes));
}

TEST_CASE("measure: a reference edge whose nearest CKI edge may lie past the end is dropped") {
    std::vector<std::string> notes;
    const auto offsets = cycle_offsets({15.5e-9, 19.9e-9}, {15.3e-9, 19.7e-9}, tref, 20e-9, notes);
    CHECK(offsets.size() == 1);
    CHECK_NEAR(offsets[0].offset, 200e-12, 1e-18);
    CHECK(notes.size() == 1);
}

TEST_CASE("measure: worst offset is found in either order and sign") {
    const std::vector<double> head = {150, 90, 60, 40};
    auto with_tail = [&](std::vector<double> tail) {
        auto values = head;
        values.insert(values.end(), tail.begin(), tail.end());
        return offset_figures(offsets_of(values));
    };
    CHECK_NEAR(with_tail({-45, 30, 20, 20, 20, 20, 20, 20}).lock_err, 45e-12, 1e-18);
    CHECK_NEAR(with_tail({30, -45, 20, 20, 20, 20, 20, 20}).lock_err, 45e-12, 1e-18);
    CHECK_NEAR(with_tail({20, 20, 20, 20, 20, 20, 45, -30}).lock_err, 45e-12, 1e-18);
    CHECK_NEAR(with_tail({20, 20, 20, 20, 20, 20, -30, 45}).lock_err, 45e-12, 1e-18);

    const auto figures = with_tail({20, 20, 20, 20, 30, 34, 38, 42});
    CHECK_NEAR(figures.start_err, 150e-12, 1e-18);
    CHECK_NEAR(figures.lock_point, 36e-12, 1e-18);
    CHECK_NEAR(figures.drift, 16e-12, 1e-18);
    CHECK_NEAR(with_tail({30, 34, 38, 42, 20, 20, 20, 20}).drift, 16e-12, 1e-18);

    CHECK_THROWS(offset_figures(offsets_of({10, 10, 10, 10, 10, 10, 10})));
}

TEST_CASE("measure: count error takes the worst cycle in either order") {
    CHECK(count_error({28, 27, 28, 30}, 28) == 2);
    CHECK(count_error({28, 30, 28, 27}, 28) == 2);
    CHECK(count_error({26, 29}, 28) == 2);
    CHECK(count_error({29, 26}, 28) == 2);
    CHECK(count_error({28, 28}, 28) == 0);
    CHECK_THROWS(count_error({}, 28));
}

// whole-loop figures

TEST_CASE("measure: a loop settling at a 35 ps offset counts as locked") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    const auto figures = measure_loop(make_trace(recipe).traces(), settings_for(28));

    CHECK(figures.cycles == 20);
    CHECK_NEAR(figures.start_err_ps, 130, 1e-3);
    CHECK(figures.lock_err_ps < 50);
    CHECK(figures.lock_err_ps > 35);
    CHECK(figures.drift_ps < 5);
    CHECK_NEAR(figures.lock_point_ps, 35, 0.5);
    CHECK(figures.count_err == 0);
    CHECK(figures.wrong_sign == 0);
    CHECK_NEAR(*figures.power_mw, 1.4, 1e-9);
}

TEST_CASE("measure: sign is judged from the settled lock point, not from zero") {
    // approaching 35 ps from below, REF is early of the lock point while still late of CKI
    TraceRecipe recipe;
    recipe.offsets_ps = settling(-40, 35, 20);
    CHECK(measure_loop(make_trace(recipe).traces(), settings_for(28)).wrong_sign == 0);

    recipe.flipped_cycle = 3;
    CHECK(measure_loop(make_trace(recipe).traces(), settings_for(28)).wrong_sign == 1);

    recipe.offsets_ps = settling(130, 35, 20);
    recipe.flipped_cycle = 1;
    CHECK(measure_loop(make_trace(recipe).traces(), settings_for(28)).wrong_sign == 1);

    // within 10 ps of the lock point a reversed charge is not judged
    recipe.flipped_cycle = 15;
    CHECK(measure_loop(make_trace(recipe).traces(), settings_for(28)).wrong_sign == 0);
}

TEST_CASE("measure: a given lock point replaces the run's own for the sign") {
    // a short run still 60 ps out at its end, against a lock point of 35 ps from a longer run;
    // the last cycle has no whole charge window
    TraceRecipe recipe;
    recipe.offsets_ps = settling(135, 95, 12);
    auto settings = settings_for(28);
    CHECK(measure_loop(make_trace(recipe).traces(), settings).judged < 11);
    settings.lock_point = 35e-12;
    const auto figures = measure_loop(make_trace(recipe).traces(), settings);
    CHECK(figures.wrong_sign == 0);
    CHECK(figures.judged == 11);
    CHECK_NEAR(figures.lock_point_ps, 96, 0.5);

    // a charge pulling toward the run's own end point but away from the given one is caught
    recipe.lock_point_ps = 95.0;
    recipe.offsets_ps = std::vector<double>(12, 80.0);
    CHECK(measure_loop(make_trace(recipe).traces(), settings).wrong_sign == 11);
    settings.lock_point = 120e-12;
    CHECK(measure_loop(make_trace(recipe).traces(), settings).wrong_sign == 0);
}

TEST_CASE("measure: a run without output and supply gives no count and no power") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    const Trace trace = make_trace(recipe);
    LoopTraces traces{trace.time, trace.ref, trace.cki, trace.vint, trace.vctrl};
    const auto figures = measure_loop(traces, settings_for(28));
    CHECK(!figures.count_err);
    CHECK(!figures.power_mw);
    CHECK(figures.output_counts.empty());
    CHECK_NEAR(figures.start_err_ps, 130, 1e-3);
    CHECK_NEAR(figures.lock_point_ps, 35, 0.5);
}

TEST_CASE("measure: cycles before the detector enable are not judged for sign") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    recipe.flipped_cycle = 1;
    const Trace trace = make_trace(recipe);
    CHECK(measure_loop(trace.traces(), settings_for(28)).wrong_sign == 1);

    // enable rises between the charge windows of cycles 1 and 2
    const double rise = 2e-9 + 2 * tref - 2.0e-9;
    std::vector<double> enable;
    for (double t : trace.time) enable.push_back(t < rise ? 0.0 : 0.7);
    LoopTraces traces = trace.traces();
    traces.enable = &enable;
    CHECK(measure_loop(traces, settings_for(28)).wrong_sign == 0);

    // a reversed charge after the enable still counts
    recipe.flipped_cycle = 3;
    const Trace later = make_trace(recipe);
    LoopTraces later_traces = later.traces();
    later_traces.enable = &enable;
    CHECK(measure_loop(later_traces, settings_for(28)).wrong_sign == 1);

    // an enable that never rises cannot be judged
    const std::vector<double> stuck(trace.time.size(), 0.0);
    traces.enable = &stuck;
    CHECK_THROWS(measure_loop(traces, settings_for(28)));
}

TEST_CASE("measure: one missing output edge gives a count error of 1") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    recipe.missing_edge = 28 * 11 + 5;
    const auto figures = measure_loop(make_trace(recipe).traces(), settings_for(28));
    CHECK(figures.count_err == 1);
    CHECK(figures.output_counts.size() == 19);
    CHECK(figures.output_counts[10] == 27);
    CHECK(std::count(figures.output_counts.begin(), figures.output_counts.end(), 28) == 18);

    recipe.missing_edge = -1;
    CHECK(measure_loop(make_trace(recipe).traces(), settings_for(14)).count_err == 14);
}

TEST_CASE("measure: power is the time average over the last 8 cycles") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    Trace trace = make_trace(recipe);

    // a 1 ns step to -6 mA inside the window, on the non-uniform grid
    const double window_start = 2e-9 + 11 * tref;
    for (std::size_t i = 0; i < trace.time.size(); ++i)
        if (trace.time[i] > window_start + 1e-9 && trace.time[i] < window_start + 2e-9) trace.supply[i] = -6e-3;
    const double expected = 0.7 * (2e-3 + 4e-3 * 1e-9 / (8 * tref)) * 1e3;
    CHECK_NEAR(*measure_loop(trace.traces(), settings_for(28)).power_mw, expected, 0.002);

    for (double& current : trace.supply) current = -current;
    CHECK_THROWS(measure_loop(trace.traces(), settings_for(28)));
}

TEST_CASE("measure: a reference period other than tref fails") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    auto settings = settings_for(28);
    settings.tref = 2e-9;
    CHECK_THROWS(measure_loop(make_trace(recipe).traces(), settings));
}

// files and command line

TEST_CASE("measure: the command prints every figure and writes the offsets") {
    TraceRecipe recipe;
    recipe.offsets_ps = settling(130, 35, 20);
    const Trace trace = make_trace(recipe);
    const std::string wave = scratch_file("wave.txt");
    const std::string offsets = scratch_file("offsets.txt");
    write_wave(wave, trace);

    auto args = loop_args(wave);
    args.insert(args.end(), {"--tref", "4e-9", "--offsets", offsets});
    std::ostringstream out, err;
    CHECK(run_command(args, out, err) == 0);

    const auto figures = parse_figures(out.str());
    for (const char* name : {"start_err_ps", "lock_err_ps", "drift_ps", "lock_point_ps", "count_err", "wrong_sign",
                             "sign_judged", "power_mw", "cycles"})
        CHECK(figures.count(name) == 1);
    CHECK(figures.size() == 9);
    CHECK_NEAR(figures.at("start_err_ps"), 130, 0.01);
    CHECK_NEAR(figures.at("power_mw"), 1.4, 1e-4);
    CHECK(figures.at("cycles") == 20);

    std::ifstream written(offsets);
    std::string line;
    int rows = 0;
    std::getline(written, line);
    CHECK(line == "# cycle time_ns offset_ps");
    int cycle = -1;
    double time_ns = 0.0, offset_ps = 0.0;
    while (written >> cycle >> time_ns >> offset_ps) ++rows;
    CHECK(rows == 20);
    CHECK(cycle == 19);
    CHECK_NEAR(time_ns, 78.0, 1e-6);

    std::filesystem::remove(wave);
    std::filesystem::remove(offsets);
}

TEST_CASE("measure: a missing wave file fails with its name") {
    const std::string path = case_file("does_not_exist.txt");
    CHECK_THROWS(read_wave(path));
    std::ostringstream out, err;
    CHECK(run_command(loop_args(path), out, err) != 0);
    CHECK(err.str().find("does_not_exist.txt") != std::string::npos);
    CHECK(out.str().empty());
}

TEST_CASE("measure: a garbled line fails with its line number") {
    std::ostringstream out, err;
    CHECK(run_command(loop_args(case_file("garbled.txt")), out, err) != 0);
    CHECK(err.str().find("garbled.txt:4:") != std::string::npos);
    CHECK(out.str().empty());

    CHECK_THROWS(read_wave(case_file("short_row.txt")));
    CHECK_THROWS(read_wave(case_file("no_names.txt")));
    std::istringstream backwards(" time v(a)\n 0 0\n 2e-9 0\n 1e-9 0\n");
    CHECK_THROWS(parse_wave(backwards, "backwards"));
    std::istringstream not_a_number(" time v(a)\n 0 0\n 1e-9 nan\n");
    CHECK_THROWS(parse_wave(not_a_number, "not_a_number"));
}

TEST_CASE("measure: a missing vector fails with its name") {
    const Wave wave = read_wave(case_file("two_cycles.txt"));
    CHECK(wave.has("V(REF)"));
    CHECK_THROWS(wave.vector("v(nope)"));

    auto args = loop_args(case_file("two_cycles.txt"));
    std::replace(args.begin(), args.end(), std::string("v(vint)"), std::string("v(nope)"));
    std::ostringstream out, err;
    CHECK(run_command(args, out, err) != 0);
    CHECK(err.str().find("v(nope)") != std::string::npos);
    CHECK(out.str().empty());

    std::istringstream branch(" time vdd#branch\n 0 -1e-3\n 1e-9 -1e-3\n");
    CHECK(parse_wave(branch, "branch").has("i(vdd)"));
}

TEST_CASE("measure: too few reference cycles fail") {
    std::ostringstream out, err;
    CHECK(run_command(loop_args(case_file("two_cycles.txt")), out, err) != 0);
    CHECK(err.str().find("at least 9") != std::string::npos);
    CHECK(out.str().empty());
}

TEST_CASE("measure: bad command lines fail") {
    std::ostringstream out, err;
    CHECK(run_command({}, out, err) != 0);
    CHECK(run_command({"lop"}, out, err) != 0);
    auto args = loop_args(case_file("two_cycles.txt"));
    args.erase(args.begin() + 3, args.begin() + 5);
    CHECK(run_command(args, out, err) != 0);
    CHECK(err.str().find("missing --ref") != std::string::npos);
    args = loop_args(case_file("two_cycles.txt"));
    args.back() = "3.5p";
    CHECK(run_command(args, out, err) != 0);
    CHECK(out.str().empty());
}
