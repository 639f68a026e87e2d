// Reference spur from the control ripple, and the detector's first window after enable
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct Ripple {
    double amplitude = 0.0;  // V, peak of the component at fref
    double drift = 0.0;      // V/s, the linear trend taken out first
};

// Fourier component at fref over [from, from + cycles / fref], after removing the line through
// the window's end values (exact for a periodic ripple on a linear drift)
Ripple measure_ripple(const std::vector<double>& time, const std::vector<double>& value, double fref,
                      double from, int cycles);

// narrowband FM: sideband beta / 2 with beta = kvco * amplitude / fref
double spur_dbc(double kvco, double amplitude, double fref);

struct Spur {
    double dbc = 0.0;
    Ripple ripple;
};

// reference sideband of a VCTRL trace at lock, from its ripple over [from, from + cycles / fref]
Spur estimate_spur(const std::vector<double>& time, const std::vector<double>& vctrl, double fref, double kvco,
                   double from, int cycles);

struct Pulse {
    double rise = 0.0;
    double fall = 0.0;
};

struct Restart {
    double up_s = 0.0;       // length of the first UP pulse that ends after EN rises
    bool both_halves = false;  // that pulse and the first such DN pulse overlap
    double closed = 0.0;     // when the later of the two pulses ends
};

struct RestartTraces {
    const std::vector<double>* time = nullptr;
    const std::vector<double>* enable = nullptr;
    const std::vector<double>* up = nullptr;
    const std::vector<double>* dn = nullptr;
};

Restart measure_restart(const RestartTraces& traces, double vdd);

struct RestartWorst {
    double up_max_s = 0.0;
    bool both_halves = true;
};

RestartWorst worst_restart(const std::vector<Restart>& runs);

// "spur" and "restart" commands of pll_measure
int run_detector(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
