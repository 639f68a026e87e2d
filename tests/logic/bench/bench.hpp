// Checks, parameter sets and model runs of the logic bench
#pragma once

#include <functional>
#include <map>
#include <ostream>
#include <string>
#include <vector>

#include "model/loop.hpp"
#include "model/params.hpp"

namespace logic_bench {

class Bench {
public:
    Bench(std::ostream& out, std::ostream& log) : out_(out), log_(log) {}

    // reads the sets of the model bench (tt, ss and ff at 105 C, tt0, ss0 and ff0 at 0 C, and the
    // worst mismatch seed's set ss_seedK at 105 C) and the typed-in example from the folder; a set
    // that cannot be read fails every check that needs it
    void load_sets(const std::string& folder);
    // the model bench's sets in order, on which every per-corner case runs
    const std::vector<std::string>& corner_sets() const { return corner_sets_; }
    const model::Params* set(const std::string& corner) const;
    std::string set_error(const std::string& corner) const;

    // one check, printed as a line; an exception inside the body fails the check
    void check(const std::string& name, const std::function<bool(std::string& detail)>& body);

    // a check on one parameter set, failed up front when the set is missing
    void check(const std::string& name, const std::string& corner,
               const std::function<bool(const model::Params& params, std::string& detail)>& body);

    model::Run simulate(const std::string& name, const model::Params& params, const model::Setup& setup);

    int checks() const { return checks_; }
    int failures() const { return failures_; }
    int runs() const { return runs_; }

private:
    std::ostream& out_;
    std::ostream& log_;
    std::vector<std::string> corner_sets_;
    std::map<std::string, model::Params> sets_;
    std::map<std::string, std::string> errors_;
    int checks_ = 0;
    int failures_ = 0;
    int runs_ = 0;
};

void run_cases(Bench& bench);

}  // namespace logic_bench
