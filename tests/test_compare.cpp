#include <filesystem>
#include <sstream>

#include "check.hpp"
#include "measure/compare.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

std::string compare_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "compare" / name).string();
}

// errors after the enable at cycle 4, about a settled point, with two cycles before it
std::vector<CycleOffset> response(const std::vector<double>& errors_ps, double settled_ps, double sign = 1.0) {
    std::vector<CycleOffset> offsets;
    int cycle = 2;
    for (double error : {errors_ps.front(), errors_ps.front()})
        offsets.push_back({cycle++, 0.0, (settled_ps + sign * error) * 1e-12});
    for (double error : errors_ps) offsets.push_back({cycle++, 0.0, (settled_ps + sign * error) * 1e-12});
    for (int k = 0; k < 20; ++k) offsets.push_back({cycle++, 0.0, settled_ps * 1e-12});
    return offsets;
}

const std::vector<double> transistor_errors = {200, 120, 40, -30, -50, -35, -15, -5, 2, 1};
const std::vector<double> model_errors = {200, 110, 30, -40, -60, -30, -25, -10, 3, 1};

}  // namespace

TEST_CASE("step response: peak past the settled point and the last cycle outside 10 % of the step") {
    const auto figures = step_response(response(transistor_errors, 35.0), 4);
    CHECK_NEAR(figures.settled * 1e12, 35.0, 1e-9);
    CHECK_NEAR(figures.step * 1e12, 200.0, 1e-9);
    CHECK_NEAR(figures.peak * 1e12, 50.0, 1e-9);
    CHECK(figures.overshoots);
    CHECK(figures.settle_cycles == 5);
}

TEST_CASE("step response: a negative step gives the same peak and settling") {
    const auto figures = step_response(response(transistor_errors, -12.0, -1.0), 4);
    CHECK_NEAR(figures.step * 1e12, -200.0, 1e-9);
    CHECK_NEAR(figures.peak * 1e12, 50.0, 1e-9);
    CHECK(figures.settle_cycles == 5);
}

TEST_CASE("step response: an error on the step's own side is not an overshoot") {
    const auto figures = step_response(response({200, 150, 100, 60, 30, 15, 8, 4, 2, 1}, 0.0), 4);
    CHECK(!figures.overshoots);
    CHECK_NEAR(figures.peak, 0.0, 1e-18);
    CHECK(figures.settle_cycles == 4);
}

TEST_CASE("step response: the enable cycle must be in the trace, with cycles to settle after it") {
    CHECK_THROWS(step_response(response(transistor_errors, 0.0), 99));
    std::vector<CycleOffset> flat;
    for (int k = 0; k < 30; ++k) flat.push_back({k, 0.0, 5e-12});
    CHECK_THROWS(step_response(flat, 3));
}

TEST_CASE("comparison: 20 % apart on both figures, whichever run is larger") {
    const auto agreement = compare_runs(response(transistor_errors, 35.0), response(model_errors, 20.0), 4);
    CHECK_NEAR(agreement.peak_pct, 20.0, 1e-6);
    CHECK_NEAR(agreement.settle_pct, 20.0, 1e-6);

    // a model below the transistor run: peak 40 against 50, settling 4 against 5
    const auto lower = compare_runs(response(transistor_errors, 0.0),
                                    response({200, 100, 30, -20, -40, -15, -5, -2, 1, 0}, 0.0), 4);
    CHECK_NEAR(lower.peak_pct, 20.0, 1e-6);
    CHECK_NEAR(lower.settle_pct, 20.0, 1e-6);
}

TEST_CASE("comparison: a transistor run with no overshoot, or a model run without the enable, fails") {
    CHECK_THROWS(compare_runs(response({200, 150, 100, 60, 30, 15, 8, 4, 2, 1}, 0.0), response(model_errors, 0.0), 4));
    auto shifted = response(model_errors, 0.0);
    for (auto& cycle : shifted) cycle.cycle += 10;
    CHECK_THROWS(compare_runs(response(transistor_errors, 0.0), shifted, 4));
}

TEST_CASE("compare command on offsets files") {
    std::ostringstream out, err;
    const int status = run_compare({"compare", "--transistor", compare_case("transistor.txt"), "--model",
                                    compare_case("model.txt"), "--enable-cycle", "4"},
                                   out, err);
    CHECK(status == 0);
    CHECK(out.str().find("peak_agree_pct = 20.00\n") != std::string::npos);
    CHECK(out.str().find("settle_agree_pct = 20.00\n") != std::string::npos);
    CHECK(out.str().find("settle_transistor_cycles = 5\n") != std::string::npos);
}

TEST_CASE("compare command: garbled, missing and unknown input fails") {
    std::ostringstream out, err;
    CHECK(run_compare({"compare", "--transistor", compare_case("garbled.txt"), "--model", compare_case("model.txt"),
                       "--enable-cycle", "4"},
                      out, err) != 0);
    CHECK(run_compare({"compare", "--transistor", compare_case("nothing.txt"), "--model", compare_case("model.txt"),
                       "--enable-cycle", "4"},
                      out, err) != 0);
    CHECK(run_compare({"compare", "--transistor", compare_case("transistor.txt"), "--model",
                       compare_case("model.txt"), "--enable-cycle", "four"},
                      out, err) != 0);
    CHECK(run_compare({"compare", "--transistor", compare_case("transistor.txt"), "--model",
                       compare_case("model.txt")},
                      out, err) != 0);
    CHECK_THROWS(read_offsets(compare_case("garbled.txt")));
}

