// Ring timing noise from the impulse sensitivity function (ISF) and device noise at the cycle's bias points
#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "measure/noise_table.hpp"

namespace measure {

// one kick of the plan: a label names the node and charge, the phase index k gives phase k / phases
struct KickSlot {
    std::string deck;
    std::string label;
    int phase = 0;
    double time = 0.0;
    int sign = 1;  // kicks alternate in sign within a deck, so the run's phase drifts little
};

struct HoldPoint {
    int phase = 0;
    double time = 0.0;
    std::vector<double> volts;  // in the order of the plan's hold vectors
};

struct KickPlan {
    double period = 0.0;     // s, of the reference run's cycle that sets the hold points
    double frequency = 0.0;  // Hz, mean over the kicked cycles
    int phases = 0;
    std::vector<HoldPoint> holds;
    std::vector<KickSlot> kicks;        // in time order within each deck
    std::map<std::string, double> ends;  // s, end of each deck's last slot
};

struct SlotRequest {
    std::string deck;
    std::string label;
    int phase = 0;
    int cycles = 3;  // from this slot's cycle to the next one's
};

// Kicks at phase k / phases of the reference cycle that starts at a clock edge, the first in the
// cycle of the first edge after start. The hold points lie in the cycle before.
KickPlan plan_kicks(const std::vector<double>& edges, const std::vector<SlotRequest>& slots, int phases, double start);

void write_plan(std::ostream& out, const KickPlan& plan);
KickPlan parse_plan(std::istream& in, const std::string& source);
KickPlan read_plan(const std::string& path);

struct KickShift {
    double shift = 0.0;   // s, change of the settled edge shift that the kick made
    double before = 0.0;  // s, settled shift of the kicked run ahead of the kick
};

// Timing shift that each kick of one deck leaves on the clock edges. The settled shift after a kick
// is the mean of (kicked - reference) over the last window edges before the next slot, skipping
// edges within 1.5 cycles of the kick; a kick's shift is the change of that mean from the slot before.
// spread is the widest range of the shifts inside one window.
std::vector<KickShift> kick_shifts(const std::vector<double>& reference_edges, const std::vector<double>& kicked_edges,
                                   const std::vector<double>& kick_times, double end, int window,
                                   double* spread = nullptr);

struct IsfPoint {
    std::string label;
    double phase = 0.0;  // cycles, 0 to 1, of the kicked run
    double h = 0.0;      // s/C; the shift itself for a zero-charge slot
    bool zero = false;
};

void write_isf(std::ostream& out, const std::vector<IsfPoint>& points, int phases);
std::vector<IsfPoint> parse_isf(std::istream& in, const std::string& source, int* phases = nullptr);
std::vector<IsfPoint> read_isf(const std::string& path, int* phases = nullptr);

// h of one label at a phase, linear between its points and periodic; throws with fewer than two points
double isf_at(const std::vector<IsfPoint>& points, const std::string& label, double phase);
// h of one label on the phase grid k / phases
std::vector<double> isf_of(const std::vector<IsfPoint>& points, const std::string& label, int phases);

struct NoiseDevice {
    std::string name;
    std::string drain;
    std::string source;
    std::string group;
    int count = 1;
};

std::vector<NoiseDevice> parse_devices(std::istream& in, const std::string& source);

// white and flicker current spectra of one device at each phase, A^2/Hz on the grid
struct DeviceNoise {
    std::vector<std::vector<double>> white;    // [phase][frequency]
    std::vector<std::vector<double>> flicker;  // [phase][frequency]
};

// S_t(f) = count x (<h^2 S_w> + <h sqrt(S_f)>^2) / (2 pi f)^2, <.> the mean over the phases
std::vector<double> timing_noise(const std::vector<double>& h, const DeviceNoise& noise,
                                 const std::vector<double>& frequency, int count);


// one-sided phase noise of timing noise S_t at carrier f_out, dBc/Hz
double phase_noise_dbc(double timing_psd, double f_out);
// value on a log-log grid at f
double log_interpolate(const std::vector<double>& grid, const std::vector<double>& value, double f);

// "isf-plan", "isf", "isf-linearity" and "ring-noise" commands of pll_measure
int run_isf(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
