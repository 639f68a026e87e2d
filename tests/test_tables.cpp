#include <cmath>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

#include "check.hpp"
#include "tables/curves.hpp"
#include "tables/limits.hpp"
#include "tables/ngspice.hpp"

namespace {

std::string case_file(const std::string& name) {
    std::string here = __FILE__;
    return here.substr(0, here.rfind('/')) + "/cases/tables/" + name;
}

// Weak-inversion drain current, n = 1.3 at 25 C
constexpr double thermal_voltage = 0.025693;
constexpr double slope_factor = 1.3;

double weak_current(double vgs) { return 2e-9 * std::exp(vgs / (slope_factor * thermal_voltage)); }

// Message of the limits error that the text raises for corner tt, empty when it reads cleanly
std::string limits_error(const std::string& text) {
    std::istringstream input(text);
    try {
        tables::parse_corner(input, "inline", "tt");
    } catch (const tables::LimitsError& error) {
        return error.what();
    }
    return "";
}

bool contains(const std::string& text, const std::string& part) { return text.find(part) != std::string::npos; }

// A whole tt entry with one line swapped
std::string tt_entry(const std::string& from, const std::string& to) {
    std::string text =
        "[[corner]]\n"
        "name = \"tt\"\n"
        "process = \"tt\"\n"
        "vdd = 0.70\n"
        "temp = 25\n"
        "params = {rfactor = 1.0, cfactor = 1.0, cwire = 0.15e-15, vtsigma = 0.015}\n";
    size_t at = text.find(from);
    if (at == std::string::npos) throw std::logic_error("no line '" + from + "' in the tt entry");
    return text.replace(at, from.size(), to);
}

}  // namespace

// Corner parser

TEST_CASE("tables: corner tt from the case file") {
    tables::Corner corner = tables::load_corner(case_file("corners.toml"), "tt");
    CHECK(corner.name == "tt");
    CHECK(corner.process == "tt");
    CHECK_NEAR(corner.vdd, 0.70, 1e-12);
    CHECK_NEAR(corner.temp, 25, 1e-12);
    CHECK_NEAR(corner.rfactor, 1.0, 1e-12);
    CHECK_NEAR(corner.cfactor, 1.0, 1e-12);
    CHECK_NEAR(corner.cwire, 0.15e-15, 1e-24);
    CHECK_NEAR(corner.vtsigma, 0.015, 1e-12);
}

TEST_CASE("tables: corner ss from the case file") {
    tables::Corner corner = tables::load_corner(case_file("corners.toml"), "ss");
    CHECK(corner.process == "ss");
    CHECK_NEAR(corner.vdd, 0.665, 1e-12);
    CHECK_NEAR(corner.temp, 105, 1e-12);
    CHECK_NEAR(corner.rfactor, 1.2, 1e-12);
    CHECK_NEAR(corner.cfactor, 1.2, 1e-12);
}

TEST_CASE("tables: unknown corner fails") {
    CHECK_THROWS(tables::load_corner(case_file("corners.toml"), "ff"));
}

TEST_CASE("tables: garbled line fails") {
    CHECK_THROWS(tables::load_corner(case_file("garbled.toml"), "tt"));
    std::string message = limits_error("[[corner]]\nname = \"tt\"\nvdd = 0.70 V\n");
    CHECK(contains(message, "inline:3: "));
    CHECK(contains(message, "in: vdd = 0.70 V"));
}

TEST_CASE("tables: missing key fails") {
    CHECK_THROWS(tables::load_corner(case_file("missing_key.toml"), "tt"));
    CHECK(contains(limits_error(tt_entry("temp = 25\n", "")), "missing key 'temp'"));
}

TEST_CASE("tables: value of the wrong type fails") {
    CHECK_THROWS(tables::load_corner(case_file("wrong_type.toml"), "tt"));
    CHECK(limits_error(tt_entry("temp = 25", "temp = 25.0")).empty());
    CHECK(contains(limits_error(tt_entry("vdd = 0.70", "vdd = \"0.70\"")), "key 'vdd' must be a number"));
    CHECK(contains(limits_error(tt_entry("temp = 25", "temp = true")), "key 'temp' must be a number"));
    CHECK(contains(limits_error(tt_entry("temp = 25", "temp = 12:00:00")), "key 'temp' must be a number"));
    CHECK(contains(limits_error(tt_entry("name = \"tt\"", "name = 1")), "key 'name' must be a string"));
    CHECK(contains(limits_error(tt_entry("process = \"tt\"", "process = [\"tt\"]")), "key 'process' must be a string"));
    CHECK(contains(limits_error(tt_entry("rfactor = 1.0", "rfactor = \"1.0\"")), "key 'rfactor' must be a number"));
    CHECK(contains(limits_error(tt_entry("params = {rfactor = 1.0, cfactor = 1.0, cwire = 0.15e-15, vtsigma = 0.015}",
                                         "params = 1.0")),
                   "key 'params' must be a table"));
    CHECK(contains(limits_error("corner = [1, 2]\n"), "[[corner]] entries"));
}

TEST_CASE("tables: non-finite numbers fail") {
    CHECK(contains(limits_error(tt_entry("temp = 25", "temp = nan")), "key 'temp' must be finite"));
    CHECK(contains(limits_error(tt_entry("cwire = 0.15e-15", "cwire = inf")), "key 'cwire' must be finite"));
    CHECK(contains(limits_error(tt_entry("vdd = 0.70", "vdd = -inf")), "key 'vdd' must be finite"));
}

TEST_CASE("tables: missing limits file fails") {
    CHECK_THROWS(tables::load_corner(case_file("no_such_file.toml"), "tt"));
}

TEST_CASE("tables: bad inline values fail") {
    const char* broken[] = {
        "[[corner]]\nname = \"tt\"\nname = \"ss\"\n",
        "[[corner]]\nname = \"tt\n",
        "[corner]\nname = \"tt\"\n",
        "[[corner]]\nparams = {rfactor = 1.0, cfactor}\n",
        "[[corner]]\nvdd = 0.7.1\n",
    };
    for (const char* text : broken) CHECK(!limits_error(text).empty());
}

TEST_CASE("tables: model card by process") {
    CHECK(tables::model_card("/pdk", "ss") == "/pdk/asap7/models/ngspice/7nm_SS.pm");
    CHECK_THROWS(tables::model_card("/pdk", "sf"));
}

// Table arithmetic

TEST_CASE("tables: gm/ID of an exponential current on an uneven grid") {
    std::vector<double> vgs = {0.0, 0.004, 0.013, 0.020, 0.034, 0.041, 0.060};
    std::vector<double> current;
    for (double v : vgs) current.push_back(-weak_current(v));

    std::vector<double> gm_id = tables::log_derivative(vgs, current);
    double expected = 1 / (slope_factor * thermal_voltage);
    for (double value : gm_id) CHECK_NEAR(value / expected, 1.0, 0.01);
}

TEST_CASE("tables: derivative is exact for a parabola on an uneven grid") {
    std::vector<double> x = {0.0, 0.1, 0.35, 0.4, 0.9};
    std::vector<double> y;
    for (double v : x) y.push_back(3 * v * v - 2 * v + 1);
    std::vector<double> slope = tables::derivative(x, y);
    for (size_t i = 0; i < x.size(); ++i) CHECK_NEAR(slope[i], 6 * x[i] - 2, 1e-9);
}

TEST_CASE("tables: device rows per fin") {
    double fins = 4;
    double delta = 0.02;
    double conductance = 3e-6;  // whole device
    tables::SweepData sweep;
    sweep.delta = delta;
    for (int k = -2; k <= 30; ++k) {
        double v = 0.005 * k;
        sweep.bias.push_back(v);
        sweep.current.push_back(weak_current(v));
        sweep.lower.push_back(weak_current(v) - conductance * delta);
        sweep.upper.push_back(weak_current(v) + conductance * delta);
    }
    std::vector<double> grid = tables::bias_grid(0.14, 0.025);
    std::vector<double> cgg(grid.size(), 240e-18);

    auto rows = tables::device_rows(sweep, cgg, fins, grid);
    CHECK(rows.size() == grid.size());
    double expected = 1 / (slope_factor * thermal_voltage);
    for (const auto& row : rows) {
        CHECK_NEAR(row.id / (weak_current(row.vgs) / fins), 1.0, 1e-6);
        CHECK_NEAR(row.gm_id / expected, 1.0, 0.01);
        CHECK_NEAR(row.gm / (row.id * expected), 1.0, 0.01);
        CHECK_NEAR(row.gds, conductance / fins, 1e-12);
        CHECK_NEAR(row.cgg, 60e-18, 1e-24);
    }
}

TEST_CASE("tables: gate capacitance from the AC current") {
    double frequency = 1e9;
    double capacitance = 180e-18;
    double imaginary = -2 * 3.14159265358979 * frequency * capacitance;
    CHECK_NEAR(tables::gate_capacitance(imaginary, frequency) / capacitance, 1.0, 1e-9);
}

TEST_CASE("tables: bias grid ends at vdd") {
    std::vector<double> grid = tables::bias_grid(0.665, 0.025);
    CHECK(grid.size() == 28);
    CHECK_NEAR(grid[26], 0.650, 1e-12);
    CHECK_NEAR(grid.back(), 0.665, 1e-12);
    CHECK(tables::bias_grid(0.70, 0.025).size() == 29);
}

TEST_CASE("tables: inverter delay from ramps") {
    // Input crosses 50 % at 10 ps and 1010 ps, the output 12 ps later falling and 15 ps later rising
    double vdd = 0.7;
    std::vector<double> t = {0, 5e-12, 15e-12, 17e-12, 27e-12, 100e-12, 1005e-12, 1015e-12, 1025e-12, 1035e-12, 2000e-12};
    std::vector<double> input = {0, 0, vdd, vdd, vdd, vdd, vdd, 0, 0, 0, 0};
    std::vector<double> output = {vdd, vdd, vdd, vdd, 0, 0, 0, 0, vdd / 2, vdd, vdd};
    tables::InverterDelay delay = tables::inverter_delay(t, input, output, vdd, 1000e-12);
    CHECK_NEAR(delay.fall * 1e12, 12, 1e-6);
    CHECK_NEAR(delay.rise * 1e12, 15, 1e-6);
    CHECK_NEAR(delay.average() * 1e12, 13.5, 1e-6);
}

TEST_CASE("tables: inverter that never settles fails") {
    double vdd = 0.7;
    std::vector<double> t = {0, 10e-12, 20e-12, 1000e-12, 1010e-12, 2000e-12};
    std::vector<double> input = {0, vdd, vdd, vdd, 0, 0};
    std::vector<double> output = {vdd, vdd, 0.3, 0.3, 0.3, 0.3};
    CHECK_THROWS(tables::inverter_delay(t, input, output, vdd, 1000e-12));
}

// ngspice output

TEST_CASE("tables: failed runs show in the log") {
    CHECK_THROWS(tables::check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-10", "log"));
    CHECK_THROWS(tables::check_log("tran simulation(s) aborted", "log"));
    CHECK_THROWS(tables::check_log("Error: The operating point could not be simulated successfully.", "log"));
    tables::check_log("Note: Dynamic gmin stepping completed\nNo. of Data Rows : 161\n", "log");
}

TEST_CASE("tables: wrdata columns by name") {
    auto columns = tables::read_wrdata(case_file("sweep.dat"));
    CHECK(columns.size() == 3);
    CHECK(columns.at("i(vl_n1)").size() == 3);
    CHECK_NEAR(columns.at("v-sweep")[2], 0.01, 1e-15);
    CHECK_NEAR(columns.at("i(vd_n1)")[1], -1.2e-9, 1e-20);
    CHECK_THROWS(tables::read_wrdata(case_file("ragged.dat")));
    CHECK_THROWS(tables::read_wrdata(case_file("no_such_file.dat")));
}
