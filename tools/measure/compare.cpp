#include "measure/compare.hpp"

#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <map>
#include <sstream>

#include "measure/wave.hpp"

namespace measure {

namespace {

constexpr std::size_t settled_window = 8;
constexpr double settle_band = 0.1;

// An excursion past the settled point smaller than this share of the step is numerical noise,
// not an overshoot that two runs could agree on.
constexpr double least_overshoot = 0.02;
constexpr double least_step = 0.1e-12;

bool parse_double(const std::string& text, double& value) {
    char* end = nullptr;
    errno = 0;
    value = std::strtod(text.c_str(), &end);
    return end != text.c_str() && *end == '\0' && errno != ERANGE && std::isfinite(value);
}

double percent_apart(double model, double transistor, const char* what) {
    if (transistor == 0.0) throw Error(std::string("the transistor run's ") + what + " is zero, so no agreement can be taken");
    return 100.0 * std::fabs(model - transistor) / std::fabs(transistor);
}

}  // namespace

std::vector<CycleOffset> read_offsets(const std::string& path) {
    std::ifstream file(path);
    if (!file) throw Error("cannot open offsets file " + path);
    std::vector<CycleOffset> offsets;
    std::string line;
    int number = 0;
    while (std::getline(file, line)) {
        ++number;
        if (!line.empty() && line.back() == '\r') line.pop_back();
        const auto first = line.find_first_not_of(" \t");
        if (first == std::string::npos || line[first] == '#') continue;
        const std::string where = path + ":" + std::to_string(number) + ": ";

        std::istringstream fields(line);
        std::vector<std::string> words;
        for (std::string word; fields >> word;) words.push_back(word);
        if (words.size() != 3) throw Error(where + "expected cycle, time_ns and offset_ps");
        double values[3];
        for (int k = 0; k < 3; ++k)
            if (!parse_double(words[k], values[k])) throw Error(where + "cannot read '" + words[k] + "' as a number");
        if (values[0] != std::floor(values[0]) || values[0] < 0.0) throw Error(where + "the cycle is not a whole number");

        const CycleOffset cycle{static_cast<int>(values[0]), values[1] * 1e-9, values[2] * 1e-12};
        if (!offsets.empty() && cycle.cycle <= offsets.back().cycle) throw Error(where + "cycles must rise");
        offsets.push_back(cycle);
    }
    if (file.bad()) throw Error("read error on " + path);
    if (offsets.empty()) throw Error(path + ": no cycles");
    return offsets;
}

StepResponse step_response(const std::vector<CycleOffset>& offsets, int enable_cycle) {
    std::size_t enable = offsets.size();
    for (std::size_t k = 0; k < offsets.size(); ++k)
        if (offsets[k].cycle == enable_cycle) enable = k;
    if (enable == offsets.size())
        throw Error("no offset at the enable cycle " + std::to_string(enable_cycle));
    if (offsets.size() - enable < 2 * settled_window)
        throw Error("only " + std::to_string(offsets.size() - enable) + " cycles from the enable on, at least " +
                    std::to_string(2 * settled_window) + " are needed");

    StepResponse response;
    for (std::size_t k = offsets.size() - settled_window; k < offsets.size(); ++k) response.settled += offsets[k].offset;
    response.settled /= static_cast<double>(settled_window);
    response.step = offsets[enable].offset - response.settled;
    if (std::fabs(response.step) < least_step)
        throw Error("the offset at the enable lies within 0.1 ps of the settled point: there is no step");

    // past the settled point means on the other side from the step
    const double sign = response.step > 0.0 ? 1.0 : -1.0;
    for (std::size_t k = enable + 1; k < offsets.size(); ++k) {
        const double error = offsets[k].offset - response.settled;
        response.peak = std::max(response.peak, -sign * error);
        if (std::fabs(error) > settle_band * std::fabs(response.step))
            response.settle_cycles = offsets[k].cycle - enable_cycle;
    }
    response.overshoots = response.peak > least_overshoot * std::fabs(response.step);
    return response;
}

Agreement compare_runs(const std::vector<CycleOffset>& transistor, const std::vector<CycleOffset>& model,
                       int enable_cycle) {
    Agreement agreement;
    agreement.transistor = step_response(transistor, enable_cycle);
    agreement.model = step_response(model, enable_cycle);
    if (!agreement.transistor.overshoots)
        throw Error("the transistor run does not overshoot its settled point, so there is no peak to compare");
    agreement.peak_pct = percent_apart(agreement.model.peak, agreement.transistor.peak, "peak");
    agreement.settle_pct = percent_apart(agreement.model.settle_cycles, agreement.transistor.settle_cycles, "settling time");
    return agreement;
}

int run_compare(const std::vector<std::string>& args, std::ostream& out, std::ostream& err) {
    try {
        std::map<std::string, std::string> options;
        for (std::size_t i = 1; i < args.size(); i += 2) {
            const std::string& flag = args[i];
            if (flag != "--transistor" && flag != "--model" && flag != "--enable-cycle")
                throw Error("unknown option '" + flag + "'");
            if (i + 1 >= args.size()) throw Error(flag + " needs a value");
            if (!options.emplace(flag.substr(2), args[i + 1]).second) throw Error(flag + " given twice");
        }
        for (const char* key : {"transistor", "model", "enable-cycle"})
            if (!options.count(key)) throw Error(std::string("missing --") + key);
        double enable = 0.0;
        if (!parse_double(options["enable-cycle"], enable) || enable < 0.0 || enable != std::floor(enable))
            throw Error("--enable-cycle takes a cycle number, not '" + options["enable-cycle"] + "'");

        const auto agreement = compare_runs(read_offsets(options["transistor"]), read_offsets(options["model"]),
                                            static_cast<int>(enable));
        char text[512];
        std::snprintf(text, sizeof text,
                      "step_transistor_ps = %.3f\nstep_model_ps = %.3f\n"
                      "peak_transistor_ps = %.3f\npeak_model_ps = %.3f\n"
                      "settle_transistor_cycles = %d\nsettle_model_cycles = %d\n"
                      "model_overshoots = %d\npeak_agree_pct = %.2f\nsettle_agree_pct = %.2f\n",
                      agreement.transistor.step * 1e12, agreement.model.step * 1e12, agreement.transistor.peak * 1e12,
                      agreement.model.peak * 1e12, agreement.transistor.settle_cycles, agreement.model.settle_cycles,
                      agreement.model.overshoots ? 1 : 0, agreement.peak_pct, agreement.settle_pct);
        out << text;
        return 0;
    } catch (const std::exception& error) {
        err << "pll_measure: compare: " << error.what() << "\n";
        return 1;
    }
}

}  // namespace measure
