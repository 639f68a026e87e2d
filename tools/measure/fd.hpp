// Charge of the FD pump's pulses from the current of the source that holds VINT
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct FdPulse {
    double start = 0.0;   // s, first sample over the threshold
    double end = 0.0;     // s, last sample over it
    double charge = 0.0;  // C, + into VINT
};

struct FdFigures {
    std::vector<FdPulse> pulses;
    double window_charge = 0.0;  // C over the whole window, pulses and leakage
};

// A pulse is a stretch where |current| passes the threshold; stretches less than merge_gap
// apart are one pulse. Its charge is integrated from guard before its start to guard after its
// end, so the edges of the current count too.
FdFigures measure_fd(const std::vector<double>& time, const std::vector<double>& current,
                     double from, double to, double threshold, double merge_gap = 0.5e-9,
                     double guard = 0.2e-9);

int run_fd(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
