// Pump trim codes per band and divide ratio from the ring's tuning curves
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "measure/ring.hpp"

namespace trim {

constexpr double fref_hz = 250e6;
// Band 15 held at its lower lock edge for 7 GHz at tt (Kvco/f 1.58 /V) puts the bandwidth near
// 9 MHz over the corners. Band 11, which serves 7 GHz, has 2.09 /V there, a third more.
constexpr int reference_band = 15;
constexpr int reference_nsel = 3;

inline int divide_ratio(int nsel) { return 16 + 4 * nsel; }

struct TrimEntry {
    int band = 0;
    int nsel = 0;
    double vctrl = 0.0;       // V where the band runs at N x fref, held within its lock range
    int clamped = 0;          // -1 or 1 when N x fref lies beyond that end of the lock range
    double kvco_per_f = 0.0;  // 1/V at vctrl
    int code = 16;
};

// Every band and nsel, band-major. The code holds Icp x Kvco/f, with Icp = 70 uA x (16 + code)
// / 32, at its value for the reference band, N = 28 and code 16.
std::vector<TrimEntry> trim_codes(const measure::RingCurves& curves);

// the include file with trim_table(band, nsel); source names the curve file and its run
void write_table(std::ostream& out, const std::vector<TrimEntry>& entries, const std::string& source);

}  // namespace trim
