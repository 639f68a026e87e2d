#include "measure/ring.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "measure/wave.hpp"

namespace measure {

namespace {

bool parse_double(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

bool parse_band(const std::string& token, int& band) {
    if (token.empty() || token.size() > 2) return false;
    for (char c : token)
        if (c < '0' || c > '9') return false;
    band = std::stoi(token);
    return band < ring_bands;
}

std::string volts(double v) {
    char text[32];
    std::snprintf(text, sizeof text, "%.4f V", v);
    return text;
}

void check_window(const BandCurve& curve, double vctrl) {
    const double tolerance = 1e-9;
    if (vctrl < curve.vctrl.front() - tolerance || vctrl > curve.vctrl.back() + tolerance)
        throw Error("band " + std::to_string(curve.band) + ": " + volts(vctrl) +
                    " lies outside the window " + volts(curve.vctrl.front()) + " to " +
                    volts(curve.vctrl.back()));
}

std::size_t point_at(const BandCurve& curve, double vctrl) {
    for (std::size_t i = 0; i < curve.vctrl.size(); ++i)
        if (std::fabs(curve.vctrl[i] - vctrl) < 1e-6) return i;
    throw Error("no control point at " + volts(vctrl));
}

void check_curves(const RingCurves& curves, const std::string& source) {
    if (curves.bands.size() != static_cast<std::size_t>(ring_bands))
        throw Error(source + ": " + std::to_string(curves.bands.size()) + " bands, expected " +
                    std::to_string(ring_bands));
    const auto& points = curves.bands.front().vctrl;
    if (points.size() < 3) throw Error(source + ": fewer than three control points a band");

    for (const auto& curve : curves.bands) {
        const std::string where = source + ": band " + std::to_string(curve.band);
        if (curve.vctrl.size() != points.size())
            throw Error(where + " has " + std::to_string(curve.vctrl.size()) + " points, band 0 has " +
                        std::to_string(points.size()));
        for (std::size_t i = 0; i < points.size(); ++i) {
            if (std::fabs(curve.vctrl[i] - points[i]) > 1e-6)
                throw Error(where + " is on other control points than band 0");
            if (i > 0 && !(curve.freq[i] > curve.freq[i - 1]))
                throw Error(where + ": frequency does not rise from " + volts(curve.vctrl[i - 1]) +
                            " to " + volts(curve.vctrl[i]));
        }
    }
}

}  // namespace

const std::string& Options::text(const std::string& key) const {
    auto it = values.find(key);
    if (it == values.end()) throw Error("missing --" + key);
    return it->second;
}

double Options::number(const std::string& key) const {
    double value = 0.0;
    if (!parse_double(text(key), value)) throw Error("--" + key + " takes a number, not '" + text(key) + "'");
    return value;
}

Options parse_options(const std::vector<std::string>& args, const std::vector<std::string>& required,
                      const std::vector<std::string>& optional) {
    Options options;
    for (std::size_t i = 1; i < args.size(); i += 2) {
        const std::string& flag = args[i];
        if (flag.size() < 3 || flag.compare(0, 2, "--") != 0) throw Error("unexpected argument '" + flag + "'");
        const std::string key = flag.substr(2);
        const bool known = std::find(required.begin(), required.end(), key) != required.end() ||
                           std::find(optional.begin(), optional.end(), key) != optional.end();
        if (!known) throw Error("unknown option " + flag);
        if (i + 1 >= args.size()) throw Error(flag + " needs a value");
        if (!options.values.emplace(key, args[i + 1]).second) throw Error(flag + " given twice");
    }
    for (const auto& key : required)
        if (!options.has(key)) throw Error("missing --" + key);
    return options;
}

void print_figure(std::ostream& out, const std::string& name, double value, int decimals) {
    char text[64];
    std::snprintf(text, sizeof text, "%.*f", decimals, value);
    out << name << " = " << text << "\n";
}

RingCurves read_curves(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open curve file " + path);
    return parse_curves(file, path);
}

RingCurves parse_curves(std::istream& in, const std::string& source) {
    RingCurves curves;
    std::string line;
    int line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        const auto hash = line.find('#');
        if (hash != std::string::npos) {
            std::string comment = line.substr(hash + 1);
            if (!comment.empty() && comment.front() == ' ') comment.erase(0, 1);
            if (!comment.empty() && comment.back() == '\r') comment.pop_back();
            curves.comments.push_back(comment);
            line.erase(hash);
        }
        std::istringstream stream(line);
        std::vector<std::string> tokens;
        std::string token;
        while (stream >> token) tokens.push_back(token);
        if (tokens.empty()) continue;
        if (tokens.size() != 3)
            throw Error(where + std::to_string(tokens.size()) + " columns, expected band vctrl_v freq_hz");

        int band = 0;
        double vctrl = 0.0, freq = 0.0;
        if (!parse_band(tokens[0], band)) throw Error(where + "'" + tokens[0] + "' is not a band 0 to 15");
        if (!parse_double(tokens[1], vctrl)) throw Error(where + "cannot read '" + tokens[1] + "' as volts");
        if (!parse_double(tokens[2], freq) || freq <= 0.0)
            throw Error(where + "'" + tokens[2] + "' is not a positive frequency");

        // bands in ascending order, points ascending within a band
        if (curves.bands.empty() || curves.bands.back().band != band) {
            const int expected = static_cast<int>(curves.bands.size());
            if (band != expected)
                throw Error(where + "band " + std::to_string(band) + " where band " + std::to_string(expected) +
                            " was due (missing, repeated or out of order)");
            curves.bands.push_back({band, {}, {}});
        }
        auto& curve = curves.bands.back();
        if (!curve.vctrl.empty() && !(vctrl > curve.vctrl.back()))
            throw Error(where + "control voltage does not ascend within band " + std::to_string(band));
        curve.vctrl.push_back(vctrl);
        curve.freq.push_back(freq);
    }
    if (in.bad()) throw Error("read error in " + source);
    if (curves.bands.empty()) throw Error(source + ": no curve points");
    check_curves(curves, source);
    return curves;
}

void write_curves(std::ostream& out, const RingCurves& curves) {
    for (const auto& comment : curves.comments) out << "# " << comment << "\n";
    char line[96];
    for (const auto& curve : curves.bands)
        for (std::size_t i = 0; i < curve.vctrl.size(); ++i) {
            std::snprintf(line, sizeof line, "%d %.4f %.6e\n", curve.band, curve.vctrl[i], curve.freq[i]);
            out << line;
        }
}

double frequency_at(const BandCurve& curve, double vctrl) {
    check_window(curve, vctrl);
    const auto& v = curve.vctrl;
    std::size_t i = 1;
    while (i + 1 < v.size() && v[i] < vctrl) ++i;
    return curve.freq[i - 1] + (curve.freq[i] - curve.freq[i - 1]) * (vctrl - v[i - 1]) / (v[i] - v[i - 1]);
}

double slope_at(const BandCurve& curve, double vctrl) {
    check_window(curve, vctrl);
    const auto& v = curve.vctrl;
    const auto& f = curve.freq;

    // nearest point, kept off the ends so that it has a neighbour on each side
    std::size_t m = 0;
    for (std::size_t i = 1; i < v.size(); ++i)
        if (std::fabs(v[i] - vctrl) < std::fabs(v[m] - vctrl)) m = i;
    m = std::min(std::max<std::size_t>(m, 1), v.size() - 2);

    const double x0 = v[m - 1], x1 = v[m], x2 = v[m + 1];
    const double x = vctrl;
    return f[m - 1] * ((x - x1) + (x - x2)) / ((x0 - x1) * (x0 - x2)) +
           f[m] * ((x - x0) + (x - x2)) / ((x1 - x0) * (x1 - x2)) +
           f[m + 1] * ((x - x0) + (x - x1)) / ((x2 - x0) * (x2 - x1));
}

double vctrl_for(const BandCurve& curve, double freq, int* clamped) {
    const auto& v = curve.vctrl;
    const auto& f = curve.freq;
    if (clamped) *clamped = 0;
    if (freq <= f.front()) {
        if (clamped && freq < f.front()) *clamped = -1;
        return v.front();
    }
    if (freq >= f.back()) {
        if (clamped && freq > f.back()) *clamped = 1;
        return v.back();
    }
    std::size_t i = 1;
    while (f[i] < freq) ++i;
    return v[i - 1] + (v[i] - v[i - 1]) * (freq - f[i - 1]) / (f[i] - f[i - 1]);
}

RingFigures analyse_ring(const RingCurves& curves, double vmid, double qfd, double c_total) {
    check_curves(curves, "ring curves");
    if (!(c_total > 0.0)) throw Error("the filter capacitance must be positive");
    if (!(std::fabs(qfd) > 0.0)) throw Error("the FD charge must not be zero");
    const auto& bands = curves.bands;
    const std::size_t mid = point_at(bands.front(), vmid);

    RingFigures figures;
    figures.bands.resize(bands.size());
    for (std::size_t b = 0; b < bands.size(); ++b) {
        auto& band = figures.bands[b];
        band.f_mid = bands[b].freq[mid];
        if (b > 0 && !(band.f_mid > figures.bands[b - 1].f_mid))
            throw Error("band " + std::to_string(b) + " is not faster than band " + std::to_string(b - 1) +
                        " at VMID");
        band.kvco_per_f = slope_at(bands[b], vmid) / band.f_mid;
        band.fd_step_pct = 100.0 * band.kvco_per_f * std::fabs(qfd) / c_total;
    }

    // range
    figures.fmin = bands.front().freq.front();
    figures.fmax = bands.back().freq.back();
    for (const auto& curve : bands) {
        figures.fmin = std::min(figures.fmin, curve.freq.front());
        figures.fmax = std::max(figures.fmax, curve.freq.back());
    }

    // overlap of each adjacent pair, as a share of the narrower span
    for (std::size_t b = 0; b + 1 < bands.size(); ++b) {
        const auto& low = bands[b].freq;
        const auto& high = bands[b + 1].freq;
        const double narrower = std::min(low.back() - low.front(), high.back() - high.front());
        const double pct = 100.0 * (low.back() - high.front()) / narrower;
        if (figures.overlap_band < 0 || pct < figures.overlap_pct) {
            figures.overlap_pct = pct;
            figures.overlap_band = static_cast<int>(b);
        }
    }

    // reach on each side of VMID against the step to the neighbour
    bool first = true;
    for (std::size_t b = 0; b < bands.size(); ++b) {
        auto& band = figures.bands[b];
        auto judge = [&](double reach, double step, double& ratio) {
            ratio = reach / step;
            if (reach < 0.6 * step + 0.02 * band.f_mid) band.reach_short = true;
            if (first || ratio < figures.reach_min_ratio) figures.reach_min_ratio = ratio;
            first = false;
        };
        if (b > 0)
            judge(band.f_mid - bands[b].freq.front(), band.f_mid - figures.bands[b - 1].f_mid, band.reach_low);
        if (b + 1 < bands.size())
            judge(bands[b].freq.back() - band.f_mid, figures.bands[b + 1].f_mid - band.f_mid, band.reach_high);
        if (band.reach_short) ++figures.reach_short;
        figures.fd_step_max_pct = std::max(figures.fd_step_max_pct, band.fd_step_pct);
    }
    return figures;
}

int run_ring(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    const Options options = parse_options(args, {"curves", "vmid", "qfd", "c", "c1"}, {});
    const RingCurves curves = read_curves(options.text("curves"));
    const double c_total = options.number("c") + options.number("c1");
    const RingFigures figures = analyse_ring(curves, options.number("vmid"), options.number("qfd"), c_total);

    print_figure(out, "fmin_ghz", figures.fmin * 1e-9, 4);
    print_figure(out, "fmax_ghz", figures.fmax * 1e-9, 4);
    print_figure(out, "overlap_pct", figures.overlap_pct, 2);
    print_figure(out, "overlap_band", figures.overlap_band, 0);
    for (std::size_t b = 0; b < figures.bands.size(); ++b) {
        const auto& band = figures.bands[b];
        const std::string suffix = "_b" + std::to_string(b);
        print_figure(out, "fmid" + suffix + "_ghz", band.f_mid * 1e-9, 4);
        print_figure(out, "kvco_per_f" + suffix, band.kvco_per_f, 4);
        if (b > 0) print_figure(out, "reach_low" + suffix, band.reach_low, 3);
        if (b + 1 < figures.bands.size()) print_figure(out, "reach_high" + suffix, band.reach_high, 3);
        print_figure(out, "fd_step" + suffix + "_pct", band.fd_step_pct, 3);
    }
    print_figure(out, "reach_min_ratio", figures.reach_min_ratio, 3);
    print_figure(out, "reach_short", figures.reach_short, 0);
    print_figure(out, "fd_step_max_pct", figures.fd_step_max_pct, 3);
    for (std::size_t b = 0; b < figures.bands.size(); ++b)
        if (figures.bands[b].reach_short)
            err << "pll_measure: band " << b << " reaches less than 0.6 of a step plus 2 % on one side\n";
    return 0;
}

}  // namespace measure
