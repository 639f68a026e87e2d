#include "measure/isf.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "measure/edges.hpp"
#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

const double pi = 3.14159265358979323846;

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token) tokens.push_back(token);
    return tokens;
}

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

double to_number(const std::string& token, const std::string& where) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + "cannot read '" + token + "' as a number");
    return value;
}

int to_index(const std::string& token, const std::string& where) {
    const double value = to_number(token, where);
    if (value != std::floor(value) || value < 0 || value > 1e6) throw Error(where + "'" + token + "' is not an index");
    return static_cast<int>(value);
}

std::string format(double value) {
    char text[40];
    std::snprintf(text, sizeof text, "%.9e", value);
    return text;
}

double mean(const std::vector<double>& values) {
    double sum = 0.0;
    for (double v : values) sum += v;
    return sum / static_cast<double>(values.size());
}

double rms(const std::vector<double>& values) {
    double sum = 0.0;
    for (double v : values) sum += v * v;
    return std::sqrt(sum / static_cast<double>(values.size()));
}

bool is_rail(const std::string& node) {
    const std::string name = lower(node);
    return name == "vdd" || name == "vss" || name == "0";
}

// integral of a power law through (f0, s0) and (f1, s1)
double power_law_area(double f0, double s0, double f1, double s1) {
    const double ratio = f1 / f0;
    const double slope = std::log(s1 / s0) / std::log(ratio);
    if (std::fabs(slope + 1.0) < 1e-9) return s0 * f0 * std::log(ratio);
    return s0 * f0 / (slope + 1.0) * (std::pow(ratio, slope + 1.0) - 1.0);
}

}  // namespace

KickPlan plan_kicks(const std::vector<double>& edges, const std::vector<SlotRequest>& slots, int phases, double start) {
    if (phases < 2) throw Error("the plan needs at least two phases");
    if (slots.empty()) throw Error("no kick slot requested");
    for (std::size_t i = 1; i < edges.size(); ++i)
        if (!(edges[i] > edges[i - 1])) throw Error("clock edges do not rise in time");
    const auto first = std::lower_bound(edges.begin(), edges.end(), start);
    if (first == edges.end() || first == edges.begin()) throw Error("no clock edge before and after the start");
    const std::size_t c0 = static_cast<std::size_t>(first - edges.begin());

    KickPlan plan;
    plan.phases = phases;
    plan.period = edges[c0] - edges[c0 - 1];
    for (int k = 0; k < phases; ++k)
        plan.holds.push_back({k, edges[c0 - 1] + plan.period * k / phases, {}});

    // each deck's slots follow one another from cycle c0
    std::map<std::string, std::size_t> cycle_of;
    std::map<std::string, int> count;
    std::size_t last = c0;
    for (const SlotRequest& slot : slots) {
        if (slot.phase < 0 || slot.phase >= phases)
            throw Error("slot " + slot.label + " asks for phase " + std::to_string(slot.phase));
        if (slot.cycles < 2) throw Error("slot " + slot.label + " leaves under two cycles to the next kick");
        auto& cycle = cycle_of.emplace(slot.deck, c0).first->second;
        if (cycle + 1 >= edges.size()) throw Error("the reference run is too short for the kicks of " + slot.deck);
        const double length = edges[cycle + 1] - edges[cycle];
        const int sign = count[slot.deck]++ % 2 == 0 ? 1 : -1;
        plan.kicks.push_back({slot.deck, slot.label, slot.phase, edges[cycle] + length * slot.phase / phases, sign});
        cycle += static_cast<std::size_t>(slot.cycles);
    }
    for (const auto& [deck, cycle] : cycle_of) {
        if (cycle >= edges.size()) throw Error("the reference run is too short for the kicks of " + deck);
        plan.ends[deck] = edges[cycle];
        last = std::max(last, cycle);
    }
    plan.frequency = static_cast<double>(last - c0) / (edges[last] - edges[c0]);
    return plan;
}

void write_plan(std::ostream& out, const KickPlan& plan) {
    out << "period_s = " << format(plan.period) << "\n";
    out << "frequency_hz = " << format(plan.frequency) << "\n";
    out << "phases = " << plan.phases << "\n";
    for (const HoldPoint& hold : plan.holds) {
        out << "hold " << hold.phase << " " << format(hold.time);
        for (double v : hold.volts) out << " " << format(v);
        out << "\n";
    }
    for (const KickSlot& kick : plan.kicks)
        out << "kick " << kick.deck << " " << kick.label << " " << kick.phase << " " << format(kick.time) << " "
            << kick.sign << "\n";
    for (const auto& [deck, end] : plan.ends) out << "end " << deck << " " << format(end) << "\n";
}

KickPlan parse_plan(std::istream& in, const std::string& source) {
    KickPlan plan;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty() || tokens.front()[0] == '#') continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        const std::string& key = tokens.front();
        if (key == "period_s" && tokens.size() == 3 && tokens[1] == "=") {
            plan.period = to_number(tokens[2], where);
        } else if (key == "frequency_hz" && tokens.size() == 3 && tokens[1] == "=") {
            plan.frequency = to_number(tokens[2], where);
        } else if (key == "phases" && tokens.size() == 3 && tokens[1] == "=") {
            plan.phases = to_index(tokens[2], where);
        } else if (key == "hold" && tokens.size() >= 3) {
            HoldPoint hold{to_index(tokens[1], where), to_number(tokens[2], where), {}};
            for (std::size_t i = 3; i < tokens.size(); ++i) hold.volts.push_back(to_number(tokens[i], where));
            plan.holds.push_back(hold);
        } else if (key == "kick" && tokens.size() == 6 && (tokens[5] == "1" || tokens[5] == "-1")) {
            plan.kicks.push_back({tokens[1], tokens[2], to_index(tokens[3], where), to_number(tokens[4], where),
                                  tokens[5] == "1" ? 1 : -1});
        } else if (key == "end" && tokens.size() == 3) {
            plan.ends[tokens[1]] = to_number(tokens[2], where);
        } else {
            throw Error(where + "cannot read '" + line + "'");
        }
    }
    if (in.bad()) throw Error("read error in " + source);
    if (!(plan.period > 0.0) || !(plan.frequency > 0.0) || plan.phases < 2)
        throw Error(source + ": no period, frequency or phases");
    if (static_cast<int>(plan.holds.size()) != plan.phases) throw Error(source + ": hold points do not match the phases");
    for (int k = 0; k < plan.phases; ++k)
        if (plan.holds[k].phase != k) throw Error(source + ": hold points out of order");
    if (plan.kicks.empty()) throw Error(source + ": no kicks");
    for (const KickSlot& kick : plan.kicks) {
        if (kick.phase >= plan.phases) throw Error(source + ": a kick's phase is past the grid");
        if (!plan.ends.count(kick.deck)) throw Error(source + ": no end for deck " + kick.deck);
    }
    return plan;
}

KickPlan read_plan(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open plan file " + path);
    return parse_plan(file, path);
}

std::vector<KickShift> kick_shifts(const std::vector<double>& reference_edges, const std::vector<double>& kicked_edges,
                                   const std::vector<double>& kick_times, double end, int window, double* spread) {
    if (window < 1) throw Error("the window needs at least one edge");
    if (reference_edges.size() < 4 || kicked_edges.size() < 4) throw Error("too few clock edges");
    if (kick_times.empty()) throw Error("no kick");
    for (std::size_t i = 1; i < kick_times.size(); ++i)
        if (!(kick_times[i] > kick_times[i - 1])) throw Error("kick times do not rise");
    if (!(end > kick_times.back())) throw Error("the end lies before the last kick");
    const double period =
        (reference_edges.back() - reference_edges.front()) / static_cast<double>(reference_edges.size() - 1);

    // mean shift of the last window edges before a boundary, each kicked edge found near the
    // reference edge moved by the shift so far
    double widest = 0.0;
    double so_far = 0.0;
    auto settled = [&](double after, double boundary) {
        const auto stop = std::lower_bound(reference_edges.begin(), reference_edges.end(), boundary);
        std::vector<double> shifts;
        for (auto edge = stop; edge != reference_edges.begin() && static_cast<int>(shifts.size()) < window;) {
            --edge;
            if (*edge < after + 1.5 * period) break;
            const double expected = *edge + so_far;
            const auto above = std::lower_bound(kicked_edges.begin(), kicked_edges.end(), expected);
            double nearest = 1e300;
            if (above != kicked_edges.end()) nearest = *above - expected;
            if (above != kicked_edges.begin() && std::fabs(*(above - 1) - expected) < std::fabs(nearest))
                nearest = *(above - 1) - expected;
            if (!(std::fabs(nearest) < 0.25 * period))
                throw Error("no kicked edge within a quarter cycle of the reference edge at " +
                            std::to_string(*edge * 1e9) + " ns");
            shifts.push_back(so_far + nearest);
        }
        if (shifts.empty())
            throw Error("no edge between 1.5 cycles after the kick at " + std::to_string(after * 1e9) +
                        " ns and the next slot; space the kicks further");
        const auto [low, high] = std::minmax_element(shifts.begin(), shifts.end());
        widest = std::max(widest, *high - *low);
        so_far = mean(shifts);
        return so_far;
    };

    std::vector<KickShift> result;
    double before = settled(-1e300, kick_times.front());
    for (std::size_t j = 0; j < kick_times.size(); ++j) {
        const double boundary = j + 1 < kick_times.size() ? kick_times[j + 1] : end;
        const double after = settled(kick_times[j], boundary);
        result.push_back({after - before, before});
        before = after;
    }
    if (spread) *spread = widest;
    return result;
}

void write_isf(std::ostream& out, const std::vector<IsfPoint>& points, int phases) {
    out << "phases = " << phases << "\n";
    for (const IsfPoint& point : points)
        out << (point.zero ? "shift " : "isf ") << point.label << " " << format(point.phase) << " " << format(point.h)
            << "\n";
}

std::vector<IsfPoint> parse_isf(std::istream& in, const std::string& source, int* phases) {
    std::vector<IsfPoint> points;
    int grid = 0;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty() || tokens.front()[0] == '#') continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        if (tokens.front() == "phases" && tokens.size() == 3 && tokens[1] == "=") {
            grid = to_index(tokens[2], where);
        } else if ((tokens.front() == "isf" || tokens.front() == "shift") && tokens.size() == 4) {
            const double phase = to_number(tokens[2], where);
            if (phase < 0.0 || phase >= 1.0) throw Error(where + "a phase lies outside 0 to 1");
            points.push_back({tokens[1], phase, to_number(tokens[3], where), tokens.front() == "shift"});
        } else {
            throw Error(where + "cannot read '" + line + "'");
        }
    }
    if (in.bad()) throw Error("read error in " + source);
    if (grid < 2) throw Error(source + ": no phases line");
    if (points.empty()) throw Error(source + ": no ISF points");
    if (phases) *phases = grid;
    return points;
}

std::vector<IsfPoint> read_isf(const std::string& path, int* phases) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open ISF file " + path);
    return parse_isf(file, path, phases);
}

double isf_at(const std::vector<IsfPoint>& points, const std::string& label, double phase) {
    std::vector<std::pair<double, double>> curve;
    for (const IsfPoint& point : points)
        if (point.label == label && !point.zero) curve.push_back({point.phase, point.h});
    if (curve.size() < 2) throw Error("ISF of " + label + " has fewer than two points");
    std::sort(curve.begin(), curve.end());
    for (std::size_t i = 1; i < curve.size(); ++i)
        if (!(curve[i].first > curve[i - 1].first)) throw Error("ISF of " + label + " has two points at one phase");

    // periodic: the last point wraps round to the first
    phase -= std::floor(phase);
    const auto upper = std::upper_bound(curve.begin(), curve.end(), std::make_pair(phase, -1e300));
    std::pair<double, double> low, high;
    if (upper == curve.begin() || upper == curve.end()) {
        low = {curve.back().first - (upper == curve.begin() ? 1.0 : 0.0), curve.back().second};
        high = {curve.front().first + (upper == curve.end() ? 1.0 : 0.0), curve.front().second};
    } else {
        low = *(upper - 1);
        high = *upper;
    }
    const double x = (phase - low.first) / (high.first - low.first);
    return low.second + x * (high.second - low.second);
}

std::vector<double> isf_of(const std::vector<IsfPoint>& points, const std::string& label, int phases) {
    std::vector<double> h;
    for (int k = 0; k < phases; ++k) h.push_back(isf_at(points, label, static_cast<double>(k) / phases));
    return h;
}

std::vector<NoiseDevice> parse_devices(std::istream& in, const std::string& source) {
    std::vector<NoiseDevice> devices;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty() || tokens.front()[0] == '#') continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";
        if (tokens.size() != 5) throw Error(where + "expected: device drain source group count");
        const int count = to_index(tokens[4], where);
        if (count < 1) throw Error(where + "a device counts at least once");
        if (is_rail(tokens[1])) throw Error(where + "the drain must be a held node, not a rail");
        devices.push_back({lower(tokens[0]), tokens[1], tokens[2], tokens[3], count});
    }
    if (in.bad()) throw Error("read error in " + source);
    if (devices.empty()) throw Error(source + ": no device");
    return devices;
}

std::vector<double> timing_noise(const std::vector<double>& h, const DeviceNoise& noise,
                                 const std::vector<double>& frequency, int count) {
    const std::size_t phases = h.size();
    if (phases < 2 || noise.white.size() != phases || noise.flicker.size() != phases)
        throw Error("the ISF and the noise have different phase grids");
    std::vector<double> result;
    for (std::size_t i = 0; i < frequency.size(); ++i) {
        double white = 0.0, flicker = 0.0;
        for (std::size_t k = 0; k < phases; ++k) {
            if (noise.white[k].size() != frequency.size() || noise.flicker[k].size() != frequency.size())
                throw Error("a noise spectrum is off the frequency grid");
            const double sw = noise.white[k][i], sf = noise.flicker[k][i];
            if (!(sw >= 0.0) || !(sf >= 0.0) || !std::isfinite(sw) || !std::isfinite(sf))
                throw Error("a noise spectrum holds a negative or non-finite value");
            white += h[k] * h[k] * sw;
            flicker += h[k] * std::sqrt(sf);
        }
        white /= static_cast<double>(phases);
        flicker /= static_cast<double>(phases);
        const double omega = 2.0 * pi * frequency[i];
        result.push_back(count * (white + flicker * flicker) / (omega * omega));
    }
    return result;
}

double phase_noise_dbc(double timing_psd, double f_out) {
    if (!(timing_psd > 0.0) || !(f_out > 0.0)) throw Error("phase noise needs a positive spectrum and carrier");
    const double omega = 2.0 * pi * f_out;
    return 10.0 * std::log10(omega * omega * timing_psd / 2.0);
}

double log_interpolate(const std::vector<double>& grid, const std::vector<double>& value, double f) {
    if (grid.size() != value.size() || grid.size() < 2) throw Error("a spectrum is off its grid");
    if (f < grid.front() * (1 - 1e-9) || f > grid.back() * (1 + 1e-9)) throw Error("frequency outside the grid");
    std::size_t i = 1;
    while (i + 1 < grid.size() && grid[i] < f) ++i;
    const double x = std::log(f / grid[i - 1]) / std::log(grid[i] / grid[i - 1]);
    return std::exp(std::log(value[i - 1]) + x * (std::log(value[i]) - std::log(value[i - 1])));
}

namespace {

std::vector<double> edges_of(const Wave& wave, const std::string& clock, double vdd) {
    return crossings(wave.time(), wave.vector(clock), 0.5 * vdd, Slope::rising, 0.1 * vdd);
}

int run_plan(const std::vector<std::string>& args, std::ostream& out) {
    const Options options =
        parse_options(args, {"reference", "clock", "vdd", "phases", "start", "slots"}, {"hold"});
    const Wave wave = read_wave(options.text("reference"));
    const std::vector<double> edges = edges_of(wave, options.text("clock"), options.number("vdd"));

    std::ifstream file(options.text("slots"));
    if (!file) throw Error("cannot open slot file " + options.text("slots"));
    std::vector<SlotRequest> slots;
    std::string line;
    int line_number = 0;
    while (std::getline(file, line)) {
        ++line_number;
        const auto tokens = split(line);
        if (tokens.empty() || tokens.front()[0] == '#') continue;
        const std::string where = options.text("slots") + ":" + std::to_string(line_number) + ": ";
        if (tokens.size() != 4) throw Error(where + "expected: deck label phase cycles");
        slots.push_back({tokens[0], tokens[1], to_index(tokens[2], where), to_index(tokens[3], where)});
    }

    const double phases = options.number("phases");
    if (phases != std::floor(phases) || phases > 1000) throw Error("--phases takes a whole number");
    KickPlan plan = plan_kicks(edges, slots, static_cast<int>(phases), options.number("start"));
    if (options.has("hold")) {
        const auto vectors = split(options.text("hold"));
        for (HoldPoint& hold : plan.holds)
            for (const auto& name : vectors) hold.volts.push_back(value_at(wave.time(), wave.vector(name), hold.time));
        out << "# hold vectors:";
        for (const auto& name : vectors) out << " " << name;
        out << "\n";
    }
    write_plan(out, plan);
    return 0;
}

std::map<std::string, double> charges_of(const std::string& text) {
    std::map<std::string, double> charges;
    for (const auto& item : split(text)) {
        const auto equal = item.find('=');
        if (equal == std::string::npos || equal == 0) throw Error("--charges takes LABEL=COULOMBS, not '" + item + "'");
        const double q = to_number(item.substr(equal + 1), "--charges: ");
        if (q < 0.0) throw Error("--charges: a negative charge");
        charges[item.substr(0, equal)] = q;
    }
    return charges;
}

int run_isf_deck(const std::vector<std::string>& args, std::ostream& out) {
    const Options options =
        parse_options(args, {"reference", "kicked", "clock", "vdd", "plan", "deck", "charges", "out"}, {"window"});
    const KickPlan plan = read_plan(options.text("plan"));
    const auto charges = charges_of(options.text("charges"));
    int window = 2;
    if (options.has("window")) {
        const double value = options.number("window");
        if (value != std::floor(value) || value < 1 || value > 20) throw Error("--window takes 1 to 20 edges");
        window = static_cast<int>(value);
    }
    const double vdd = options.number("vdd");
    const Wave reference = read_wave(options.text("reference"));
    const Wave kicked = read_wave(options.text("kicked"));
    const auto reference_edges = edges_of(reference, options.text("clock"), vdd);
    const auto kicked_edges = edges_of(kicked, options.text("clock"), vdd);

    const std::string& deck = options.text("deck");
    std::vector<KickSlot> kicks;
    for (const KickSlot& kick : plan.kicks)
        if (kick.deck == deck) kicks.push_back(kick);
    if (kicks.empty()) throw Error("the plan has no kick for deck " + deck);
    std::vector<double> times;
    for (const KickSlot& kick : kicks) times.push_back(kick.time);
    if (kicked.time().back() < plan.ends.at(deck) || reference.time().back() < plan.ends.at(deck))
        throw Error("a run stops before the end of deck " + deck + "'s kicks");

    double spread = 0.0;
    const auto shifts = kick_shifts(reference_edges, kicked_edges, times, plan.ends.at(deck), window, &spread);
    std::vector<IsfPoint> points;
    std::map<std::string, std::vector<double>> by_label;
    std::vector<double> zero_shifts, kick_sizes;
    double drift = 0.0;
    for (std::size_t j = 0; j < kicks.size(); ++j) {
        const auto charge = charges.find(kicks[j].label);
        if (charge == charges.end()) throw Error("no charge given for " + kicks[j].label);

        // The kicked run lags the reference by its settled shift, so the kick lands that much
        // earlier in the kicked run's own cycle.
        double phase = static_cast<double>(kicks[j].phase) / plan.phases - shifts[j].before / plan.period;
        phase -= std::floor(phase);
        drift = std::max(drift, std::fabs(shifts[j].before));
        if (charge->second == 0.0) {
            points.push_back({kicks[j].label, phase, shifts[j].shift, true});
            zero_shifts.push_back(shifts[j].shift);
        } else {
            const double h = shifts[j].shift / (kicks[j].sign * charge->second);
            points.push_back({kicks[j].label, phase, h, false});
            by_label[kicks[j].label].push_back(h);
            kick_sizes.push_back(shifts[j].shift);
        }
    }
    std::ofstream file(options.text("out"));
    if (!file) throw Error("cannot write " + options.text("out"));
    write_isf(file, points, plan.phases);
    if (!file) throw Error("cannot write " + options.text("out"));

    // peak, rms and mean in ps/fC
    for (const auto& [label, h] : by_label) {
        double peak = 0.0;
        for (double v : h) peak = std::max(peak, std::fabs(v));
        print_figure(out, "isf_" + label + "_peak_ps_per_fc", peak * 1e-3, 4);
        print_figure(out, "isf_" + label + "_rms_ps_per_fc", rms(h) * 1e-3, 4);
        print_figure(out, "isf_" + label + "_mean_ps_per_fc", mean(h) * 1e-3, 4);
    }
    print_figure(out, "isf_settle_spread_fs", spread * 1e15, 3);
    print_figure(out, "isf_drift_max_ps", drift * 1e12, 3);
    if (!kick_sizes.empty()) print_figure(out, "isf_shift_rms_fs", rms(kick_sizes) * 1e15, 3);
    if (!zero_shifts.empty()) print_figure(out, "isf_zero_shift_rms_fs", rms(zero_shifts) * 1e15, 3);
    return 0;
}

std::vector<IsfPoint> read_isf_files(const std::string& list, int& phases) {
    std::vector<IsfPoint> points;
    phases = 0;
    for (const auto& path : split(list)) {
        int grid = 0;
        const auto more = read_isf(path, &grid);
        if (phases && grid != phases) throw Error(path + " has another phase grid");
        phases = grid;
        points.insert(points.end(), more.begin(), more.end());
    }
    if (points.empty()) throw Error("no ISF file given");
    return points;
}

int run_linearity(const std::vector<std::string>& args, std::ostream& out) {
    const Options options = parse_options(args, {"isf", "label", "half"}, {});
    int phases = 0;
    const auto points = read_isf_files(options.text("isf"), phases);
    std::vector<double> difference, reference;
    for (const IsfPoint& point : points) {
        if (point.label != options.text("half") || point.zero) continue;
        const double full = isf_at(points, options.text("label"), point.phase);
        difference.push_back(point.h - full);
        reference.push_back(full);
    }
    if (difference.empty()) throw Error("no ISF point of " + options.text("half"));
    print_figure(out, "isf_linearity_pct", 100.0 * rms(difference) / rms(reference), 3);
    print_figure(out, "isf_linearity_points", static_cast<double>(difference.size()), 0);
    return 0;
}

int run_ring_noise(const std::vector<std::string>& args, std::ostream& out) {
    const Options options = parse_options(args, {"isf", "devices", "noise", "frequency", "out"}, {});
    int phases = 0;
    const auto points = read_isf_files(options.text("isf"), phases);
    std::ifstream device_file(options.text("devices"));
    if (!device_file) throw Error("cannot open device list " + options.text("devices"));
    const auto devices = parse_devices(device_file, options.text("devices"));
    const double f_out = options.number("frequency");
    if (!(f_out > 0.0)) throw Error("--frequency must be positive");

    // noise tables, one a held drain node and phase
    std::map<std::string, std::vector<NoiseTable>> tables;
    std::vector<double> grid;
    for (const NoiseDevice& device : devices) {
        if (tables.count(device.drain)) continue;
        auto& list = tables[device.drain];
        for (int k = 0; k < phases; ++k) {
            list.push_back(read_noise_table(options.text("noise") + "/" + device.drain + "_" + std::to_string(k) + ".txt"));
            if (grid.empty()) grid = list.back().columns.front();
            if (list.back().columns.front() != grid) throw Error("noise tables on different frequency grids");
        }
    }
    if (grid.front() > 1e4 * (1 + 1e-9) || grid.back() < 1e9 * (1 - 1e-9))
        throw Error("the noise grid does not cover 1e4 to 1e9 Hz");

    std::map<std::string, std::vector<double>> groups;
    auto h_of = [&](const std::string& node) {
        return is_rail(node) ? std::vector<double>(static_cast<std::size_t>(phases), 0.0) : isf_of(points, node, phases);
    };
    for (const NoiseDevice& device : devices) {
        const auto drain = h_of(device.drain);
        const auto source = h_of(device.source);
        std::vector<double> h;
        for (int k = 0; k < phases; ++k) h.push_back(drain[k] - source[k]);
        DeviceNoise noise;
        for (const NoiseTable& table : tables.at(device.drain)) {
            noise.white.push_back(table.column("w_" + device.name));
            noise.flicker.push_back(table.column("f_" + device.name));

            // the white part is the device's total less its flicker part, so rounding can leave it
            // a hair below zero where flicker is all there is
            for (std::size_t i = 0; i < grid.size(); ++i) {
                double& white = noise.white.back()[i];
                if (white < 0.0 && -white <= 1e-9 * noise.flicker.back()[i]) white = 0.0;
            }
        }
        const auto spectrum = timing_noise(h, noise, grid, device.count);
        auto& sum = groups[device.group];
        sum.resize(grid.size(), 0.0);
        for (std::size_t i = 0; i < grid.size(); ++i) sum[i] += spectrum[i];
        print_figure(out, "ring_device_" + device.name + "_1mhz_fs2_per_hz", log_interpolate(grid, spectrum, 1e6) * 1e30, 6);
    }

    std::vector<double> total(grid.size(), 0.0);
    for (const auto& [group, spectrum] : groups)
        for (std::size_t i = 0; i < grid.size(); ++i) {
            if (!(spectrum[i] > 0.0) || !std::isfinite(spectrum[i]))
                throw Error("the " + group + " spectrum is not positive at " + format(grid[i]) + " Hz");
            total[i] += spectrum[i];
        }

    // noise file
    std::ofstream file(options.text("out"));
    if (!file) throw Error("cannot write " + options.text("out"));
    file << "# free-running ring's timing noise, an estimate from its ISF and .noise at " << phases
         << " bias points (schematic)\n";
    file << "noise.frequency_hz =";
    for (double f : grid) file << " " << format(f);
    file << "\n";
    for (const auto& [group, spectrum] : groups) {
        file << "noise." << group << ".vco_time =";
        for (double s : spectrum) file << " " << format(s);
        file << "\n";
    }
    file << "noise.ring_frequency_hz = " << format(f_out) << "\n";
    if (!file) throw Error("cannot write " + options.text("out"));

    // figures, timing in fs^2/Hz
    for (const auto& [group, spectrum] : groups) {
        print_figure(out, group + "_1mhz_fs2_per_hz", log_interpolate(grid, spectrum, 1e6) * 1e30, 6);
        print_figure(out, group + "_10mhz_fs2_per_hz", log_interpolate(grid, spectrum, 1e7) * 1e30, 6);
    }
    print_figure(out, "ring_pn_1mhz_dbc", phase_noise_dbc(log_interpolate(grid, total, 1e6), f_out), 2);
    print_figure(out, "ring_pn_10mhz_dbc", phase_noise_dbc(log_interpolate(grid, total, 1e7), f_out), 2);

    // free-running jitter over 100 kHz to 100 MHz, for reference only (the loop shapes it)
    std::vector<double> band_f = {1e5}, band_s = {log_interpolate(grid, total, 1e5)};
    for (std::size_t i = 0; i < grid.size(); ++i)
        if (grid[i] > 1e5 * (1 + 1e-9) && grid[i] < 1e8 * (1 - 1e-9)) {
            band_f.push_back(grid[i]);
            band_s.push_back(total[i]);
        }
    band_f.push_back(1e8);
    band_s.push_back(log_interpolate(grid, total, 1e8));
    double variance = 0.0;
    for (std::size_t i = 1; i < band_f.size(); ++i)
        variance += power_law_area(band_f[i - 1], band_s[i - 1], band_f[i], band_s[i]);
    print_figure(out, "ring_free_jitter_fs", std::sqrt(variance) * 1e15, 2);
    print_figure(out, "ring_frequency_hz", f_out, 0);
    return 0;
}

}  // namespace

int run_isf(const std::vector<std::string>& args, std::ostream& out, std::ostream&) {
    if (args.front() == "isf-plan") return run_plan(args, out);
    if (args.front() == "isf-linearity") return run_linearity(args, out);
    if (args.front() == "ring-noise") return run_ring_noise(args, out);
    return run_isf_deck(args, out);
}

}  // namespace measure
