#include "tables/limits.hpp"

#include <cmath>
#include <fstream>
#include <iterator>
#include <map>

#include <toml++/toml.hpp>

namespace tables {

namespace {

// One line of the text, without its line end, to quote in a parse error
std::string line_of(const std::string& text, toml::source_index line) {
    size_t start = 0;
    for (toml::source_index number = 1; number < line && start < text.size(); ++number) {
        start = text.find('\n', start);
        start = start == std::string::npos ? text.size() : start + 1;
    }
    if (start >= text.size()) return "";
    std::string result = text.substr(start, text.find('\n', start) - start);
    if (!result.empty() && result.back() == '\r') result.pop_back();
    return result;
}

toml::table parse_document(std::istream& input, const std::string& source) {
    std::string text{std::istreambuf_iterator<char>(input), std::istreambuf_iterator<char>()};
    if (input.bad()) throw LimitsError(source + ": read error");

    try {
        return toml::parse(text, source);
    } catch (const toml::parse_error& error) {
        toml::source_index line = error.source().begin.line;
        std::string message = source + ":" + std::to_string(line) + ": " + std::string(error.description());
        std::string quoted = line_of(text, line);
        if (!quoted.empty()) message += " in: " + quoted;
        throw LimitsError(message);
    }
}

// key lookups with type checks
const toml::node& require(const toml::table& table, const std::string& key, const std::string& context) {
    const toml::node* node = table.get(key);
    if (!node) throw LimitsError(context + ": missing key '" + key + "'");
    return *node;
}

std::string text_value(const toml::table& table, const std::string& key, const std::string& context) {
    const auto* value = require(table, key, context).as_string();
    if (!value) throw LimitsError(context + ": key '" + key + "' must be a string");
    return value->get();
}

// TOML keeps integers apart from floats, and the limits file writes whole temperatures as
// integers (temp = 25), so both are read as numbers. toml++ also reads nan and inf, which no
// corner can use, so they are refused here.
double number_value(const toml::table& table, const std::string& key, const std::string& context) {
    const toml::node& node = require(table, key, context);
    double result = 0;
    if (const auto* real = node.as_floating_point())
        result = real->get();
    else if (const auto* whole = node.as_integer())
        result = static_cast<double>(whole->get());
    else
        throw LimitsError(context + ": key '" + key + "' must be a number");
    if (!std::isfinite(result)) throw LimitsError(context + ": key '" + key + "' must be finite");
    return result;
}

const toml::table& table_value(const toml::table& table, const std::string& key, const std::string& context) {
    const auto* value = require(table, key, context).as_table();
    if (!value) throw LimitsError(context + ": key '" + key + "' must be a table");
    return *value;
}

}  // namespace

Corner parse_corner(std::istream& text, const std::string& source, const std::string& corner) {
    toml::table document = parse_document(text, source);
    const toml::node* entries = document.get("corner");
    if (!entries) throw LimitsError(source + ": no [[corner]] entries");
    const toml::array* list = entries->as_array();
    if (!list || !list->is_array_of_tables())
        throw LimitsError(source + ": corners must be given as [[corner]] entries");

    const toml::table* entry = nullptr;
    std::string known;
    for (const toml::node& candidate : *list) {
        const toml::table& table = *candidate.as_table();
        std::string name = text_value(table, "name", source + ": [[corner]]");
        known += (known.empty() ? "" : ", ") + name;
        if (name != corner) continue;
        if (entry) throw LimitsError(source + ": corner '" + corner + "' is defined twice");
        entry = &table;
    }
    if (!entry) throw LimitsError(source + ": unknown corner '" + corner + "' (known: " + known + ")");

    std::string context = source + ": corner '" + corner + "'";
    Corner result;
    result.name = corner;
    result.process = text_value(*entry, "process", context);
    result.vdd = number_value(*entry, "vdd", context);
    result.temp = number_value(*entry, "temp", context);
    const toml::table& params = table_value(*entry, "params", context);
    result.rfactor = number_value(params, "rfactor", context + " params");
    result.cfactor = number_value(params, "cfactor", context + " params");
    result.cwire = number_value(params, "cwire", context + " params");
    result.vtsigma = number_value(params, "vtsigma", context + " params");
    if (!(result.vdd > 0.3 && result.vdd < 1.5)) throw LimitsError(context + ": vdd out of range");
    return result;
}

Corner load_corner(const std::string& path, const std::string& corner) {
    std::ifstream file(path);
    if (!file) throw LimitsError("cannot open " + path);
    return parse_corner(file, path, corner);
}

std::string model_card(const std::string& pdk_root, const std::string& process) {
    static const std::map<std::string, std::string> cards = {
        {"tt", "7nm_TT.pm"}, {"ss", "7nm_SS.pm"}, {"ff", "7nm_FF.pm"}};
    auto found = cards.find(process);
    if (found == cards.end()) throw LimitsError("no ASAP7 model card for process '" + process + "'");
    return pdk_root + "/asap7/models/ngspice/" + found->second;
}

}  // namespace tables
