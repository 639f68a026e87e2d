#include "model/noise.hpp"

#include <algorithm>
#include <cmath>
#include <complex>
#include <fstream>
#include <map>
#include <sstream>

#include "model/params.hpp"

namespace model {

namespace {

constexpr double pi = 3.14159265358979323846;

std::vector<double> numbers(const std::string& text, const std::string& where) {
    std::istringstream stream(text);
    std::vector<double> values;
    std::string word;
    while (stream >> word) {
        std::size_t used = 0;
        double value = 0.0;
        try {
            value = std::stod(word, &used);
        } catch (const std::exception&) {
            used = 0;
        }
        if (used != word.size() || !std::isfinite(value)) throw Error(where + ": '" + word + "' is not a number");
        values.push_back(value);
    }
    if (values.empty()) throw Error(where + ": no values");
    return values;
}

NoiseKind kind_of(const std::string& text, const std::string& where) {
    if (text == "vco_time") return NoiseKind::vco_time;
    if (text == "input_time") return NoiseKind::input_time;
    if (text == "current") return NoiseKind::current;
    throw Error(where + ": unknown kind '" + text + "'");
}

// the filter's impedance at VCTRL: R in series with C, all across C1
std::complex<double> filter_impedance(const LoopSpec& spec, double frequency_hz) {
    const std::complex<double> s(0.0, 2.0 * pi * frequency_hz);
    return (1.0 + s * spec.r * spec.c) / (s * (spec.c + spec.c1 + s * spec.r * spec.c * spec.c1));
}

}  // namespace

double NoiseSource::at(double frequency) const {
    if (frequency < frequency_hz.front() * (1.0 - 1e-9) || frequency > frequency_hz.back() * (1.0 + 1e-9))
        throw Error("noise source " + name + " has no value at " + std::to_string(frequency) + " Hz");
    const auto upper = std::lower_bound(frequency_hz.begin(), frequency_hz.end(), frequency);
    if (upper == frequency_hz.begin()) return psd.front();
    if (upper == frequency_hz.end()) return psd.back();
    const std::size_t k = static_cast<std::size_t>(upper - frequency_hz.begin());
    const double share = std::log(frequency / frequency_hz[k - 1]) / std::log(frequency_hz[k] / frequency_hz[k - 1]);
    return std::exp(std::log(psd[k - 1]) + share * (std::log(psd[k]) - std::log(psd[k - 1])));
}

NoiseSet parse_noise(const std::string& text, const std::string& origin) {
    NoiseSet set;
    std::vector<double> grid;
    std::map<std::string, std::pair<NoiseKind, std::vector<double>>> spectra;
    std::istringstream lines(text);
    std::string line;
    int number = 0;
    while (std::getline(lines, line)) {
        ++number;
        const std::string where = origin + ":" + std::to_string(number);
        const auto first = line.find_first_not_of(" \t\r");
        if (first == std::string::npos || line[first] == '#') continue;
        const auto equals = line.find('=');
        if (equals == std::string::npos) throw Error(where + ": no '='");
        std::string key = line.substr(first, equals - first);
        key.erase(key.find_last_not_of(" \t") + 1);
        const std::string values = line.substr(equals + 1);

        if (key == "noise.frequency_hz") {
            if (!grid.empty()) throw Error(where + ": a second frequency grid");
            grid = numbers(values, where);
            if (grid.size() < 2) throw Error(where + ": the grid needs two frequencies or more");
            for (std::size_t k = 0; k < grid.size(); ++k)
                if (!(grid[k] > 0.0) || (k > 0 && !(grid[k] > grid[k - 1])))
                    throw Error(where + ": frequencies must be positive and rising");
            continue;
        }
        if (key == "noise.ring_frequency_hz") {
            const auto value = numbers(values, where);
            if (value.size() != 1 || !(value[0] > 0.0)) throw Error(where + ": one positive frequency expected");
            set.ring_frequency_hz = value[0];
            continue;
        }
        if (key.compare(0, 6, "noise.") != 0) throw Error(where + ": unknown key '" + key + "'");
        const auto dot = key.rfind('.');
        const std::string name = key.substr(6, dot > 6 ? dot - 6 : 0);
        if (dot <= 6 || name.empty() || name.find('.') != std::string::npos)
            throw Error(where + ": key '" + key + "' is not noise.SOURCE.KIND");
        const NoiseKind kind = kind_of(key.substr(dot + 1), where);
        auto psd = numbers(values, where);
        for (double value : psd)
            if (!(value > 0.0)) throw Error(where + ": a spectrum value is not positive");
        if (!spectra.emplace(name, std::make_pair(kind, std::move(psd))).second)
            throw Error(where + ": source " + name + " given twice");
    }

    if (grid.empty()) throw Error(origin + ": no noise.frequency_hz");
    if (spectra.empty()) throw Error(origin + ": no noise source");
    for (auto& [name, spectrum] : spectra) {
        if (spectrum.second.size() != grid.size())
            throw Error(origin + ": source " + name + " has " + std::to_string(spectrum.second.size()) +
                        " values for " + std::to_string(grid.size()) + " frequencies");
        set.sources.push_back(NoiseSource{name, spectrum.first, grid, std::move(spectrum.second)});
    }
    return set;
}

NoiseSet read_noise(const std::vector<std::string>& paths) {
    if (paths.empty()) throw Error("no noise file");
    NoiseSet all;
    for (const auto& path : paths) {
        std::ifstream file(path);
        if (!file) throw Error("cannot read noise file " + path);
        std::ostringstream text;
        text << file.rdbuf();
        NoiseSet part = parse_noise(text.str(), path);
        for (auto& source : part.sources) {
            for (const auto& known : all.sources)
                if (known.name == source.name) throw Error("noise source " + source.name + " comes from two files");
            all.sources.push_back(std::move(source));
        }
        if (part.ring_frequency_hz > 0.0) {
            if (all.ring_frequency_hz > 0.0) throw Error("two noise files give the ring's frequency");
            all.ring_frequency_hz = part.ring_frequency_hz;
        }
    }
    return all;
}

// The ring's own noise leaves through 1/(1+G); the detector's input edges pass G/(1+G) time to
// time; a current into VCTRL moves the output edges by Kvco/f_out x Z(s)/s before the loop acts.
double noise_transfer(const LoopSpec& spec, NoiseKind kind, double frequency_hz) {
    const std::complex<double> gain = open_loop(spec, frequency_hz);
    const std::complex<double> one(1.0, 0.0);
    switch (kind) {
    case NoiseKind::vco_time:
        return std::norm(one / (one + gain));
    case NoiseKind::input_time:
        return std::norm(gain / (one + gain));
    case NoiseKind::current: {
        const double output_hz = spec.n / spec.tref;
        const std::complex<double> s(0.0, 2.0 * pi * frequency_hz);
        const auto forward = spec.kvco / output_hz * filter_impedance(spec, frequency_hz) / s;
        return std::norm(forward / (one + gain));
    }
    }
    throw Error("unknown noise kind");
}

double output_psd(const LoopSpec& spec, const NoiseSource& source, double frequency_hz) {
    return source.at(frequency_hz) * noise_transfer(spec, source.kind, frequency_hz);
}

double free_running_psd(const NoiseSet& noise, double frequency_hz) {
    double total = 0.0;
    for (const auto& source : noise.sources)
        if (source.kind == NoiseKind::vco_time) total += source.at(frequency_hz);
    return total;
}

JitterFigures integrate_jitter(const LoopSpec& spec, const NoiseSet& noise, double low_hz, double high_hz) {
    if (!(low_hz > 0.0 && high_hz > low_hz)) throw Error("the jitter band must be positive and rising");
    if (noise.sources.empty()) throw Error("no noise source to integrate");

    // 200 points a decade; S df = S f d(ln f)
    const int points = std::max(2, static_cast<int>(std::ceil(200.0 * std::log10(high_hz / low_hz)))) + 1;
    const double step = std::log(high_hz / low_hz) / (points - 1);
    JitterFigures figures;
    double total = 0.0;
    for (const auto& source : noise.sources) {
        double sum = 0.0;
        double previous = 0.0;
        for (int k = 0; k < points; ++k) {
            const double frequency = low_hz * std::exp(step * k);
            const double value = output_psd(spec, source, frequency) * frequency;
            if (k > 0) sum += 0.5 * (previous + value) * step;
            previous = value;
        }
        figures.sources.push_back(SourceJitter{source.name, sum});
        total += sum;
    }
    figures.total_s = std::sqrt(total);
    return figures;
}

}  // namespace model
