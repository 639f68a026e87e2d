#include "measure/wave.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

namespace measure {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

std::vector<std::string> split(const std::string& line) {
    std::istringstream stream(line);
    std::vector<std::string> tokens;
    std::string token;
    while (stream >> token) tokens.push_back(token);
    return tokens;
}

bool parse_number(const std::string& token, double& value) {
    const char* begin = token.c_str();
    char* end = nullptr;
    errno = 0;
    value = std::strtod(begin, &end);
    return end != begin && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

// ngspice names a source current either i(vdd) or vdd#branch, depending on how it was asked for
bool same_vector(const std::string& wanted, const std::string& stored) {
    const std::string a = lower(wanted);
    const std::string b = lower(stored);
    if (a == b) return true;
    auto branch = [](const std::string& name) {
        if (name.size() > 3 && name.compare(0, 2, "i(") == 0 && name.back() == ')')
            return name.substr(2, name.size() - 3) + "#branch";
        return name;
    };
    return branch(a) == branch(b);
}

}  // namespace

bool Wave::has(const std::string& name) const {
    for (const auto& stored : names)
        if (same_vector(name, stored)) return true;
    return false;
}

const std::vector<double>& Wave::vector(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (same_vector(name, names[i])) return columns[i];
    std::string known;
    for (const auto& stored : names) known += " " + stored;
    throw Error("no vector '" + name + "' in the wave file (it has:" + known + ")");
}

Wave read_wave(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open wave file " + path);
    return parse_wave(file, path);
}

Wave parse_wave(std::istream& in, const std::string& source) {
    Wave wave;
    std::string line;
    int line_number = 0;

    while (std::getline(in, line)) {
        ++line_number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto tokens = split(line);
        if (tokens.empty()) continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";

        // header
        if (wave.names.empty()) {
            double value = 0.0;
            if (parse_number(tokens.front(), value))
                throw Error(where + "expected a line of vector names (write with set wr_vecnames)");
            if (lower(tokens.front()) != "time")
                throw Error(where + "first vector is '" + tokens.front() + "', expected time");
            if (tokens.size() < 2) throw Error(where + "no vector besides time");
            wave.names = tokens;
            wave.columns.assign(tokens.size(), {});
            continue;
        }

        // data row
        if (tokens.size() != wave.names.size())
            throw Error(where + std::to_string(tokens.size()) + " values, expected " +
                        std::to_string(wave.names.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_number(tokens[i], value))
                throw Error(where + "cannot read '" + tokens[i] + "' as a number");
            wave.columns[i].push_back(value);
        }
        const auto& time = wave.columns.front();
        if (time.size() > 1 && time.back() < time[time.size() - 2])
            throw Error(where + "time goes backwards (more than one sweep in the file?)");
    }

    if (in.bad()) throw Error("read error in " + source);
    if (wave.names.empty()) throw Error(source + ": empty wave file");
    if (wave.time().size() < 2) throw Error(source + ": fewer than two samples");
    return wave;
}

}  // namespace measure
