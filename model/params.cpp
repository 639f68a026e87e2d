#include "model/params.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>

namespace model {

namespace {

enum class Shape { word, scalar, list, four };

struct Key {
    Shape shape;
    std::function<void(Params&, const std::vector<std::string>&, const std::vector<double>&)> store;
    std::array<double, 4> Params::*four = nullptr;
    std::array<bool, 4> Params::*known = nullptr;
};

double number(const std::string& text, const std::string& where) {
    const char* begin = text.c_str();
    char* end = nullptr;
    errno = 0;
    const double value = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno == ERANGE || !std::isfinite(value))
        throw Error(where + ": '" + text + "' is not a number");
    return value;
}

std::map<std::string, Key> key_table() {
    std::map<std::string, Key> keys;
    auto scalar = [&](const std::string& name, double Params::*field) {
        keys[name] = {Shape::scalar, [field](Params& p, const auto&, const std::vector<double>& v) { p.*field = v[0]; }};
    };
    auto list = [&](const std::string& name, std::vector<double> Params::*field) {
        keys[name] = {Shape::list, [field](Params& p, const auto&, const std::vector<double>& v) { p.*field = v; }};
    };
    auto four = [&](const std::string& name, std::array<double, 4> Params::*field,
                    std::array<bool, 4> Params::*known) { keys[name] = {Shape::four, nullptr, field, known}; };

    keys["corner"] = {Shape::word, [](Params& p, const std::vector<std::string>& w, const auto&) { p.corner = w[0]; }};
    scalar("temp_c", &Params::temp_c);
    scalar("vdd_v", &Params::vdd_v);
    scalar("fref_hz", &Params::fref_hz);
    scalar("filter.r_ohm", &Params::r_ohm);
    scalar("filter.c_f", &Params::c_f);
    scalar("filter.c1_f", &Params::c1_f);
    list("filter.leak_v", &Params::leak_v);
    list("filter.leak_vctrl_a", &Params::leak_vctrl_a);
    list("filter.leak_vint_a", &Params::leak_vint_a);
    list("ring.vctrl_v", &Params::ring_vctrl_v);
    for (int band = 0; band < band_count; ++band)
        keys["ring.band_hz." + std::to_string(band)] = {Shape::list,
                                                        [band](Params& p, const auto&, const std::vector<double>& v) {
                                                            p.ring_band_hz[band] = v;
                                                            p.ring_band_known[band] = true;
                                                        }};
    list("pump.codes", &Params::pump_codes);
    list("pump.iup_a", &Params::pump_iup_a);
    list("pump.idn_a", &Params::pump_idn_a);
    scalar("pump.gain_a", &Params::pump_gain_a);
    scalar("pump.lock_s", &Params::pump_lock_s);
    scalar("pump.delay_s", &Params::pump_delay_s);
    scalar("fd.charge_c", &Params::fd_charge_c);
    keys["div.m"] = {Shape::list, [](Params&, const auto&, const auto&) {}};
    four("div.delay_s", &Params::div_delay_s, &Params::div_known);
    four("div.iq_s", &Params::div_iq_s, &Params::div_known);
    scalar("sampler.delay_s", &Params::sampler_delay_s);
    scalar("bias.vmid_v", &Params::vmid_v);
    list("bias.vmid_t_s", &Params::vmid_t_s);
    list("bias.vmid_v_s", &Params::vmid_v_s);
    scalar("bias.start_s", &Params::bias_start_s);
    scalar("bias.icp_r_v", &Params::icp_r_v);
    four("exit.edge_s", &Params::exit_edge_s, &Params::exit_known);
    four("exit.charge_c", &Params::exit_charge_c, &Params::exit_known);
    four("exit.lead_s", &Params::exit_lead_s, &Params::exit_known);
    return keys;
}

// keys that a partial set may leave out
bool optional_key(const std::string& key, Coverage coverage) {
    if (key == "div.m" || key == "filter.leak_v") return true;
    if (coverage == Coverage::full) return false;
    return key.compare(0, 13, "ring.band_hz.") == 0 || key == "bias.vmid_v" || key == "bias.vmid_t_s" ||
           key == "bias.vmid_v_s" || key == "bias.start_s";
}

std::string trim(const std::string& text) {
    const auto begin = text.find_first_not_of(" \t\r");
    if (begin == std::string::npos) return "";
    const auto end = text.find_last_not_of(" \t\r");
    return text.substr(begin, end - begin + 1);
}

void require(bool condition, const std::string& source, const std::string& what) {
    if (!condition) throw Error(source + ": " + what);
}

bool ascending(const std::vector<double>& values) {
    for (std::size_t k = 1; k < values.size(); ++k)
        if (!(values[k] > values[k - 1])) return false;
    return true;
}

void validate(const Params& p, const std::string& source) {
    require(p.vdd_v > 0.0, source, "vdd_v must be positive");
    require(p.fref_hz > 0.0, source, "fref_hz must be positive");
    require(p.temp_c > -273.15, source, "temp_c is below absolute zero");
    require(p.r_ohm > 0.0 && p.c_f > 0.0 && p.c1_f > 0.0, source, "filter values must be positive");

    if (p.leak_v.empty()) {
        require(p.leak_vctrl_a.size() == 1 && p.leak_vint_a.size() == 1, source,
                "without filter.leak_v each leakage takes one value");
    } else {
        require(ascending(p.leak_v), source, "filter.leak_v must be ascending");
        require(p.leak_v.front() > 0.0 && p.leak_v.back() < p.vdd_v, source, "filter.leak_v must lie between the rails");
        require(p.leak_vctrl_a.size() == p.leak_v.size() && p.leak_vint_a.size() == p.leak_v.size(), source,
                "filter.leak_vctrl_a and filter.leak_vint_a need one value for each of filter.leak_v");
    }

    require(p.ring_vctrl_v.size() >= 2, source, "ring.vctrl_v needs at least two points");
    require(ascending(p.ring_vctrl_v), source, "ring.vctrl_v must be ascending");
    int bands = 0;
    for (int band = 0; band < band_count; ++band) {
        if (!p.ring_band_known[band]) continue;
        ++bands;
        const auto& curve = p.ring_band_hz[band];
        const std::string key = "ring.band_hz." + std::to_string(band);
        require(curve.size() == p.ring_vctrl_v.size(), source, key + " has " + std::to_string(curve.size()) +
                                                                   " points, ring.vctrl_v has " +
                                                                   std::to_string(p.ring_vctrl_v.size()));
        require(curve.front() > 0.0, source, key + " must be positive");
        require(ascending(curve), source, key + " must rise with VCTRL");
    }
    require(bands > 0, source, "no ring.band_hz key");

    require(!p.pump_codes.empty(), source, "pump.codes is empty");
    require(ascending(p.pump_codes), source, "pump.codes must be ascending");
    for (double code : p.pump_codes)
        require(code >= 0.0 && code <= 31.0 && code == std::floor(code), source, "pump.codes must be integers 0 to 31");
    require(p.pump_iup_a.size() == p.pump_codes.size() && p.pump_idn_a.size() == p.pump_codes.size(), source,
            "pump.iup_a and pump.idn_a need one value for each of pump.codes");
    for (std::size_t k = 0; k < p.pump_codes.size(); ++k)
        require(p.pump_iup_a[k] > 0.0 && p.pump_idn_a[k] > 0.0, source, "pump currents must be positive");
    require(p.pump_codes.front() <= 16.0 && p.pump_codes.back() >= 16.0, source, "pump.codes must span code 16");
    // offset is REF minus CK_i, so a late REF (a fast ring) must give a negative charge
    require(p.pump_gain_a < 0.0, source, "pump.gain_a must be negative (charge per second of REF minus CK_i)");
    require(p.pump_delay_s >= 0.0, source, "pump.delay_s must not be negative");
    require(std::fabs(p.pump_lock_s) < 0.5 / p.fref_hz, source, "pump.lock_s is beyond half a reference period");

    require(p.fd_charge_c != 0.0, source, "fd.charge_c must not be zero");
    for (int k = 0; k < 4; ++k) {
        if (!p.div_known[k]) continue;
        require(p.div_delay_s[k] >= 0.0, source, "div.delay_s must not be negative");
        require(p.div_iq_s[k] > 0.0 && p.div_iq_s[k] < 0.5 / p.fref_hz, source,
                "div.iq_s must lie within half a reference period");
    }
    require(p.sampler_delay_s >= 0.0 && p.sampler_delay_s < 1.0 / p.fref_hz, source,
            "sampler.delay_s must lie within one reference period");

    if (p.vmid_known) {
        require(p.vmid_v > 0.0 && p.vmid_v < p.vdd_v, source, "bias.vmid_v must lie between the rails");
        require(p.vmid_t_s.size() >= 2, source, "bias.vmid_t_s needs at least two points");
        require(p.vmid_t_s.size() == p.vmid_v_s.size(), source, "bias.vmid_t_s and bias.vmid_v_s differ in length");
        require(p.vmid_t_s.front() == 0.0, source, "bias.vmid_t_s must start at 0");
        require(ascending(p.vmid_t_s), source, "bias.vmid_t_s must be ascending");
        require(p.bias_start_s >= 0.0, source, "bias.start_s must not be negative");
    }
    require(p.icp_r_v > 0.0, source, "bias.icp_r_v must be positive");
    for (int k = 0; k < 4; ++k) {
        if (!p.exit_known[k]) continue;
        require(std::fabs(p.exit_edge_s[k]) < 0.5 / p.fref_hz && std::fabs(p.exit_lead_s[k]) < 0.5 / p.fref_hz,
                source, "exit.edge_s and exit.lead_s must lie within half a reference period");
    }
}

}  // namespace

Params parse_params(const std::string& text, const std::string& source, Coverage coverage) {
    const auto keys = key_table();
    struct Line {
        std::string where;
        std::vector<std::string> words;
    };
    std::map<std::string, Line> lines_of;
    std::vector<std::string> order;

    std::istringstream lines(text);
    std::string line;
    int number_of_line = 0;
    while (std::getline(lines, line)) {
        ++number_of_line;
        const std::string where = source + ":" + std::to_string(number_of_line);
        const auto hash = line.find('#');
        if (hash != std::string::npos) line.erase(hash);
        line = trim(line);
        if (line.empty()) continue;

        const auto equals = line.find('=');
        if (equals == std::string::npos) throw Error(where + ": no '=' in '" + line + "'");
        const std::string key = trim(line.substr(0, equals));
        if (!keys.count(key)) throw Error(where + ": unknown key '" + key + "'");
        if (lines_of.count(key)) throw Error(where + ": key '" + key + "' is repeated");

        std::vector<std::string> words;
        std::istringstream fields(line.substr(equals + 1));
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.empty()) throw Error(where + ": key '" + key + "' has no value");
        lines_of[key] = {where, words};
        order.push_back(key);
    }

    // The standby exit is either given whole or left out whole: a run that judges no relock
    // characterises no exit.
    const bool no_exit = !lines_of.count("exit.edge_s") && !lines_of.count("exit.charge_c") && !lines_of.count("exit.lead_s");
    for (const auto& [key, entry] : keys) {
        if (no_exit && key.compare(0, 5, "exit.") == 0) continue;
        if (!lines_of.count(key) && !optional_key(key, coverage))
            throw Error(source + ": key '" + key + "' is missing");
    }

    // the divider figures belong to the M that div.m lists, 4 to 7 when it is absent
    std::vector<int> ms = {4, 5, 6, 7};
    if (lines_of.count("div.m")) {
        const Line& entry = lines_of["div.m"];
        ms.clear();
        for (const auto& word : entry.words) {
            const double m = number(word, entry.where);
            if (m != std::floor(m) || m < 4.0 || m > 7.0 || (!ms.empty() && m <= ms.back()))
                throw Error(entry.where + ": div.m must list M from 4 to 7 in ascending order");
            ms.push_back(static_cast<int>(m));
        }
        if (coverage == Coverage::full && ms.size() != 4)
            throw Error(entry.where + ": a full parameter set gives the dividers at every M from 4 to 7");
    }

    Params params;
    for (const auto& key : order) {
        const Key& entry = keys.at(key);
        const Line& found = lines_of[key];
        const auto& words = found.words;
        const Shape shape = entry.shape;
        if ((shape == Shape::word || shape == Shape::scalar) && words.size() != 1)
            throw Error(found.where + ": key '" + key + "' takes one value, not " + std::to_string(words.size()));
        if (shape == Shape::four && words.size() != ms.size())
            throw Error(found.where + ": key '" + key + "' takes " + std::to_string(ms.size()) +
                        " values (one for each M of div.m), not " + std::to_string(words.size()));

        std::vector<double> values;
        if (shape != Shape::word)
            for (const auto& word : words) values.push_back(number(word, found.where));
        if (shape == Shape::four) {
            for (std::size_t k = 0; k < ms.size(); ++k) {
                (params.*entry.four)[ms[k] - 4] = values[k];
                (params.*entry.known)[ms[k] - 4] = true;
            }
        } else {
            entry.store(params, words, values);
        }
    }

    const int vmid_keys = static_cast<int>(lines_of.count("bias.vmid_v") + lines_of.count("bias.vmid_t_s") +
                                           lines_of.count("bias.vmid_v_s") + lines_of.count("bias.start_s"));
    if (vmid_keys != 0 && vmid_keys != 4)
        throw Error(source + ": bias.vmid_v, bias.vmid_t_s, bias.vmid_v_s and bias.start_s go together");
    params.vmid_known = vmid_keys == 4;

    validate(params, source);
    return params;
}

Params read_params(const std::string& path, Coverage coverage) {
    std::ifstream file(path);
    if (!file) throw Error("cannot read parameter file " + path);
    std::stringstream text;
    text << file.rdbuf();
    if (file.bad()) throw Error("read error on parameter file " + path);
    return parse_params(text.str(), path, coverage);
}

namespace {

void put(std::ostream& out, const std::string& key, const std::vector<double>& values) {
    out << key << " =";
    char text[32];
    for (double value : values) {
        std::snprintf(text, sizeof text, " %.9g", value);
        out << text;
    }
    out << "\n";
}

}  // namespace

void print_params(std::ostream& out, const Params& p) {
    out << "corner = " << p.corner << "\n";
    put(out, "temp_c", {p.temp_c});
    put(out, "vdd_v", {p.vdd_v});
    put(out, "fref_hz", {p.fref_hz});
    put(out, "filter.r_ohm", {p.r_ohm});
    put(out, "filter.c_f", {p.c_f});
    put(out, "filter.c1_f", {p.c1_f});
    if (!p.leak_v.empty()) put(out, "filter.leak_v", p.leak_v);
    put(out, "filter.leak_vctrl_a", p.leak_vctrl_a);
    put(out, "filter.leak_vint_a", p.leak_vint_a);
    put(out, "ring.vctrl_v", p.ring_vctrl_v);
    for (int band = 0; band < band_count; ++band)
        if (p.ring_band_known[band]) put(out, "ring.band_hz." + std::to_string(band), p.ring_band_hz[band]);
    put(out, "pump.codes", p.pump_codes);
    put(out, "pump.iup_a", p.pump_iup_a);
    put(out, "pump.idn_a", p.pump_idn_a);
    put(out, "pump.gain_a", {p.pump_gain_a});
    put(out, "pump.lock_s", {p.pump_lock_s});
    put(out, "pump.delay_s", {p.pump_delay_s});
    put(out, "fd.charge_c", {p.fd_charge_c});
    std::vector<double> ms, delays, iqs, edges, charges, leads;
    for (int k = 0; k < 4; ++k)
        if (p.div_known[k]) {
            ms.push_back(4 + k);
            delays.push_back(p.div_delay_s[k]);
            iqs.push_back(p.div_iq_s[k]);
            edges.push_back(p.exit_edge_s[k]);
            charges.push_back(p.exit_charge_c[k]);
            leads.push_back(p.exit_lead_s[k]);
        }
    if (ms.size() != 4) put(out, "div.m", ms);
    put(out, "div.delay_s", delays);
    put(out, "div.iq_s", iqs);
    put(out, "sampler.delay_s", {p.sampler_delay_s});
    if (p.vmid_known) {
        put(out, "bias.vmid_v", {p.vmid_v});
        put(out, "bias.vmid_t_s", p.vmid_t_s);
        put(out, "bias.vmid_v_s", p.vmid_v_s);
        put(out, "bias.start_s", {p.bias_start_s});
    }
    put(out, "bias.icp_r_v", {p.icp_r_v});
    put(out, "exit.edge_s", edges);
    put(out, "exit.charge_c", charges);
    put(out, "exit.lead_s", leads);
}

double Params::leak_at(const std::vector<double>& currents, double v) const {
    double current = currents.front();
    if (leak_v.size() >= 2) {
        std::size_t k = 0;
        while (k + 2 < leak_v.size() && v > leak_v[k + 1]) ++k;
        const double t = (v - leak_v[k]) / (leak_v[k + 1] - leak_v[k]);
        current = currents[k] + t * (currents[k + 1] - currents[k]);
    }
    if ((v >= vdd_v && current > 0.0) || (v <= 0.0 && current < 0.0)) return 0.0;
    return current;
}

}  // namespace model
