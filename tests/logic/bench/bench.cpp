#include "bench.hpp"

#include <algorithm>
#include <exception>
#include <filesystem>
#include <system_error>
#include <vector>

namespace logic_bench {

void Bench::load_sets(const std::string& folder) {
    // the worst mismatch seed's set at ss: exactly one ss_seedK.params
    std::vector<std::string> seed_sets;
    std::error_code error;
    for (const auto& entry : std::filesystem::directory_iterator(folder, error)) {
        const std::string stem = entry.path().stem().string();
        if (entry.path().extension() == ".params" && stem.rfind("ss_seed", 0) == 0) seed_sets.push_back(stem);
    }
    std::sort(seed_sets.begin(), seed_sets.end());
    const std::string seed_set = seed_sets.size() == 1 ? seed_sets.front() : "ss_seed";

    corner_sets_ = {"tt", "ss", "ff", "tt0", "ss0", "ff0", seed_set};
    for (const auto& name : corner_sets_) {
        const std::string corner = name.substr(0, 2);
        try {
            if (name == "ss_seed")
                throw model::Error(std::to_string(seed_sets.size()) + " files ss_seedK.params in " + folder +
                                   ", not one");
            model::Params params = model::read_params(folder + "/" + name + ".params");
            if (params.corner != corner) throw model::Error("the file holds corner " + params.corner);
            const bool cold = name == "tt0" || name == "ss0" || name == "ff0";
            if ((cold && params.temp_c != 0.0) || (name == seed_set && params.temp_c != 105.0))
                throw model::Error("the file holds a run at " + std::to_string(params.temp_c) + " C");
            sets_.emplace(name, std::move(params));
        } catch (const std::exception& failure) {
            errors_[name] = failure.what();
        }
    }
    // the typed-in test set, on which acquisition was first seen to hunt
    try {
        sets_.emplace("example", model::read_params(folder + "/tt_example.params"));
    } catch (const std::exception& failure) {
        errors_["example"] = failure.what();
    }
}

const model::Params* Bench::set(const std::string& corner) const {
    const auto entry = sets_.find(corner);
    return entry == sets_.end() ? nullptr : &entry->second;
}

std::string Bench::set_error(const std::string& corner) const {
    const auto entry = errors_.find(corner);
    return entry == errors_.end() ? "no parameter set " + corner : entry->second;
}

void Bench::check(const std::string& name, const std::function<bool(std::string& detail)>& body) {
    std::string detail;
    bool pass = false;
    try {
        pass = body(detail);
    } catch (const std::exception& error) {
        detail = std::string("cannot run: ") + error.what();
        pass = false;
    }
    ++checks_;
    if (!pass) ++failures_;
    out_ << (pass ? "ok   " : "FAIL ") << name << ": " << detail << "\n";
    out_.flush();
}

void Bench::check(const std::string& name, const std::string& corner,
                  const std::function<bool(const model::Params& params, std::string& detail)>& body) {
    check(name, [&](std::string& detail) {
        const model::Params* params = set(corner);
        if (!params) throw model::Error("parameter set " + corner + ": " + set_error(corner));
        return body(*params, detail);
    });
}

model::Run Bench::simulate(const std::string& name, const model::Params& params, const model::Setup& setup) {
    ++runs_;
    log_ << "# run " << runs_ << ": " << name << ", corner " << params.corner << ", N = " << 16 + 4 * setup.nsel
         << ", " << setup.cycles << " reference cycles\n";
    return model::simulate(params, setup, log_);
}

}  // namespace logic_bench
