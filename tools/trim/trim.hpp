// Pump trim codes per band and divide ratio from the ring's tuning curves
#pragma once

#include <ostream>
#include <string>
#include <vector>

#include "measure/ring.hpp"

namespace trim {

constexpr double fref_hz = 250e6;
// Code 16 serves a band whose Kvco/f is 1.721 /V at its lock point, which is band 12 at 7 GHz in
// the tt curves. With the pump's nominal current that keeps the bandwidth between 6.96 and
// 10.78 MHz over the corners on nominal devices (model bench).
constexpr double reference_kvco_per_f = 1.721;

inline int divide_ratio(int nsel) { return 16 + 4 * nsel; }

struct TrimEntry {
    int band = 0;
    int nsel = 0;
    double vctrl = 0.0;       // V where the band runs at N x fref, held within its lock range
    int clamped = 0;          // -1 or 1 when N x fref lies beyond that end of the lock range
    double kvco_per_f = 0.0;  // 1/V at vctrl
    int code = 16;
};

// Every band and nsel, band-major. The code holds Icp x Kvco/f, with Icp = I16 x (16 + code) / 32,
// at its value for code 16 and the reference Kvco/f (1/V).
std::vector<TrimEntry> trim_codes(const measure::RingCurves& curves,
                                  double reference = reference_kvco_per_f);

// the include file with trim_table(band, nsel); source names the curve file and its run
void write_table(std::ostream& out, const std::vector<TrimEntry>& entries, const std::string& source,
                 double reference = reference_kvco_per_f);

}  // namespace trim
