#pragma once

#include <vector>

namespace tables {

// Three-point derivative, exact for a parabola on an uneven grid
std::vector<double> derivative(const std::vector<double>& x, const std::vector<double>& y);

// d ln|y| / dx (gm/ID of a drain current)
std::vector<double> log_derivative(const std::vector<double>& x, const std::vector<double>& y);

// Linear interpolation, x ascending. Throws outside the data.
double interpolate(const std::vector<double>& x, const std::vector<double>& y, double at);

// First crossing of level after a given time
double crossing(const std::vector<double>& t, const std::vector<double>& v, double level, double after, bool rising);

// 0, step, 2 step ... with stop added when it is off the grid
std::vector<double> bias_grid(double stop, double step);

struct SweepData {
    std::vector<double> bias;     // |Vgs|
    std::vector<double> current;  // |Id| at |Vds|
    std::vector<double> lower;    // |Id| at |Vds| - delta
    std::vector<double> upper;    // |Id| at |Vds| + delta
    double delta = 0;
};

struct DeviceRow {
    double vgs;
    double id;    // A per fin
    double gm;    // S per fin
    double gm_id; // 1/V
    double gds;   // S per fin
    double cgg;   // F per fin
};

// Gate capacitance from the current of a gate source with an AC amplitude of 1 V. A capacitive
// load gives the ngspice source current a negative imaginary part.
double gate_capacitance(double imaginary_current, double frequency);

// One row per grid point. The gate capacitance is given at the grid points, for the whole device.
std::vector<DeviceRow> device_rows(const SweepData& sweep, const std::vector<double>& cgg, double fins,
                                   const std::vector<double>& grid);

struct InverterDelay {
    double fall;  // tpHL
    double rise;  // tpLH
    double average() const { return (fall + rise) / 2; }
};

// Input rises first and falls at second_edge. Throws when the output has not settled to
// within 5 % of a rail before the next input edge or by the end of the run.
InverterDelay inverter_delay(const std::vector<double>& t, const std::vector<double>& input,
                             const std::vector<double>& output, double vdd, double second_edge);

}  // namespace tables
