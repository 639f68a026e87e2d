#pragma once

#include <istream>
#include <stdexcept>
#include <string>

namespace tables {

struct LimitsError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    std::string process;
    double vdd = 0;
    double temp = 0;
    double rfactor = 0;
    double cfactor = 0;
    double cwire = 0;
    double vtsigma = 0;
};

// Reads one [[corner]] entry. The source name only labels error messages.
Corner parse_corner(std::istream& text, const std::string& source, const std::string& corner);
Corner load_corner(const std::string& path, const std::string& corner);

// ASAP7 model card of a process (tt, ss, ff)
std::string model_card(const std::string& pdk_root, const std::string& process);

}  // namespace tables
