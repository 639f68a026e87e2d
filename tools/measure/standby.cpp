#include "measure/standby.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

#include "measure/edges.hpp"
#include "measure/ring.hpp"
#include "measure/spur.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

std::string nanoseconds(double time) {
    char text[32];
    std::snprintf(text, sizeof text, "%.3f ns", time * 1e9);
    return text;
}

void check_trace(const std::vector<double>* time, const std::vector<double>* value, const char* what) {
    if (!time || !value) throw Error(std::string("the ") + what + " trace is missing");
    if (time->size() != value->size() || time->size() < 2)
        throw Error(std::string("the ") + what + " trace is empty or ragged");
    for (std::size_t i = 0; i < time->size(); ++i) {
        if (!std::isfinite((*time)[i]) || !std::isfinite((*value)[i]))
            throw Error(std::string("the ") + what + " trace holds a value that is not a number");
        if (i > 0 && !((*time)[i] > (*time)[i - 1]))
            throw Error(std::string("the ") + what + " trace's time does not rise");
    }
}

std::vector<double> rising(const ExitTraces& traces, const std::vector<double>* value, double vdd) {
    return crossings(*traces.time, *value, 0.5 * vdd, Slope::rising, 0.1 * vdd);
}

void print_si(std::ostream& out, const char* name, double value) {
    char line[96];
    std::snprintf(line, sizeof line, "%s = %.6e\n", name, value);
    out << line;
}

}  // namespace

ExitFigures exit_figures(const ExitTraces& traces, double vdd, double settle) {
    if (!(vdd > 0.0)) throw Error("vdd must be positive");
    check_trace(traces.time, traces.ref, "REF");
    check_trace(traces.time, traces.release, "DIV_RSTN");
    check_trace(traces.time, traces.enable, "PD_EN");
    check_trace(traces.time, traces.cki, "CKI");
    check_trace(traces.time, traces.ckq, "CKQ");
    check_trace(traces.time, traces.up, "UP");
    check_trace(traces.time, traces.dn, "DN");
    check_trace(traces.time, traces.current, "VCTRL current");
    const auto& time = *traces.time;

    // release and the REF edges around it
    const auto ref = rising(traces, traces.ref, vdd);
    if (ref.size() < 3) throw Error("REF has fewer than three rising edges");
    ExitFigures figures;
    figures.tref_s = (ref.back() - ref.front()) / static_cast<double>(ref.size() - 1);
    if (traces.release->front() > 0.5 * vdd) throw Error("DIV_RSTN is high at the start of the run");
    const auto release = rising(traces, traces.release, vdd);
    if (release.empty()) throw Error("DIV_RSTN never rises");
    auto after = std::lower_bound(ref.begin(), ref.end(), release.front());
    if (after == ref.begin()) throw Error("DIV_RSTN rises before the first REF edge");
    if (after == ref.end()) throw Error("no REF edge after the release");
    const double release_edge = *(after - 1);
    figures.release_s = release.front() - release_edge;
    if (figures.release_s > 0.25 * figures.tref_s)
        throw Error("DIV_RSTN rises " + nanoseconds(figures.release_s) + " after its REF edge, not within a quarter period");

    // CK_i and CK_q held low in reset
    for (std::size_t i = 0; i < time.size() && time[i] <= release.front(); ++i)
        if ((*traces.cki)[i] > 0.5 * vdd || (*traces.ckq)[i] > 0.5 * vdd)
            throw Error("CK_i or CK_q is high at " + nanoseconds(time[i]) + ", while DIV_RSTN is low");

    // first CK_i edge against the REF edge one period after the release
    const auto cki = rising(traces, traces.cki, vdd);
    auto first = std::upper_bound(cki.begin(), cki.end(), release.front());
    if (first == cki.end()) throw Error("CK_i never rises after the release");
    figures.edge_s = *first - *after;

    // first window after PD_EN
    RestartTraces window;
    window.time = traces.time;
    window.enable = traces.enable;
    window.up = traces.up;
    window.dn = traces.dn;
    const Restart restart = measure_restart(window, vdd);
    figures.up_s = restart.up_s;
    figures.both_halves = restart.both_halves;

    const auto enable = rising(traces, traces.enable, vdd);
    const double t_enable = enable.front();
    auto window_ref = std::upper_bound(ref.begin(), ref.end(), t_enable);
    if (window_ref == ref.end()) throw Error("no REF edge after PD_EN rises");
    auto nearest = std::lower_bound(cki.begin(), cki.end(), *window_ref);
    double lead = 0.0;
    double distance = 1e300;
    if (nearest != cki.end()) {
        distance = *nearest - *window_ref;
        lead = *window_ref - *nearest;
    }
    if (nearest != cki.begin() && *window_ref - *(nearest - 1) < distance) {
        distance = *window_ref - *(nearest - 1);
        lead = distance;
    }
    if (distance > 0.5 * figures.tref_s)
        throw Error("no CK_i edge within half a period of the first window's REF edge at " + nanoseconds(*window_ref));
    figures.lead_s = lead;

    // charge of the window, once the pump has settled after both flops clear
    if (time.back() < restart.closed + settle)
        throw Error("the run ends " + nanoseconds(time.back() - restart.closed) + " after the first window closes, less than " +
                    nanoseconds(settle));
    figures.charge_c = time_average(time, *traces.current, t_enable, time.back()) * (time.back() - t_enable);
    return figures;
}

int run_exit(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options =
        parse_options(args, {"wave", "vdd", "ref", "release", "en", "cki", "ckq", "up", "dn", "current"}, {});
    const Wave wave = read_wave(options.text("wave"));
    ExitTraces traces;
    traces.time = &wave.time();
    traces.ref = &wave.vector(options.text("ref"));
    traces.release = &wave.vector(options.text("release"));
    traces.enable = &wave.vector(options.text("en"));
    traces.cki = &wave.vector(options.text("cki"));
    traces.ckq = &wave.vector(options.text("ckq"));
    traces.up = &wave.vector(options.text("up"));
    traces.dn = &wave.vector(options.text("dn"));
    traces.current = &wave.vector(options.text("current"));
    const ExitFigures figures = exit_figures(traces, options.number("vdd"));
    err << "pll_measure: release " << figures.release_s * 1e12 << " ps after its REF edge, reference period "
        << figures.tref_s * 1e9 << " ns\n";

    print_si(out, "edge_s", figures.edge_s);
    print_si(out, "up_s", figures.up_s);
    print_figure(out, "both_halves", figures.both_halves ? 1 : 0, 0);
    print_si(out, "charge_c", figures.charge_c);
    print_si(out, "lead_s", figures.lead_s);
    return 0;
}

}  // namespace measure
