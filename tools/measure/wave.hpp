// ngspice wrdata tables (wr_singlescale, wr_vecnames)
#pragma once

#include <istream>
#include <stdexcept>
#include <string>
#include <vector>

namespace measure {

class Error : public std::runtime_error {
public:
    using std::runtime_error::runtime_error;
};

struct Wave {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& time() const { return columns.front(); }
    bool has(const std::string& name) const;
    const std::vector<double>& vector(const std::string& name) const;
};

Wave read_wave(const std::string& path);
Wave parse_wave(std::istream& in, const std::string& source);

}  // namespace measure
