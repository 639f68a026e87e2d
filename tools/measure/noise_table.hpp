// Noise tables that ngspice's wrdata writes from a noise1 plot
#pragma once

#include <istream>
#include <string>
#include <vector>

namespace measure {

// frequency first, then densities in V/sqrt(Hz), one named column each
struct NoiseTable {
    std::vector<std::string> names;
    std::vector<std::vector<double>> columns;

    const std::vector<double>& frequency() const { return columns.front(); }
    const std::vector<double>& column(const std::string& name) const;  // names compare without case
};

NoiseTable parse_noise_table(std::istream& in, const std::string& source);
NoiseTable read_noise_table(const std::string& path);

}  // namespace measure
