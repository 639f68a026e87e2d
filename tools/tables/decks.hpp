#pragma once

#include <string>
#include <vector>

#include "tables/limits.hpp"

namespace tables {

// Device sweeps
constexpr double device_fins = 16;
constexpr double table_step = 0.025;    // V, rows of the tables
constexpr double sweep_step = 0.005;    // V, DC sweep of the gate
constexpr double vds_step = 0.020;      // V, either side of vdd/2 for gds
constexpr double cgg_frequency = 1e9;   // Hz

// Devices of one deck
struct Arrangement {
    const char* tag;
    bool pmos;
    int series;
};
const std::vector<Arrangement>& arrangements();

std::string device_deck(const Corner& corner, const std::string& model, const std::string& flavour);

// Model card, temperature and every corner parameter, for decks run outside the tables
std::string corner_header(const Corner& corner, const std::string& model);
std::string device_dc_file(const std::string& flavour);
std::string device_ac_file(const std::string& flavour);
std::string cgg_vector(const Arrangement& arrangement, size_t point);

// Inverter delay
const std::vector<int>& inverter_fins();
const std::vector<double>& inverter_loads();  // F
constexpr double input_edge = 20e-12;   // s, rise and fall of the ideal source
constexpr double second_edge = 2.1e-9;  // s, input falls here
constexpr double inverter_stop = 4.2e-9;
std::string inverter_tag(int fins, size_t load);
std::string inverter_deck(const Corner& corner, const std::string& model, const std::string& flavour);
std::string inverter_file(const std::string& flavour);

}  // namespace tables
