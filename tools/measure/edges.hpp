// Threshold crossings and averages of sampled waveforms
#pragma once

#include <vector>

namespace measure {

enum class Slope { rising, falling };

// A crossing counts only after the signal has been beyond the threshold by the hysteresis on the
// other side, which keeps a ripple near the threshold from giving a second edge.
std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Slope slope, double hysteresis = 0.0);

double value_at(const std::vector<double>& time, const std::vector<double>& value, double at);

// time average over [from, to] of the piecewise-linear waveform
double time_average(const std::vector<double>& time, const std::vector<double>& value, double from,
                    double to);

}  // namespace measure
