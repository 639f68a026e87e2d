#include "bench.hpp"

#include <exception>

namespace logic_bench {

void Bench::load_sets(const std::string& folder) {
    for (const char* corner : {"tt", "ss", "ff"}) {
        try {
            model::Params params = model::read_params(folder + "/" + corner + ".params");
            if (params.corner != corner) throw model::Error("the file holds corner " + params.corner);
            sets_.emplace(corner, std::move(params));
        } catch (const std::exception& error) {
            errors_[corner] = error.what();
        }
    }
    // the typed-in test set, on which acquisition was first seen to hunt
    try {
        sets_.emplace("example", model::read_params(folder + "/tt_example.params"));
    } catch (const std::exception& error) {
        errors_["example"] = error.what();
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
