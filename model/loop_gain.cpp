#include "model/loop_gain.hpp"

#include <cmath>

#include "model/params.hpp"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

void check(const LoopSpec& s) {
    if (!(s.icp > 0.0 && s.kvco > 0.0 && s.n > 0 && s.r > 0.0 && s.c > 0.0 && s.c1 > 0.0 && s.tref > 0.0))
        throw Error("loop gain needs positive Icp, Kvco, N, R, C, C1 and reference period");
    if (!(s.delay >= 0.0 && s.delay < s.tref)) throw Error("loop delay must lie within one reference period");
}

std::complex<double> closed_loop(const LoopSpec& spec, double frequency_hz) {
    const auto gain = open_loop(spec, frequency_hz);
    return gain / (1.0 + gain);
}

// first frequency from low to high where the predicate turns true, by a fine scan then bisection
template <class Predicate>
double first_crossing(const LoopSpec& spec, Predicate below, const char* what) {
    const double nyquist = 0.5 / spec.tref;
    double low = nyquist * 1e-7;
    if (below(low)) throw Error(std::string("the loop is already past its ") + what + " at the lowest frequency");
    for (double high = low * 1.002; high < nyquist; low = high, high *= 1.002) {
        if (!below(high)) continue;
        for (int k = 0; k < 60; ++k) {
            const double middle = 0.5 * (low + high);
            if (below(middle))
                high = middle;
            else
                low = middle;
        }
        return 0.5 * (low + high);
    }
    throw Error(std::string("no ") + what + " below half the reference frequency");
}

}  // namespace

// The detector turns each cycle's offset x (REF minus CK_i) into a charge Icp x, delivered as an
// impulse "delay" after the REF edge. An impulse of charge q moves the divided edge by
//   g(t) = q Kvco Tref / (N Ct) [t + B (1 - exp(-t / tau))],  Ct = C + C1, B = R C - tau,
// tau = R C C1 / Ct. The open loop is the z-transform of g sampled at the next REF edges,
// t = m Tref - delay for m >= 1, evaluated on the unit circle, which gives the sampled loop
// exactly (no continuous approximation) for any delay shorter than a period.
std::complex<double> open_loop(const LoopSpec& s, double frequency_hz) {
    check(s);
    const double total = s.c + s.c1;
    const double tau = s.r * s.c * s.c1 / total;
    const double b = s.r * s.c - tau;
    const double scale = s.icp * s.kvco * s.tref / (s.n * total);
    const double pole = std::exp(-s.tref / tau);

    const std::complex<double> w = std::polar(1.0, -2.0 * pi * frequency_hz * s.tref);
    const std::complex<double> one(1.0, 0.0);
    const auto ramp = s.tref * w / ((one - w) * (one - w));
    const auto step = (b - s.delay) * w / (one - w);
    const auto decay = b * std::exp(s.delay / tau) * pole * w / (one - pole * w);
    return scale * (ramp + step - decay);
}

LoopFigures loop_figures(const LoopSpec& spec) {
    check(spec);
    LoopFigures figures;
    figures.bandwidth_hz = first_crossing(
        spec, [&](double f) { return std::abs(closed_loop(spec, f)) < std::sqrt(0.5); }, "-3 dB point");
    figures.crossover_hz =
        first_crossing(spec, [&](double f) { return std::abs(open_loop(spec, f)) < 1.0; }, "unity-gain crossover");
    figures.phase_margin_deg = 180.0 + std::arg(open_loop(spec, figures.crossover_hz)) * 180.0 / pi;
    if (figures.phase_margin_deg > 180.0) figures.phase_margin_deg -= 360.0;

    double peak = 1.0;
    for (double f = figures.bandwidth_hz * 1e-3; f < figures.bandwidth_hz; f *= 1.01)
        peak = std::max(peak, std::abs(closed_loop(spec, f)));
    figures.peaking_db = 20.0 * std::log10(peak);
    return figures;
}

}  // namespace model
