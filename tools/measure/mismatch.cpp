#include "measure/mismatch.hpp"

#include <algorithm>
#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <set>
#include <sstream>

#include "measure/ring.hpp"
#include "measure/wave.hpp"

namespace measure {

namespace {

std::uint64_t splitmix(std::uint64_t& state) {
    state += 0x9e3779b97f4a7c15ULL;
    std::uint64_t z = state;
    z = (z ^ (z >> 30)) * 0xbf58476d1ce4e5b9ULL;
    z = (z ^ (z >> 27)) * 0x94d049bb133111ebULL;
    return z ^ (z >> 31);
}

std::uint64_t fnv1a(const std::string& text) {
    std::uint64_t hash = 0xcbf29ce484222325ULL;
    for (unsigned char c : text) {
        hash ^= c;
        hash *= 0x100000001b3ULL;
    }
    return hash;
}

std::string lower(std::string text) {
    for (auto& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> words(const std::string& text) {
    std::istringstream in(text);
    std::vector<std::string> result;
    std::string word;
    while (in >> word) result.push_back(word);
    return result;
}

struct Subckt {
    std::string name;    // lower case
    std::string header;  // the .subckt line as written
    std::vector<std::string> body;
};

struct Parsed {
    std::vector<std::string> order;  // top-level text and subcircuits, in file order
    std::map<std::string, Subckt> cells;
    std::vector<std::string> loose;  // lines outside any subcircuit, by index in order
};

// A line of `order` is either "@cell" (a subcircuit) or "=k" (loose line k).
Parsed parse_netlist(const std::string& netlist) {
    Parsed parsed;
    std::istringstream in(netlist);
    std::string line;
    std::vector<std::string> lines;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        if (!line.empty() && line[0] == '+') {
            if (lines.empty()) throw Error("the netlist starts with a continuation line");
            lines.back() += " " + line.substr(1);
        } else {
            lines.push_back(line);
        }
    }

    Subckt* open = nullptr;
    for (const auto& text : lines) {
        const auto fields = words(text);
        const std::string first = fields.empty() ? "" : lower(fields[0]);
        if (first == ".subckt") {
            if (open) throw Error("subcircuit " + open->name + " has no .ends before the next .subckt");
            if (fields.size() < 2) throw Error("a .subckt line has no name");
            const std::string name = lower(fields[1]);
            if (parsed.cells.count(name)) throw Error("subcircuit " + name + " is defined twice");
            open = &parsed.cells[name];
            open->name = name;
            open->header = text;
            parsed.order.push_back("@" + name);
        } else if (first == ".ends") {
            if (!open) throw Error(".ends without .subckt");
            open = nullptr;
        } else if (open) {
            open->body.push_back(text);
        } else {
            parsed.order.push_back("=" + std::to_string(parsed.loose.size()));
            parsed.loose.push_back(text);
        }
    }
    if (open) throw Error("subcircuit " + open->name + " has no .ends");
    return parsed;
}

// the value of key=value among a device line's fields, or -1 when absent
double device_parameter(const std::vector<std::string>& fields, const std::string& key, const std::string& line) {
    double value = -1.0;
    for (std::size_t i = 1; i < fields.size(); ++i) {
        const std::string field = lower(fields[i]);
        if (field.compare(0, key.size() + 1, key + "=") != 0) continue;
        const std::string text = field.substr(key.size() + 1);
        char* end = nullptr;
        errno = 0;
        value = std::strtod(text.c_str(), &end);
        if (end == text.c_str() || *end != '\0' || errno == ERANGE || !(value >= 1.0) || value != std::floor(value))
            throw Error("device line '" + line + "' has " + key + "=" + text + ", not a whole count");
    }
    return value;
}

struct Writer {
    const Parsed& parsed;
    std::uint64_t seed;
    double vtsigma;
    std::vector<MismatchDraw> draws;
    std::vector<std::string> extra;  // uniquified copies, written ahead of the chosen cells
    std::set<std::string> used_names;

    // body of `cell` with draws under `path`; returns the lines
    std::vector<std::string> rewrite(const Subckt& cell, const std::string& path, int depth) {
        if (depth > 16) throw Error("the hierarchy under " + path + " is deeper than 16 levels");
        std::vector<std::string> body;
        for (const auto& line : cell.body) {
            const auto comment = line.find(';');
            const std::string code = line.substr(0, comment);
            const std::string tail = comment == std::string::npos ? "" : " " + line.substr(comment);
            const auto fields = words(code);
            if (fields.empty() || fields[0][0] == '*') {
                body.push_back(line);
                continue;
            }
            const char kind = static_cast<char>(std::tolower(static_cast<unsigned char>(fields[0][0])));
            const std::string instance = lower(fields[0]);
            if (kind == 'n') {
                for (std::size_t i = 1; i < fields.size(); ++i)
                    if (lower(fields[i]).compare(0, 10, "delvtrand=") == 0)
                        throw Error("device line '" + line + "' already has a delvtrand");
                const double nfin = device_parameter(fields, "nfin", line);
                if (nfin < 0) throw Error("device line '" + line + "' has no nfin");
                const double nf = std::max(1.0, device_parameter(fields, "nf", line));
                MismatchDraw draw;
                draw.path = path + "/" + instance;
                draw.fins = static_cast<int>(nfin * nf);
                draw.sigma = vtsigma / std::sqrt(nfin * nf);
                draw.delvtrand = draw.sigma * mismatch_normal(seed, draw.path);
                draws.push_back(draw);
                char value[48];
                std::snprintf(value, sizeof value, " delvtrand=%.6e", draw.delvtrand);
                std::string rewritten = code;
                while (!rewritten.empty() && std::isspace(static_cast<unsigned char>(rewritten.back())))
                    rewritten.pop_back();
                body.push_back(rewritten + value + tail);
            } else if (kind == 'x') {
                if (fields.size() < 2) throw Error("instance line '" + line + "' has no subcircuit");
                std::size_t name_at = fields.size() - 1;
                while (name_at > 1 && fields[name_at].find('=') != std::string::npos) --name_at;
                const std::string sub = lower(fields[name_at]);
                const auto found = parsed.cells.find(sub);
                if (found == parsed.cells.end()) {
                    body.push_back(line);
                    continue;
                }
                const std::string copy = sub + "__" + std::to_string(used_names.size());
                used_names.insert(copy);
                const auto copy_body = rewrite(found->second, path + "/" + instance, depth + 1);
                auto header = words(found->second.header);
                header[1] = copy;
                std::string header_line;
                for (const auto& word : header) header_line += (header_line.empty() ? "" : " ") + word;
                extra.push_back(header_line);
                extra.insert(extra.end(), copy_body.begin(), copy_body.end());
                extra.push_back(".ends " + copy);
                std::string rewritten;
                for (std::size_t i = 0; i < fields.size(); ++i)
                    rewritten += (i ? " " : "") + (i == name_at ? copy : fields[i]);
                body.push_back(rewritten + tail);
            } else {
                body.push_back(line);
            }
        }
        return body;
    }
};

}  // namespace

double mismatch_normal(std::uint64_t seed, const std::string& path) {
    std::uint64_t state = fnv1a(path) ^ (seed * 0xd1b54a32d192ed03ULL);
    splitmix(state);
    const double u1 = (static_cast<double>(splitmix(state) >> 11) + 1.0) * 0x1.0p-53;
    const double u2 = static_cast<double>(splitmix(state) >> 11) * 0x1.0p-53;
    return std::sqrt(-2.0 * std::log(u1)) * std::cos(2.0 * M_PI * u2);
}

MismatchNetlist apply_mismatch(const std::string& netlist, const std::vector<std::string>& cells,
                               std::uint64_t seed, double vtsigma) {
    if (!(vtsigma > 0.0) || vtsigma > 0.2) throw Error("the threshold sigma must lie between 0 and 0.2 V");
    if (cells.empty()) throw Error("no cell is chosen for mismatch");
    const Parsed parsed = parse_netlist(netlist);

    std::set<std::string> chosen;
    for (const auto& cell : cells) {
        const std::string name = lower(cell);
        if (!parsed.cells.count(name)) throw Error("cell " + cell + " is not in the netlist");
        if (!chosen.insert(name).second) throw Error("cell " + cell + " is chosen twice");
    }

    Writer writer{parsed, seed, vtsigma, {}, {}, {}};
    std::map<std::string, std::vector<std::string>> bodies;
    for (const auto& name : chosen) bodies[name] = writer.rewrite(parsed.cells.at(name), name, 0);

    std::ostringstream out;
    for (const auto& line : writer.extra) out << line << "\n";
    for (const auto& item : parsed.order) {
        if (item[0] == '=') {
            out << parsed.loose[std::stoul(item.substr(1))] << "\n";
            continue;
        }
        const Subckt& cell = parsed.cells.at(item.substr(1));
        out << cell.header << "\n";
        for (const auto& line : chosen.count(cell.name) ? bodies.at(cell.name) : cell.body) out << line << "\n";
        out << ".ends " << cell.name << "\n";
    }
    if (writer.draws.empty()) throw Error("the chosen cells hold no device");
    return {out.str(), writer.draws};
}

int run_mismatch(const std::vector<std::string>& args, std::ostream& out, std::ostream&) {
    const Options options = parse_options(args, {"netlist", "cells", "seed", "vtsigma", "out"}, {"draws"});
    const std::string seed_text = options.text("seed");
    char* end = nullptr;
    errno = 0;
    const unsigned long long seed = std::strtoull(seed_text.c_str(), &end, 10);
    if (seed_text.empty() || seed_text[0] == '-' || *end != '\0' || errno == ERANGE)
        throw Error("--seed takes a whole number, not '" + seed_text + "'");

    std::ifstream in(options.text("netlist"));
    if (!in) throw Error("cannot read " + options.text("netlist"));
    std::stringstream text;
    text << in.rdbuf();
    const MismatchNetlist result =
        apply_mismatch(text.str(), words(options.text("cells")), seed, options.number("vtsigma"));

    std::ofstream netlist(options.text("out"));
    netlist << "* threshold mismatch, seed " << seed << ", written by pll_measure mismatch\n" << result.text;
    if (!netlist) throw Error("cannot write " + options.text("out"));
    if (options.has("draws")) {
        std::ofstream draws(options.text("draws"));
        draws << "# path fins sigma_v delvtrand_v\n";
        for (const auto& draw : result.draws)
            draws << draw.path << " " << draw.fins << " " << draw.sigma << " " << draw.delvtrand << "\n";
        if (!draws) throw Error("cannot write " + options.text("draws"));
    }

    double largest = 0.0;
    for (const auto& draw : result.draws) largest = std::max(largest, std::abs(draw.delvtrand / draw.sigma));
    print_figure(out, "devices", static_cast<double>(result.draws.size()), 0);
    print_figure(out, "vtsigma_mv", options.number("vtsigma") * 1e3, 3);
    print_figure(out, "largest_draw_sigmas", largest, 3);
    return 0;
}

}  // namespace measure
