#include <filesystem>
#include <map>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/standby.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const double vdd = 0.7;

std::string exit_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "measure" / name).string();
}

ExitTraces traces_of(const Wave& wave) {
    ExitTraces traces;
    traces.time = &wave.time();
    traces.ref = &wave.vector("v(ref)");
    traces.release = &wave.vector("v(div_rstn)");
    traces.enable = &wave.vector("v(en)");
    traces.cki = &wave.vector("v(cki)");
    traces.ckq = &wave.vector("v(ckq)");
    traces.up = &wave.vector("v(xqpdcp.up)");
    traces.dn = &wave.vector("v(xqpdcp.dn)");
    traces.current = &wave.vector("i(vvctrl)");
    return traces;
}

std::vector<double>& column(Wave& wave, const std::string& name) {
    for (std::size_t k = 0; k < wave.names.size(); ++k)
        if (wave.names[k] == name) return wave.columns[k];
    throw Error("no column " + name);
}

std::map<std::string, double> figures_of(const std::string& text) {
    std::map<std::string, double> values;
    std::istringstream lines(text);
    std::string name, equals;
    double value;
    while (lines >> name >> equals >> value) values[name] = value;
    return values;
}

std::vector<std::string> command(const std::string& file) {
    return {"exit", "--wave", exit_case(file), "--vdd", "0.7", "--ref", "v(ref)", "--release", "v(div_rstn)",
            "--en", "v(en)", "--cki", "v(cki)", "--ckq", "v(ckq)", "--up", "v(xqpdcp.up)", "--dn", "v(xqpdcp.dn)",
            "--current", "i(vvctrl)"};
}

}  // namespace

TEST_CASE("exit: first CK_i edge 20 ps early, a window with both halves and its DN charge") {
    std::ostringstream out, err;
    CHECK(run_command(command("exit_near.txt"), out, err) == 0);
    const auto values = figures_of(out.str());
    CHECK_NEAR(values.at("edge_s") * 1e12, -20.0, 0.01);
    CHECK_NEAR(values.at("up_s") * 1e9, 1.02, 1e-4);
    CHECK(values.at("both_halves") == 1);
    CHECK_NEAR(values.at("charge_c") * 1e15, -1.4, 1e-3);
    CHECK_NEAR(values.at("lead_s") * 1e12, 20.0, 0.01);
}

TEST_CASE("exit: CK_i 0.3 ns after the release edge reads a period early and a long first UP pulse") {
    const Wave wave = read_wave(exit_case("exit_early.txt"));
    const ExitFigures figures = exit_figures(traces_of(wave), vdd);
    CHECK_NEAR(figures.edge_s * 1e9, -3.67, 1e-5);
    CHECK_NEAR(figures.up_s * 1e9, 1.37, 1e-5);
    CHECK(figures.both_halves);
    CHECK_NEAR(figures.lead_s * 1e9, -0.33, 1e-5);
    CHECK_NEAR(figures.charge_c * 1e15, 23.1, 1e-3);
    CHECK_NEAR(figures.release_s * 1e12, 30.0, 0.01);
    CHECK_NEAR(figures.tref_s * 1e9, 4.0, 1e-9);
}

TEST_CASE("exit: CK_i high in reset, a late release or a run cut short after the window fails") {
    const Wave near = read_wave(exit_case("exit_near.txt"));

    Wave high = near;
    auto& cki = column(high, "v(cki)");
    for (std::size_t i = 0; i < high.time().size(); ++i)
        if (high.time()[i] < 0.2e-9) cki[i] = vdd;
    CHECK_THROWS(exit_figures(traces_of(high), vdd));

    Wave late = near;
    auto& release = column(late, "v(div_rstn)");
    for (std::size_t i = 0; i < late.time().size(); ++i) release[i] = late.time()[i] < 1.5e-9 ? 0.0 : vdd;
    CHECK_THROWS(exit_figures(traces_of(late), vdd));

    CHECK_THROWS(exit_figures(traces_of(near), vdd, 0.5e-9));

    Wave never = near;
    auto& enable = column(never, "v(en)");
    for (double& value : enable) value = 0.0;
    CHECK_THROWS(exit_figures(traces_of(never), vdd));
}

TEST_CASE("exit: a missing vector or a garbled wave fails") {
    std::ostringstream out, err;
    auto args = command("exit_near.txt");
    args.back() = "i(vnone)";
    CHECK(run_command(args, out, err) != 0);
    CHECK(run_command(command("garbled.txt"), out, err) != 0);
}
