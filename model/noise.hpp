// Loop noise: each source's spectrum shaped by the loop and integrated to timing jitter
#pragma once

#include <string>
#include <vector>

#include "model/loop_gain.hpp"

namespace model {

// vco_time: s^2/Hz of the free-running ring's edges; input_time: s^2/Hz of the detector's input
// edges; current: A^2/Hz into VCTRL, averaged over the reference cycle
enum class NoiseKind { vco_time, input_time, current };

struct NoiseSource {
    std::string name;
    NoiseKind kind = NoiseKind::vco_time;
    std::vector<double> frequency_hz;
    std::vector<double> psd;

    double at(double frequency) const;  // log-log between points, never outside the grid
};

struct NoiseSet {
    std::vector<NoiseSource> sources;
    double ring_frequency_hz = 0.0;  // 0 when no file gave it
};

NoiseSet parse_noise(const std::string& text, const std::string& origin);
NoiseSet read_noise(const std::vector<std::string>& paths);

// squared magnitude from the source's own unit to output edge time (s^2 per unit^2)
double noise_transfer(const LoopSpec& spec, NoiseKind kind, double frequency_hz);

struct SourceJitter {
    std::string name;
    double variance_s2 = 0.0;
};

struct JitterFigures {
    std::vector<SourceJitter> sources;
    double total_s = 0.0;
};

// rms output timing jitter from low to high, by the trapezoid rule on a log grid
JitterFigures integrate_jitter(const LoopSpec& spec, const NoiseSet& noise, double low_hz, double high_hz);

// closed-loop output S_t of one source and of the free-running ring (vco_time sources alone)
double output_psd(const LoopSpec& spec, const NoiseSource& source, double frequency_hz);
double free_running_psd(const NoiseSet& noise, double frequency_hz);

}  // namespace model
