// Threshold mismatch for the fixed-seed runs: a delvtrand on every device of the chosen cells
#pragma once

#include <cstdint>
#include <ostream>
#include <string>
#include <vector>

namespace measure {

// One standard normal draw that depends only on the seed and the device's path, so a device
// keeps its draw when other devices are added or moved.
double mismatch_normal(std::uint64_t seed, const std::string& path);

struct MismatchDraw {
    std::string path;  // cell/instance/device, lower case
    int fins = 0;      // nfin x nf
    double sigma = 0.0;
    double delvtrand = 0.0;
};

struct MismatchNetlist {
    std::string text;
    std::vector<MismatchDraw> draws;
};

// Rewrites a netlist of subcircuits so that every N device inside each cell of `cells`, down
// through the subcircuits it instantiates, carries delvtrand = N(0, vtsigma / sqrt(fins)).
// Subcircuits below a chosen cell are copied once per instance under a new name, so each
// instance has its own draws. Each chosen cell must be instantiated once by the deck.
MismatchNetlist apply_mismatch(const std::string& netlist, const std::vector<std::string>& cells,
                               std::uint64_t seed, double vtsigma);

int run_mismatch(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
