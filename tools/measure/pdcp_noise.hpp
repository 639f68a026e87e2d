// Pump, bias and filter R noise into VCTRL and edge jitter from ngspice .noise runs
#pragma once

#include <istream>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "measure/noise_table.hpp"

namespace measure {


// power densities of a group of devices, white and flicker apart
struct GroupNoise {
    std::vector<double> white;
    std::vector<double> flicker;
};

// A device's total is the column whose name has a "_1overf" partner. Its square is split into the
// flicker part (the partner squared) and the rest. Each device goes to the first group whose
// prefix starts its instance path (the name after "onoise_" and the device letter), or to
// "other". The devices must add up to onoise_spectrum.
std::map<std::string, GroupNoise> group_noise(const NoiseTable& table,
                                              const std::vector<std::pair<std::string, std::string>>& groups);

// Cycle average of a source switched into VCTRL for a fraction duty of the cycle, on top of what
// it gives outside the window. The white part of the difference scales by the duty and the
// flicker part, slow against the cycle, by its square.
std::vector<double> gated_noise(const GroupNoise& inside, const GroupNoise& outside, double duty);

// fraction of the period with both UP and DN above VDD/2
double window_duty(const std::vector<double>& time, const std::vector<double>& up, const std::vector<double>& dn,
                   double vdd, double period);

// short-circuit noise current of a series R-C branch, A^2/Hz
double r_branch_noise(double frequency, double r, double c, double temp_c);

// log-log interpolation of a positive spectrum
double spectrum_at(const std::vector<double>& frequency, const std::vector<double>& power, double at);

// integral of a power density over the table's span, a power law between points
double integrate_power(const std::vector<double>& frequency, const std::vector<double>& power);

// slope at VDD/2 of the last rising edge after the given time, from its 40 and 60 % crossings
double rising_slope(const std::vector<double>& time, const std::vector<double>& value, double vdd, double after);

// one-sided timing PSD of a white jitter sampled once a reference edge
double sampled_white(double sigma, double fref);

// "pdcp-noise current" and "pdcp-noise edges" commands of pll_measure
int run_pdcp_noise(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
