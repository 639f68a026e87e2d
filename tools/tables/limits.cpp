#include "tables/limits.hpp"

#include <cctype>
#include <cstdlib>
#include <fstream>
#include <map>
#include <vector>

namespace tables {

namespace {

// Just the TOML that the limits file uses: key = value lines, [[array]] headers, and
// one-line values (strings, numbers, booleans, arrays, inline tables).
struct Value {
    enum Kind { String, Number, Boolean, Array, Table } kind = String;
    std::string text;
    double number = 0;
    bool flag = false;
    std::vector<std::string> keys;
    std::vector<Value> items;

    explicit Value(Kind kind_of = String) : kind(kind_of) {}

    const Value* find(const std::string& key) const {
        for (size_t i = 0; i < keys.size(); ++i)
            if (keys[i] == key) return &items[i];
        return nullptr;
    }
};

struct Document {
    Value root{Value::Table};
    std::map<std::string, std::vector<Value>> arrays;
};

class LineParser {
public:
    LineParser(const std::string& line, const std::string& where) : line_(line), where_(where) {}

    void skip_space() {
        while (pos_ < line_.size() && (line_[pos_] == ' ' || line_[pos_] == '\t')) ++pos_;
    }

    bool at_end_of_content() {
        skip_space();
        return pos_ >= line_.size() || line_[pos_] == '#';
    }

    bool accept(char c) {
        skip_space();
        if (pos_ < line_.size() && line_[pos_] == c) {
            ++pos_;
            return true;
        }
        return false;
    }

    void expect(char c) {
        if (!accept(c)) fail(std::string("expected '") + c + "'");
    }

    std::string key() {
        skip_space();
        size_t start = pos_;
        while (pos_ < line_.size() &&
               (std::isalnum(static_cast<unsigned char>(line_[pos_])) || line_[pos_] == '_' || line_[pos_] == '-'))
            ++pos_;
        if (pos_ == start) fail("expected a key");
        return line_.substr(start, pos_ - start);
    }

    Value value() {
        skip_space();
        if (pos_ >= line_.size()) fail("missing value");
        char c = line_[pos_];
        if (c == '"') return string_value();
        if (c == '[') return array_value();
        if (c == '{') return table_value();
        if (line_.compare(pos_, 4, "true") == 0) return boolean_value(true, 4);
        if (line_.compare(pos_, 5, "false") == 0) return boolean_value(false, 5);
        return number_value();
    }

    [[noreturn]] void fail(const std::string& what) const {
        throw LimitsError(where_ + ": " + what + " in: " + line_);
    }

private:
    Value string_value() {
        Value result{Value::String};
        ++pos_;
        while (pos_ < line_.size() && line_[pos_] != '"') {
            char c = line_[pos_++];
            if (c == '\\') {
                if (pos_ >= line_.size()) break;
                char escaped = line_[pos_++];
                switch (escaped) {
                    case '"': result.text += '"'; break;
                    case '\\': result.text += '\\'; break;
                    case 'n': result.text += '\n'; break;
                    case 't': result.text += '\t'; break;
                    default: fail(std::string("unsupported escape \\") + escaped);
                }
            } else {
                result.text += c;
            }
        }
        if (pos_ >= line_.size()) fail("unterminated string");
        ++pos_;
        return result;
    }

    Value boolean_value(bool flag, size_t length) {
        Value result{Value::Boolean};
        result.flag = flag;
        pos_ += length;
        return result;
    }

    Value number_value() {
        size_t start = pos_;
        std::string digits;
        while (pos_ < line_.size()) {
            char c = line_[pos_];
            if (std::isdigit(static_cast<unsigned char>(c)) || c == '.' || c == 'e' || c == 'E' || c == '+' ||
                c == '-') {
                digits += c;
            } else if (c != '_') {
                break;
            }
            ++pos_;
        }
        if (digits.empty()) fail("cannot read a value");
        char* end = nullptr;
        double number = std::strtod(digits.c_str(), &end);
        if (end != digits.c_str() + digits.size()) {
            pos_ = start;
            fail("bad number '" + digits + "'");
        }
        Value result{Value::Number};
        result.number = number;
        return result;
    }

    Value array_value() {
        Value result{Value::Array};
        ++pos_;
        if (accept(']')) return result;
        do {
            result.items.push_back(value());
        } while (accept(','));
        expect(']');
        return result;
    }

    Value table_value() {
        Value result{Value::Table};
        ++pos_;
        if (accept('}')) return result;
        do {
            std::string name = key();
            expect('=');
            if (result.find(name)) fail("duplicate key '" + name + "'");
            result.keys.push_back(name);
            result.items.push_back(value());
        } while (accept(','));
        expect('}');
        return result;
    }

    const std::string& line_;
    std::string where_;
    size_t pos_ = 0;
};

Document parse_document(std::istream& text, const std::string& source) {
    Document document;
    Value* current = &document.root;
    std::string line;
    int number = 0;
    while (std::getline(text, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        LineParser parser(line, source + ":" + std::to_string(number));
        if (parser.at_end_of_content()) continue;

        if (parser.accept('[')) {
            if (!parser.accept('[')) parser.fail("only [[array]] headers are supported");
            std::string name = parser.key();
            parser.expect(']');
            parser.expect(']');
            if (!parser.at_end_of_content()) parser.fail("text after header");
            auto& entries = document.arrays[name];
            entries.push_back(Value{Value::Table});
            current = &entries.back();
            continue;
        }

        std::string name = parser.key();
        parser.expect('=');
        Value value = parser.value();
        if (!parser.at_end_of_content()) parser.fail("text after value");
        if (current->find(name)) parser.fail("duplicate key '" + name + "'");
        current->keys.push_back(name);
        current->items.push_back(std::move(value));
    }
    if (text.bad()) throw LimitsError(source + ": read error");
    return document;
}

const Value& require(const Value& table, const std::string& key, Value::Kind kind, const std::string& context) {
    static const char* kind_names[] = {"a string", "a number", "a boolean", "an array", "a table"};
    const Value* value = table.find(key);
    if (!value) throw LimitsError(context + ": missing key '" + key + "'");
    if (value->kind != kind) throw LimitsError(context + ": key '" + key + "' must be " + kind_names[kind]);
    return *value;
}

}  // namespace

Corner parse_corner(std::istream& text, const std::string& source, const std::string& corner) {
    Document document = parse_document(text, source);
    auto found = document.arrays.find("corner");
    if (found == document.arrays.end()) throw LimitsError(source + ": no [[corner]] entries");

    const Value* entry = nullptr;
    std::string known;
    for (const Value& candidate : found->second) {
        const Value& name = require(candidate, "name", Value::String, source + ": [[corner]]");
        known += (known.empty() ? "" : ", ") + name.text;
        if (name.text != corner) continue;
        if (entry) throw LimitsError(source + ": corner '" + corner + "' is defined twice");
        entry = &candidate;
    }
    if (!entry) throw LimitsError(source + ": unknown corner '" + corner + "' (known: " + known + ")");

    std::string context = source + ": corner '" + corner + "'";
    Corner result;
    result.name = corner;
    result.process = require(*entry, "process", Value::String, context).text;
    result.vdd = require(*entry, "vdd", Value::Number, context).number;
    result.temp = require(*entry, "temp", Value::Number, context).number;
    const Value& params = require(*entry, "params", Value::Table, context);
    result.rfactor = require(params, "rfactor", Value::Number, context + " params").number;
    result.cfactor = require(params, "cfactor", Value::Number, context + " params").number;
    result.cwire = require(params, "cwire", Value::Number, context + " params").number;
    result.vtsigma = require(params, "vtsigma", Value::Number, context + " params").number;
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
