#include "model/command.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <ctime>
#include <fstream>
#include <map>
#include <memory>
#include <sstream>

#include "measure/isf.hpp"
#include "measure/loop.hpp"
#include "measure/wave.hpp"
#include "model/figures.hpp"
#include "model/loop_gain.hpp"
#include "model/noise.hpp"

namespace model {

namespace {

const char* usage =
    "usage: pll_model --params FILE [--log FILE] rows [--cycles COUNT]\n"
    "       pll_model --params FILE [--log FILE] jitter --nsel S --band B --trim T --noise FILE[,FILE]\n"
    "                 [--table FILE]\n"
    "       pll_model --params FILE [--log FILE] step --nsel S --band B [--trim T] --vctrl VOLTS\n"
    "                 --vint VOLTS --first-offset-ps PS --cycles COUNT --offsets FILE\n";

struct Usage : Error {
    using Error::Error;
};

using Options = std::map<std::string, std::string>;

Options parse_options(const std::vector<std::string>& args, std::size_t from, const std::vector<std::string>& known) {
    Options options;
    for (std::size_t i = from; i < args.size(); i += 2) {
        const std::string& flag = args[i];
        if (flag.size() < 3 || flag.compare(0, 2, "--") != 0) throw Usage("unexpected argument '" + flag + "'");
        const std::string key = flag.substr(2);
        bool listed = false;
        for (const auto& name : known) listed = listed || name == key;
        if (!listed) throw Usage("unknown option " + flag);
        if (i + 1 >= args.size()) throw Usage(flag + " needs a value");
        if (!options.emplace(key, args[i + 1]).second) throw Usage(flag + " given twice");
    }
    return options;
}

const std::string& option(const Options& options, const std::string& key) {
    const auto entry = options.find(key);
    if (entry == options.end()) throw Usage("missing --" + key);
    return entry->second;
}

double number(const Options& options, const std::string& key) {
    const std::string& text = option(options, key);
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(text.c_str(), &end);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Usage("--" + key + " takes a number, not '" + text + "'");
    return value;
}

int integer(const Options& options, const std::string& key, int low, int high) {
    const std::string& text = option(options, key);
    char* end = nullptr;
    errno = 0;
    const long value = std::strtol(text.c_str(), &end, 10);
    if (end == text.c_str() || *end != '\0' || errno == ERANGE || value < low || value > high)
        throw Usage("--" + key + " takes an integer from " + std::to_string(low) + " to " + std::to_string(high) +
                    ", not '" + text + "'");
    return static_cast<int>(value);
}

void print(std::ostream& out, const std::string& name, double value, int decimals) {
    char line[128];
    std::snprintf(line, sizeof line, "%s = %.*f\n", name.c_str(), decimals, value);
    out << line;
}

double cpu_seconds() { return static_cast<double>(std::clock()) / CLOCKS_PER_SEC; }

void print_derived(std::ostream& log, const Params& params) {
    const PumpModel pump = pump_model(params);
    char text[200];
    std::snprintf(text, sizeof text,
                  "# derived: window current scale %.4f, UP edge skew %.2f ps, Icp at code 16 %.2f uA\n", pump.scale,
                  pump.skew * 1e12, pump.icp(16) * 1e6);
    log << text;
}

// the small-signal loop at the band and trim code that the logic ends on
LoopSpec trimmed_loop(const Params& params, const Ring& ring, const PumpModel& pump, int nsel, int band, int trim) {
    const int n = 16 + 4 * nsel;
    LoopSpec spec;
    spec.icp = pump.icp(trim);
    spec.kvco = ring.gain(band, ring.vctrl_for(band, n * params.fref_hz));
    spec.n = n;
    spec.r = params.r_ohm;
    spec.c = params.c_f;
    spec.c1 = params.c1_f;
    spec.tref = params.tref();
    // the divided edge trails the ring by the divider's delay and the charge trails that edge
    spec.delay = params.pump_delay_s + params.div_delay_s[nsel];
    return spec;
}

struct Relock {
    double time_us = 0.0;
    bool locked = false;
};

// Relock at one N: lock from a cold start, 100 us of standby with the hold leakage, then the
// exit; the time runs from the REF edge that takes the exit request.
Relock relock_rows(const Params& params, const Ring& ring, int nsel, std::ostream& out, std::ostream& log) {
    constexpr long request = 5000;
    constexpr long standby = 25000;
    constexpr long after = 4000;
    const int n = 16 + 4 * nsel;
    const std::string prefix = "relock_n" + std::to_string(n) + "_";
    const long exit = request + standby;
    log << "# relock, N = " << n << ": standby requested at cycle " << request << ", exit at cycle " << exit << "\n";

    Setup setup;
    setup.nsel = nsel;
    setup.cycles = static_cast<int>(exit + after);
    setup.bus.push_back({request, true, 0, 0x4000 | nsel});
    setup.bus.push_back({exit, true, 0, nsel});
    const Run run = simulate(params, setup, log);

    const Cycle& before = run.cycles.at(request - 1);
    const Cycle& held = run.cycles.at(exit);
    const double exit_s = run.ref_edges.at(exit);
    long flag = -1;
    bool searched = false;
    for (std::size_t k = exit; k < run.cycles.size(); ++k) {
        if (flag < 0 && run.cycles[k].locked) flag = static_cast<long>(k);
        searched = searched || run.cycles[k].state == 2 || run.cycles[k].state == 3;
    }
    const LockTime lock = lock_time(run, n, params.fref_hz, exit_s, LockCriteria{});
    const double exit_ppm = (ring.frequency(held.band, held.vctrl) / (n * params.fref_hz) - 1.0) * 1e6;

    // Without lock before the request or without one exit the case did not run as set, and the
    // figure is the whole span after the exit, a bound that fails the row.
    const bool ran = before.locked && run.exits == 1;
    const Relock relock{(ran ? lock.time_s : run.end_time - exit_s) * 1e6, ran && lock.locked};
    print(out, prefix + "us", relock.time_us, 4);
    print(out, prefix + "locked", relock.locked, 0);
    print(out, prefix + "locked_before", before.locked, 0);
    print(out, prefix + "exit_ppm", exit_ppm, 1);
    print(out, prefix + "vint_drift_mv", (held.vint - before.vint) * 1e3, 3);
    print(out, prefix + "vctrl_drift_mv", (held.vctrl - before.vctrl) * 1e3, 3);
    print(out, prefix + "flag_us", flag >= 0 ? (run.ref_edges[flag] - exit_s) * 1e6 : -1.0, 4);
    print(out, prefix + "searched", searched, 0);
    print(out, prefix + "exit_edge_ps", params.exit_edge_s[nsel] * 1e12, 2);
    print(out, prefix + "exit_charge_fc", run.exit_charge_c * 1e15, 3);
    if (!lock.locked) log << "# no relock at N = " << n << " within the run; relock exceeds " << lock.time_s * 1e6
                          << " us\n";
    return relock;
}

// rows: cold lock at every N, then the sampled loop's figures at the band and trim it ends on
int run_rows(const Params& params, const Options& options, std::ostream& out, std::ostream& log) {
    const int cycles = options.count("cycles") ? integer(options, "cycles", 1024, 1000000) : 10000;
    const Ring ring(params);
    const PumpModel pump = pump_model(params);
    const double fref = params.fref_hz;
    const double start = cpu_seconds();

    std::vector<double> bandwidths, margins, locks;
    std::vector<int> ns;
    std::vector<bool> unlocked;
    for (int nsel = 0; nsel < 4; ++nsel) {
        const int n = 16 + 4 * nsel;
        const std::string suffix = "_n" + std::to_string(n);
        log << "# cold lock, N = " << n << ", " << cycles << " reference cycles\n";

        Setup setup;
        setup.nsel = nsel;
        setup.cycles = cycles;
        const Run run = simulate(params, setup, log);
        const Cycle& last = run.cycles.back();
        if (last.msel != nsel) throw Error("pll_ctrl ends the N = " + std::to_string(n) + " run on msel " +
                                           std::to_string(last.msel));

        print(out, "band" + suffix, last.band, 0);
        print(out, "trim" + suffix, last.icp, 0);
        print(out, "locked_seen" + suffix, run.locked_seen, 0);
        print(out, "cal_fail_seen" + suffix, run.cal_fail_seen, 0);
        print(out, "fd_pulses" + suffix, run.fd_pulses, 0);
        print(out, "outside_curves_ns" + suffix, run.outside_curves_s * 1e9, 3);

        // A run that does not lock is a figure, not an error: its lower bound fails the row.
        const LockTime lock = lock_time(run, n, fref, setup.rst_release, LockCriteria{});
        print(out, "coldlock_us" + suffix, lock.time_s * 1e6, 4);
        print(out, "coldlock_locked" + suffix, lock.locked, 0);
        if (lock.locked) print(out, "settled_offset_ps" + suffix, lock.settled_offset_s * 1e12, 3);
        else log << "# no lock at N = " << n << " within the run; cold lock exceeds " << lock.time_s * 1e6 << " us\n";

        const LoopSpec spec = trimmed_loop(params, ring, pump, nsel, last.band, last.icp);
        const LoopFigures figures = loop_figures(spec);

        print(out, "icp_ua" + suffix, spec.icp * 1e6, 3);
        print(out, "kvco_ghz_per_v" + suffix, spec.kvco * 1e-9, 4);
        print(out, "vctrl_lock_v" + suffix, ring.vctrl_for(last.band, n * fref), 4);
        print(out, "crossover_mhz" + suffix, figures.crossover_hz * 1e-6, 4);
        print(out, "bw_mhz" + suffix, figures.bandwidth_hz * 1e-6, 4);
        print(out, "pm_deg" + suffix, figures.phase_margin_deg, 3);
        print(out, "peaking_db" + suffix, figures.peaking_db, 3);

        ns.push_back(n);
        bandwidths.push_back(figures.bandwidth_hz * 1e-6);
        margins.push_back(figures.phase_margin_deg);
        locks.push_back(lock.time_s * 1e6);
        unlocked.push_back(!lock.locked);
    }

    // relock at both ends of the ratio range, when the set holds the standby exit there
    const std::vector<int> relock_nsel = {0, 3};
    const bool exits = params.exit_known[0] && params.exit_known[3];
    std::vector<double> relock_times;
    std::vector<bool> relock_unlocked;
    if (exits) {
        for (int nsel : relock_nsel) {
            const Relock relock = relock_rows(params, ring, nsel, out, log);
            relock_times.push_back(relock.time_us);
            relock_unlocked.push_back(!relock.locked);
        }
    } else {
        log << "# the parameter set holds no standby exit at N = 16 and 28, so there is no relock\n";
    }

    const Worst bw_low = lowest(bandwidths);
    const Worst bw_high = highest(bandwidths);
    const Worst pm_low = lowest(margins);
    const Worst lock_high = longest_lock(locks, unlocked);
    print(out, "bw_min_mhz", bw_low.value, 4);
    print(out, "bw_min_n", ns[bw_low.index], 0);
    print(out, "bw_max_mhz", bw_high.value, 4);
    print(out, "bw_max_n", ns[bw_high.index], 0);
    print(out, "pm_min_deg", pm_low.value, 3);
    print(out, "pm_min_n", ns[pm_low.index], 0);
    print(out, "coldlock_us", lock_high.value, 4);
    print(out, "coldlock_n", ns[lock_high.index], 0);
    print(out, "coldlock_unlocked", static_cast<double>(std::count(unlocked.begin(), unlocked.end(), true)), 0);
    if (exits) {
        const Worst relock = longest_lock(relock_times, relock_unlocked);
        print(out, "relock_us", relock.value, 4);
        print(out, "relock_locked", !relock_unlocked[relock.index], 0);
        print(out, "relock_n", 16 + 4 * relock_nsel[relock.index], 0);
    }
    print(out, "model_cpu_s", cpu_seconds() - start, 3);
    return 0;
}

// jitter: every noise source through the loop at one N, band and trim code, 100 kHz to 100 MHz
int run_jitter(const Params& params, const Options& options, std::ostream& out, std::ostream& log) {
    const int nsel = integer(options, "nsel", 0, 3);
    const int band = integer(options, "band", 0, band_count - 1);
    const int trim = integer(options, "trim", 0, 31);
    std::vector<std::string> paths;
    std::istringstream list(option(options, "noise"));
    for (std::string path; std::getline(list, path, ',');)
        if (!path.empty()) paths.push_back(path);
    const NoiseSet noise = read_noise(paths);

    const Ring ring(params);
    const PumpModel pump = pump_model(params);
    const LoopSpec spec = trimmed_loop(params, ring, pump, nsel, band, trim);
    const double output_hz = spec.n / spec.tref;
    bool has_ring = false;
    for (const auto& source : noise.sources) has_ring = has_ring || source.kind == NoiseKind::vco_time;
    if (!has_ring) throw Error("no ring noise among the noise files");
    if (!(noise.ring_frequency_hz > 0.0)) throw Error("the noise files do not give the ring's frequency");
    if (std::fabs(noise.ring_frequency_hz / output_hz - 1.0) > 0.05)
        throw Error("the ring's noise was taken at " + std::to_string(noise.ring_frequency_hz * 1e-9) +
                    " GHz, more than 5 % from the output frequency");

    constexpr double low_hz = 1e5;
    constexpr double high_hz = 1e8;
    const JitterFigures figures = integrate_jitter(spec, noise, low_hz, high_hz);
    log << "# jitter: an estimate from the ring's impulse sensitivity and the devices' .noise, shaped by the "
           "loop at N = "
        << spec.n << ", band " << band << ", trim " << trim << "; never the jitter of a noiseless run\n";

    print(out, "jitter_ps", figures.total_s * 1e12, 4);
    const double total = figures.total_s * figures.total_s;
    for (const auto& source : figures.sources) {
        print(out, "jitter_" + source.name + "_ps", std::sqrt(source.variance_s2) * 1e12, 4);
        print(out, "jitter_share_" + source.name + "_pct", 100.0 * source.variance_s2 / total, 2);
    }
    print(out, "jitter_bw_mhz", loop_figures(spec).bandwidth_hz * 1e-6, 4);
    print(out, "ring_pn_1mhz_dbc", measure::phase_noise_dbc(free_running_psd(noise, 1e6), output_hz), 2);
    print(out, "ring_pn_10mhz_dbc", measure::phase_noise_dbc(free_running_psd(noise, 1e7), output_hz), 2);
    print(out, "pll_pn_1mhz_dbc", measure::phase_noise_dbc([&] {
        double sum = 0.0;
        for (const auto& source : noise.sources) sum += output_psd(spec, source, 1e6);
        return sum;
    }(), output_hz), 2);

    if (options.count("table")) {
        std::ofstream table(option(options, "table"));
        if (!table) throw Error("cannot write " + option(options, "table"));
        table << "# closed-loop phase noise at " << output_hz * 1e-9
              << " GHz in dBc/Hz by source, and the free-running ring (model)\n";
        table << "frequency_hz total ring_free_running";
        for (const auto& source : noise.sources) table << " " << source.name;
        table << "\n";
        for (double frequency = 1e4; frequency <= 1e8 * 1.0001; frequency *= std::pow(10.0, 0.05)) {
            double sum = 0.0;
            std::ostringstream each;
            for (const auto& source : noise.sources) {
                const double value = output_psd(spec, source, frequency);
                sum += value;
                each << " " << measure::phase_noise_dbc(value, output_hz);
            }
            table << frequency << " " << measure::phase_noise_dbc(sum, output_hz) << " "
                  << measure::phase_noise_dbc(free_running_psd(noise, frequency), output_hz) << each.str() << "\n";
        }
        if (!table) throw Error("cannot write " + option(options, "table"));
    }
    return 0;
}

// step: the whole-loop transistor bench's start, with the first CK_i edge placed by iteration
int run_step(const Params& params, const Options& options, std::ostream& out, std::ostream& log) {
    Setup setup;
    setup.start_from_preset = true;
    setup.nsel = integer(options, "nsel", 0, 3);
    setup.band = integer(options, "band", 0, 15);
    setup.trim = options.count("trim") ? integer(options, "trim", 0, 31) : -1;
    setup.vctrl = number(options, "vctrl");
    setup.vint = number(options, "vint");
    setup.cycles = integer(options, "cycles", 8, 1000000);
    const double target = number(options, "first-offset-ps") * 1e-12;
    const std::string offsets_path = option(options, "offsets");

    const double tref = params.tref();
    if (!(std::fabs(target) < 0.5 * tref)) throw Usage("--first-offset-ps must lie within half a reference period");
    const Ring ring(params);
    const int n = 16 + 4 * setup.nsel;
    const double start = cpu_seconds();

    // first guess from the preset frequency, then Newton on the measured first offset
    setup.first_edge_cycles =
        ring.frequency(setup.band, setup.vctrl) * (tref - target - params.div_delay_s[setup.nsel]);
    std::ostream quiet(nullptr);
    Run run;
    std::vector<measure::CycleOffset> offsets;
    std::vector<std::string> notes;
    double error = 0.0;
    int iterations = 0;
    for (;; ++iterations) {
        if (iterations == 30) throw Error("the first CK_i edge cannot be placed at the requested offset");
        run = simulate(params, setup, quiet);
        if (run.release_time < 0.0) throw Error("pll_ctrl never released the dividers");
        notes.clear();
        offsets = measure::cycle_offsets(run.ref_edges, run.cki_edges, tref, run.end_time, notes);
        if (offsets.empty()) throw Error("no REF edge has a CK_i edge within half a period");
        const auto& first = offsets.front();
        if (std::fabs(first.time - (run.release_time + tref)) > 1e-12)
            throw Error("the first CK_i edge does not pair with the REF edge after the divider release");
        error = first.offset - target;
        if (std::fabs(error) < 1e-15) break;
        const auto& cycle = run.cycles.at(static_cast<std::size_t>(first.cycle));
        setup.first_edge_cycles += error * ring.frequency(setup.band, cycle.vctrl);
    }

    log << "# step: N = " << n << ", band " << setup.band << ", " << setup.first_edge_cycles
        << " ring cycles from divider release to the first CK_i edge, found in " << iterations + 1 << " runs\n";
    const double single = cpu_seconds();
    run = simulate(params, setup, log);
    const double single_cpu = cpu_seconds() - single;
    for (const auto& line : notes) log << "# " << line << "\n";
    measure::write_offsets(offsets_path, offsets);

    const auto figures = measure::offset_figures(offsets);
    print(out, "first_offset_ps", offsets.front().offset * 1e12, 3);
    print(out, "lock_err_ps", figures.lock_err * 1e12, 3);
    print(out, "lock_point_ps", figures.lock_point * 1e12, 3);
    print(out, "drift_ps", figures.drift * 1e12, 3);
    print(out, "fd_pulses", run.fd_pulses, 0);
    print(out, "locked_seen", run.locked_seen, 0);
    print(out, "events", static_cast<double>(run.events), 0);
    print(out, "model_run_cpu_s", single_cpu, 4);
    print(out, "model_cpu_s", cpu_seconds() - start, 4);
    return 0;
}

}  // namespace

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    try {
        // global options come before the command
        std::size_t k = 0;
        Options global;
        while (k < args.size() && args[k].compare(0, 2, "--") == 0) {
            if (k + 1 >= args.size()) throw Usage(args[k] + " needs a value");
            const std::string key = args[k].substr(2);
            if (key != "params" && key != "log") throw Usage("unknown option " + args[k]);
            if (!global.emplace(key, args[k + 1]).second) throw Usage(args[k] + " given twice");
            k += 2;
        }
        if (k >= args.size()) throw Usage("no command");
        const std::string command = args[k];

        std::unique_ptr<std::ofstream> file;
        std::ostream* log = &err;
        if (global.count("log")) {
            file = std::make_unique<std::ofstream>(global["log"]);
            if (!*file) throw Error("cannot write log file " + global["log"]);
            log = file.get();
        }

        const Params params =
            read_params(option(global, "params"), command == "step" ? Coverage::partial : Coverage::full);
        *log << "# parameters from " << global["params"] << "\n";
        print_params(*log, params);
        print_derived(*log, params);

        if (command == "rows") return run_rows(params, parse_options(args, k + 1, {"cycles"}), out, *log);
        if (command == "jitter")
            return run_jitter(params, parse_options(args, k + 1, {"nsel", "band", "trim", "noise", "table"}), out,
                              *log);
        if (command == "step")
            return run_step(params,
                            parse_options(args, k + 1,
                                          {"nsel", "band", "trim", "vctrl", "vint", "first-offset-ps", "cycles",
                                           "offsets"}),
                            out, *log);
        throw Usage("unknown command '" + command + "'");
    } catch (const Usage& error) {
        err << "pll_model: " << error.what() << "\n" << usage;
        return 2;
    } catch (const std::exception& error) {
        err << "pll_model: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace model
