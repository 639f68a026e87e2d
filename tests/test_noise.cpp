#include <cmath>
#include <complex>
#include <filesystem>
#include <string>

#include "check.hpp"
#include "model/noise.hpp"
#include "model/params.hpp"

namespace {

constexpr double pi = 3.14159265358979323846;

std::string noise_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "noise" / name).string();
}

// a second-order loop well below its 10 GHz reference, so the sampled loop is the continuous one:
// omega_n = 2 pi x 1 MHz, zeta = R C omega_n / 2 = pi
model::LoopSpec slow_loop() {
    model::LoopSpec spec;
    spec.tref = 1e-10;
    spec.n = 1;
    spec.r = 1e3;
    spec.c = 1e-9;
    spec.c1 = 1e-15;
    spec.delay = 0.0;
    spec.icp = 1e-4;
    spec.kvco = std::pow(2.0 * pi * 1e6, 2) * spec.tref * (spec.n / spec.tref) * spec.c / spec.icp;
    return spec;
}

model::NoiseSource flat(const std::string& name, model::NoiseKind kind, double value) {
    model::NoiseSource source;
    source.name = name;
    source.kind = kind;
    for (double f = 0.1; f < 2e10; f *= 10.0) {
        source.frequency_hz.push_back(f);
        source.psd.push_back(value);
    }
    return source;
}

}  // namespace

TEST_CASE("noise: white input noise through a second-order loop gives its noise bandwidth") {
    const auto spec = slow_loop();
    model::NoiseSet set;
    set.sources.push_back(flat("reference", model::NoiseKind::input_time, 1e-30));
    const auto figures = model::integrate_jitter(spec, set, 1.0, 1e9);

    const double omega = 2.0 * pi * 1e6;
    const double zeta = spec.r * spec.c * omega / 2.0;
    const double bandwidth = omega / 2.0 * (zeta + 1.0 / (4.0 * zeta));
    CHECK_NEAR(figures.total_s * figures.total_s / (1e-30 * bandwidth), 1.0, 0.02);
}

TEST_CASE("noise: a current into VCTRL moves the edges by Kvco over f_out times Z over s when the loop is open") {
    auto spec = slow_loop();
    spec.icp = 1e-16;
    const double f = 1e6;
    const std::complex<double> s(0.0, 2.0 * pi * f);
    const auto z = (1.0 + s * spec.r * spec.c) / (s * (spec.c + spec.c1 + s * spec.r * spec.c * spec.c1));
    const double expected = std::norm(spec.kvco * spec.tref / spec.n * z / s);
    CHECK_NEAR(model::noise_transfer(spec, model::NoiseKind::current, f) / expected, 1.0, 1e-6);
}

TEST_CASE("noise: inside the loop's bandwidth a pump current reads as an offset of Tref over Icp") {
    const auto spec = slow_loop();
    const double expected = std::pow(spec.tref / spec.icp, 2);
    CHECK_NEAR(model::noise_transfer(spec, model::NoiseKind::current, 1e3) / expected, 1.0, 1e-3);
    CHECK_NEAR(model::noise_transfer(spec, model::NoiseKind::input_time, 1e3), 1.0, 1e-3);
    CHECK(model::noise_transfer(spec, model::NoiseKind::vco_time, 1e3) < 1e-5);
}

TEST_CASE("noise: free-running ring noise of A over f squared integrates to A times the band's inverse ends") {
    auto spec = slow_loop();
    spec.icp = 1e-16;
    model::NoiseSource ring;
    ring.name = "ring";
    ring.kind = model::NoiseKind::vco_time;
    for (double f = 1e3; f < 2e9; f *= 10.0) {
        ring.frequency_hz.push_back(f);
        ring.psd.push_back(1e-22 / (f * f));
    }
    model::NoiseSet set;
    set.sources.push_back(ring);
    set.sources.push_back(flat("floor", model::NoiseKind::vco_time, 1e-37));
    const auto figures = model::integrate_jitter(spec, set, 1e5, 1e8);
    CHECK_NEAR(figures.sources[0].variance_s2 / (1e-22 * (1e-5 - 1e-8)), 1.0, 1e-3);
    CHECK_NEAR(figures.sources[1].variance_s2 / (1e-37 * (1e8 - 1e5)), 1.0, 1e-3);
    CHECK_NEAR(figures.total_s * figures.total_s, figures.sources[0].variance_s2 + figures.sources[1].variance_s2,
               1e-40);
}

TEST_CASE("noise: noise files of the ring and the pump read together") {
    const auto set = model::read_noise({noise_case("ring.noise"), noise_case("pump.noise")});
    CHECK(set.sources.size() == 3);
    CHECK_NEAR(set.ring_frequency_hz, 7e9, 1.0);
    for (const auto& source : set.sources) {
        if (source.name == "pump") {
            CHECK(source.kind == model::NoiseKind::current);
            CHECK_NEAR(source.at(1e6) / 2e-24, 1.0, 1e-9);
            CHECK_NEAR(source.at(std::sqrt(1e6 * 1e7)) / std::sqrt(2e-24 * 1e-24), 1.0, 1e-9);
        }
    }
    CHECK_THROWS(set.sources[0].at(1e10));
}

TEST_CASE("noise: a missing, garbled or short noise file fails") {
    CHECK_THROWS(model::read_noise({}));
    CHECK_THROWS(model::read_noise({noise_case("absent.noise")}));
    CHECK_THROWS(model::read_noise({noise_case("ring.noise"), noise_case("ring.noise")}));
    const std::string grid = "noise.frequency_hz = 1e4 1e6 1e9\n";
    CHECK_THROWS(model::parse_noise("noise.pump.current = 1e-24 1e-24 1e-24\n", "no grid"));
    CHECK_THROWS(model::parse_noise(grid, "no source"));
    CHECK_THROWS(model::parse_noise(grid + "noise.pump.current = 1e-24 x 1e-24\n", "garbled"));
    CHECK_THROWS(model::parse_noise(grid + "noise.pump.current = 1e-24 1e-24\n", "short"));
    CHECK_THROWS(model::parse_noise(grid + "noise.pump.current = 1e-24 -1e-24 1e-24\n", "negative"));
    CHECK_THROWS(model::parse_noise(grid + "noise.pump.voltage = 1e-24 1e-24 1e-24\n", "kind"));
    CHECK_THROWS(model::parse_noise(grid + "pump = 1e-24 1e-24 1e-24\n", "key"));
    CHECK_THROWS(model::parse_noise("noise.frequency_hz = 1e6 1e4 1e9\nnoise.pump.current = 1 1 1\n", "order"));
    CHECK_THROWS(model::parse_noise(grid + "noise.pump.current = 1e-24 1e-24 1e-24\n"
                                           "noise.pump.current = 1e-24 1e-24 1e-24\n",
                                    "twice"));
}
