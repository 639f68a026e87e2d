#include <cmath>
#include <map>
#include <sstream>
#include <string>

#include "check.hpp"
#include "measure/mismatch.hpp"
#include "measure/wave.hpp"

using namespace measure;

namespace {

const std::string netlist =
    "* two cells\n"
    ".subckt inner VDD VSS A Y\n"
    "Np Y A VDD VDD pmos_lvt l=20n nfin=4 ; 4 fins\n"
    "Nn Y A VSS VSS nmos_lvt l=20n nf=2 nfin=8\n"
    ".ends inner\n"
    ".subckt outer VDD VSS A Y\n"
    "x1 VDD VSS A M inner\n"
    "x2 VDD VSS M Y inner\n"
    "Cw M VSS {cwire}\n"
    "Nk Y\n"
    "+ M VSS VSS nmos_lvt l=20n nfin=1\n"
    ".ends outer\n"
    ".subckt other VDD VSS A\n"
    "Nz A A VSS VSS nmos_lvt l=20n nfin=2\n"
    ".ends other\n";

std::map<std::string, MismatchDraw> by_path(const MismatchNetlist& result) {
    std::map<std::string, MismatchDraw> draws;
    for (const auto& draw : result.draws) draws[draw.path] = draw;
    return draws;
}

}  // namespace

TEST_CASE("mismatch: a seed gives the same draw every time and another seed another draw") {
    const auto first = apply_mismatch(netlist, {"outer"}, 7, 0.015);
    const auto again = apply_mismatch(netlist, {"outer"}, 7, 0.015);
    const auto other = apply_mismatch(netlist, {"outer"}, 8, 0.015);
    CHECK(first.text == again.text);
    CHECK(first.text != other.text);
    CHECK(mismatch_normal(7, "outer/x1/np") == mismatch_normal(7, "outer/x1/np"));
    CHECK(mismatch_normal(7, "outer/x1/np") != mismatch_normal(7, "outer/x2/np"));
}

TEST_CASE("mismatch: every instance has its own draws, scaled by 1/sqrt(fins x fingers)") {
    const auto result = apply_mismatch(netlist, {"outer"}, 3, 0.015);
    const auto draws = by_path(result);
    CHECK(draws.size() == 5u);
    CHECK(draws.count("outer/x1/np") && draws.count("outer/x2/np") && draws.count("outer/nk"));
    CHECK(draws.at("outer/x1/np").delvtrand != draws.at("outer/x2/np").delvtrand);
    CHECK_NEAR(draws.at("outer/x1/np").sigma, 0.015 / 2.0, 1e-12);
    CHECK(draws.at("outer/x1/nn").fins == 16);
    CHECK_NEAR(draws.at("outer/x1/nn").sigma, 0.015 / 4.0, 1e-12);
    CHECK_NEAR(draws.at("outer/nk").sigma, 0.015, 1e-12);

    // the two copies of inner are separate subcircuits; other is untouched
    CHECK(result.text.find(".subckt inner__0 ") != std::string::npos);
    CHECK(result.text.find(".subckt inner__1 ") != std::string::npos);
    CHECK(result.text.find("x1 VDD VSS A M inner__0") != std::string::npos);
    CHECK(result.text.find("Nz A A VSS VSS nmos_lvt l=20n nfin=2\n") != std::string::npos);
    CHECK(result.text.find("; 4 fins") != std::string::npos);
}

TEST_CASE("mismatch: the draws over many devices have zero mean and unit sigma") {
    double sum = 0.0, squares = 0.0;
    const int count = 20000;
    for (int i = 0; i < count; ++i) {
        const double z = mismatch_normal(11, "cell/n" + std::to_string(i));
        sum += z;
        squares += z * z;
    }
    const double mean = sum / count;
    const double sigma = std::sqrt(squares / count - mean * mean);
    CHECK(std::abs(mean) < 0.03);
    CHECK(std::abs(sigma - 1.0) < 0.03);
}

TEST_CASE("mismatch: a garbled netlist or choice fails") {
    CHECK_THROWS(apply_mismatch(netlist, {"missing"}, 1, 0.015));
    CHECK_THROWS(apply_mismatch(netlist, {"outer", "outer"}, 1, 0.015));
    CHECK_THROWS(apply_mismatch(netlist, {"outer"}, 1, 0.0));
    CHECK_THROWS(apply_mismatch(".subckt a X\nN1 X X 0 0 nmos_lvt l=20n\n.ends a\n", {"a"}, 1, 0.015));
    CHECK_THROWS(apply_mismatch(".subckt a X\nN1 X X 0 0 nmos_lvt nfin=1.5\n.ends a\n", {"a"}, 1, 0.015));
    CHECK_THROWS(apply_mismatch(".subckt a X\nN1 X X 0 0 nmos_lvt nfin=2 delvtrand=0.01\n.ends a\n", {"a"}, 1, 0.015));
    CHECK_THROWS(apply_mismatch(".subckt a X\nN1 X X 0 0 nmos_lvt nfin=2\n", {"a"}, 1, 0.015));
    CHECK_THROWS(apply_mismatch(".subckt a X\nR1 X 0 1k\n.ends a\n", {"a"}, 1, 0.015));
}
