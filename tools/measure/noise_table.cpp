#include "measure/noise_table.hpp"

#include <cctype>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <sstream>

#include "measure/wave.hpp"

namespace measure {

namespace {

std::string lower(std::string text) {
    for (char& c : text) c = static_cast<char>(std::tolower(static_cast<unsigned char>(c)));
    return text;
}

bool parse_value(const std::string& text, double& value) {
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

}  // namespace

const std::vector<double>& NoiseTable::column(const std::string& name) const {
    for (std::size_t i = 0; i < names.size(); ++i)
        if (lower(names[i]) == lower(name)) return columns[i];
    throw Error("no vector '" + name + "' in the noise table");
}

NoiseTable parse_noise_table(std::istream& in, const std::string& source) {
    NoiseTable table;
    std::string line;
    int line_number = 0;
    while (std::getline(in, line)) {
        ++line_number;
        std::istringstream words(line);
        std::vector<std::string> tokens;
        for (std::string word; words >> word;) tokens.push_back(word);
        if (tokens.empty()) continue;
        const std::string where = source + ":" + std::to_string(line_number) + ": ";

        // header
        if (table.names.empty()) {
            if (lower(tokens.front()) != "frequency") throw Error(where + "expected a header starting with frequency");
            if (tokens.size() < 2) throw Error(where + "no vector besides frequency");
            table.names = tokens;
            table.columns.assign(tokens.size(), {});
            continue;
        }

        // data row
        if (tokens.size() != table.names.size())
            throw Error(where + std::to_string(tokens.size()) + " values, expected " +
                        std::to_string(table.names.size()));
        for (std::size_t i = 0; i < tokens.size(); ++i) {
            double value = 0.0;
            if (!parse_value(tokens[i], value)) throw Error(where + "cannot read '" + tokens[i] + "' as a number");
            table.columns[i].push_back(value);
        }
        const auto& f = table.columns.front();
        if (!(f.back() > 0.0) || (f.size() > 1 && !(f.back() > f[f.size() - 2])))
            throw Error(where + "the frequency does not rise");
    }
    if (in.bad()) throw Error("read error in " + source);
    if (table.names.empty()) throw Error(source + ": empty noise table");
    if (table.frequency().size() < 2) throw Error(source + ": fewer than two frequencies");
    return table;
}

NoiseTable read_noise_table(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open noise table " + path);
    return parse_noise_table(file, path);
}

}  // namespace measure
