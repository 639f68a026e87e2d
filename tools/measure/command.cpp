#include "measure/command.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <map>

#include "measure/char.hpp"
#include "measure/compare.hpp"
#include "measure/fd.hpp"
#include "measure/flow.hpp"
#include "measure/isf.hpp"
#include "measure/loop.hpp"
#include "measure/mismatch.hpp"
#include "measure/pdcp.hpp"
#include "measure/pdcp_noise.hpp"
#include "measure/ring.hpp"
#include "measure/seeds.hpp"
#include "measure/spur.hpp"
#include "measure/standby.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

const char* usage =
    "usage: pll_measure loop --wave FILE --ref VEC --cki VEC --vint VEC --vctrl VEC --vdd VOLTS --n N\n"
    "                        --c FARADS --c1 FARADS [--out VEC] [--supply VEC] [--enable VEC]\n"
    "                        [--tref SECONDS] [--lock-point-ps PS] [--offsets FILE]\n"
    "       pll_measure ring --curves FILE --vmid VOLTS --qfd COULOMBS --c FARADS --c1 FARADS\n"
    "       pll_measure fd --wave FILE --current VEC --from SECONDS --to SECONDS --sign 1|-1\n"
    "                      [--threshold AMPS]\n"
    "       pll_measure char ring|divider|pump|sampler|settle|sample|level|enable --wave FILE ...\n"
    "       pll_measure compare --transistor FILE --model FILE --enable-cycle K\n"
    "       pll_measure mismatch --netlist FILE --cells 'CELL ...' --seed S --vtsigma VOLTS --out FILE\n"
    "                            [--draws FILE]\n"
    "       pll_measure spur|restart --wave FILE ...\n"
    "       pll_measure exit --wave FILE --vdd VOLTS --ref VEC --release VEC --en VEC --cki VEC --ckq VEC\n"
    "                        --up VEC --dn VEC --current VEC\n"
    "       pll_measure pdcp --runs FILE --vdd VOLTS [--table FILE]\n"
    "       pll_measure pdcp-noise current --inside FILE --outside FILE --window FILE --up VEC --dn VEC\n"
    "                              --vdd VOLTS --fref HZ --r OHMS --c FARADS --temp C --out FILE\n"
    "       pll_measure pdcp-noise edges --name SOURCE --edges 'NOISE:WAVE:VEC ...' --vdd VOLTS --fref HZ\n"
    "                              --after SECONDS --append FILE\n"
    "       pll_measure worst --nominal FILE --seed-rows 'SEED=FILE ...'\n"
    "       pll_measure isf-plan --reference FILE --clock VEC --vdd VOLTS --phases K --spacing CYCLES\n"
    "                            --start SECONDS --slots FILE [--hold 'VEC ...']\n"
    "       pll_measure isf --reference FILE --kicked FILE --clock VEC --vdd VOLTS --plan FILE --deck NAME\n"
    "                       --charges 'LABEL=COULOMBS ...' --out FILE [--window EDGES]\n"
    "       pll_measure isf-linearity --isf 'FILE ...' --label LABEL --half LABEL\n"
    "       pll_measure ring-noise --isf 'FILE ...' --devices FILE --noise DIR --frequency HZ --out FILE\n"
    "       pll_measure flow --route-log FILE --route-drc FILE --finish FILE --sdc FILE --slow FILE --fast FILE\n";

struct Usage : Error {
    using Error::Error;
};

double number(const std::map<std::string, std::string>& options, const std::string& key) {
    const std::string& text = options.at(key);
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Usage("--" + key + " takes a number, not '" + text + "'");
    return value;
}

int integer(const std::map<std::string, std::string>& options, const std::string& key) {
    const std::string& text = options.at(key);
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || value <= 0 || value > 1000000)
        throw Usage("--" + key + " takes a positive integer, not '" + text + "'");
    return static_cast<int>(value);
}

void print(std::ostream& out, const char* name, double value, int decimals) {
    char line[96];
    std::snprintf(line, sizeof line, "%s = %.*f\n", name, decimals, value);
    out << line;
}

int run_loop(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const std::vector<std::string> required = {"wave", "ref", "cki", "vint", "vctrl", "vdd", "n", "c", "c1"};
    const std::vector<std::string> optional = {"out", "supply", "enable", "tref", "lock-point-ps", "offsets"};

    // options
    std::map<std::string, std::string> options;
    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& flag = args[i];
        if (flag.size() < 3 || flag.compare(0, 2, "--") != 0) throw Usage("unexpected argument '" + flag + "'");
        const std::string key = flag.substr(2);
        bool known = false;
        for (const auto& name : required) known = known || name == key;
        for (const auto& name : optional) known = known || name == key;
        if (!known) throw Usage("unknown option " + flag);
        if (i + 1 >= args.size()) throw Usage(flag + " needs a value");
        if (!options.emplace(key, args[i + 1]).second) throw Usage(flag + " given twice");
    }
    for (const auto& key : required)
        if (!options.count(key)) throw Usage("missing --" + key);

    LoopSettings settings;
    settings.vdd = number(options, "vdd");
    settings.n = integer(options, "n");
    settings.c = number(options, "c");
    settings.c1 = number(options, "c1");
    if (options.count("tref")) settings.tref = number(options, "tref");
    if (options.count("lock-point-ps")) settings.lock_point = number(options, "lock-point-ps") * 1e-12;

    // traces
    const Wave wave = read_wave(options.at("wave"));
    LoopTraces traces{wave.time(), wave.vector(options.at("ref")), wave.vector(options.at("cki")),
                      wave.vector(options.at("vint")), wave.vector(options.at("vctrl"))};
    if (options.count("out")) traces.out = &wave.vector(options.at("out"));
    if (options.count("supply")) traces.supply = &wave.vector(options.at("supply"));
    if (options.count("enable")) traces.enable = &wave.vector(options.at("enable"));

    const LoopFigures figures = measure_loop(traces, settings);
    for (const auto& note : figures.notes) err << "pll_measure: " << note << "\n";
    if (options.count("offsets")) write_offsets(options.at("offsets"), figures.offsets);

    print(out, "start_err_ps", figures.start_err_ps, 3);
    print(out, "lock_err_ps", figures.lock_err_ps, 3);
    print(out, "drift_ps", figures.drift_ps, 3);
    print(out, "lock_point_ps", figures.lock_point_ps, 3);
    if (figures.count_err) print(out, "count_err", *figures.count_err, 0);
    print(out, "wrong_sign", figures.wrong_sign, 0);
    print(out, "sign_judged", figures.judged, 0);
    if (figures.power_mw) print(out, "power_mw", *figures.power_mw, 4);
    print(out, "cycles", figures.cycles, 0);
    return 0;
}

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    try {
        if (args.empty()) throw Usage("no command given");
        if (args.front() == "char") return run_char(args, out, err);
        if (args.front() == "compare") return run_compare(args, out, err);
        if (args.front() == "ring") return run_ring(args, out, err);
        if (args.front() == "fd") return run_fd(args, out, err);
        if (args.front() == "mismatch") return run_mismatch(args, out, err);
        if (args.front() == "pdcp") return run_pdcp(args, out, err);
        if (args.front() == "pdcp-noise") return run_pdcp_noise(args, out, err);
        if (args.front() == "worst") return run_worst(args, out, err);
        if (args.front() == "isf" || args.front() == "isf-plan" || args.front() == "isf-linearity" ||
            args.front() == "ring-noise")
            return run_isf(args, out, err);
        if (args.front() == "spur" || args.front() == "restart") return run_detector(args, out, err);
        if (args.front() == "flow") return run_flow(args, out, err);
        if (args.front() == "exit") return run_exit(args, out, err);
        if (args.front() != "loop") throw Usage("unknown command '" + args.front() + "'");
        return run_loop(args, out, err);
    } catch (const Usage& error) {
        err << "pll_measure: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "pll_measure: error: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace measure
