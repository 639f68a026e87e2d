// Small-signal figures of the sampled charge-pump loop
#pragma once

#include <complex>

namespace model {

struct LoopSpec {
    double icp = 0.0;     // A, detector gain as charge per second of offset
    double kvco = 0.0;    // Hz/V at the lock frequency
    int n = 0;
    double r = 0.0;
    double c = 0.0;
    double c1 = 0.0;
    double tref = 0.0;
    double delay = 0.0;   // detector edge to the charge, plus the divider's delay
};

struct LoopFigures {
    double bandwidth_hz = 0.0;  // closed-loop -3 dB
    double crossover_hz = 0.0;  // open-loop unity gain
    double phase_margin_deg = 0.0;
    double peaking_db = 0.0;
};

std::complex<double> open_loop(const LoopSpec& spec, double frequency_hz);
LoopFigures loop_figures(const LoopSpec& spec);

}  // namespace model
