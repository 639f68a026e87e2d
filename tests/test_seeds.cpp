#include <filesystem>
#include <fstream>
#include <sstream>

#include "check.hpp"
#include "measure/command.hpp"
#include "measure/seeds.hpp"

using namespace measure;

namespace {

std::string seeds_case(const std::string& name) {
    return (std::filesystem::path(__FILE__).parent_path() / "cases" / "seeds" / name).string();
}

LoopRows rows(double bw_min, double bw_max, double pm_min, double coldlock) {
    LoopRows r;
    r.bw_min_mhz = bw_min;
    r.bw_max_mhz = bw_max;
    r.pm_min_deg = pm_min;
    r.coldlock_us = coldlock;
    r.bw_min_n = r.bw_max_n = r.pm_min_n = r.coldlock_n = 24;
    return r;
}

int worst_command(const std::vector<std::string>& seed_files, std::string& text) {
    std::string words;
    for (std::size_t k = 0; k < seed_files.size(); ++k)
        words += (k ? " " : "") + std::to_string(k + 1) + "=" + seeds_case(seed_files[k]);
    std::ostringstream out, err;
    const int status = run_command({"worst", "--nominal", seeds_case("nominal.txt"), "--seed-rows", words}, out, err);
    text = out.str();
    return status;
}

}  // namespace

TEST_CASE("seeds: the worst of the nominal run and three seeds, each with its seed and N") {
    std::string text;
    CHECK(worst_command({"seed_1.txt", "seed_2.txt", "seed_3.txt"}, text) == 0);
    CHECK(text.find("bw_min_mhz = 5.2300\nbw_min_n = 24\nbw_min_seed = 2\n") != std::string::npos);
    CHECK(text.find("bw_max_mhz = 9.1000\nbw_max_n = 20\nbw_max_seed = 3\n") != std::string::npos);
    CHECK(text.find("pm_min_deg = 63.500\npm_min_n = 20\npm_min_seed = 3\n") != std::string::npos);
    CHECK(text.find("coldlock_us = 4.8800\ncoldlock_n = 28\ncoldlock_seed = 2\n") != std::string::npos);
    CHECK(text.find("bw_min_nominal_mhz = 6.9600\n") != std::string::npos);
    CHECK(text.find("coldlock_nominal_us = 3.3200\n") != std::string::npos);
    CHECK(text.find("seeds = 3\n") != std::string::npos);
}

TEST_CASE("seeds: unequal figures give the same worst in both orders, and the nominal run can set it") {
    const LoopRows nominal = rows(7.0, 8.0, 66.0, 3.0);
    const LoopRows low = rows(5.0, 7.5, 60.0, 2.0);
    const LoopRows high = rows(7.5, 12.0, 67.0, 6.0);
    for (const auto& order : {std::vector<SeedRows>{{4, low}, {9, high}}, std::vector<SeedRows>{{9, high}, {4, low}}}) {
        const SeedWorst worst = worst_over_seeds(nominal, order);
        CHECK_NEAR(worst.bw_min.value, 5.0, 1e-12);
        CHECK(worst.bw_min.seed == 4);
        CHECK_NEAR(worst.bw_max.value, 12.0, 1e-12);
        CHECK(worst.bw_max.seed == 9);
        CHECK_NEAR(worst.pm_min.value, 60.0, 1e-12);
        CHECK(worst.pm_min.seed == 4);
        CHECK_NEAR(worst.coldlock.value, 6.0, 1e-12);
        CHECK(worst.coldlock.seed == 9);
    }
    const SeedWorst kept = worst_over_seeds(nominal, {{3, rows(7.5, 7.9, 66.5, 2.9)}});
    CHECK(kept.bw_min.seed == 0 && kept.bw_max.seed == 0 && kept.pm_min.seed == 0 && kept.coldlock.seed == 0);
    CHECK_NEAR(kept.coldlock.value, 3.0, 1e-12);
    CHECK_THROWS(worst_over_seeds(nominal, {{0, low}}));
}

TEST_CASE("seeds: a garbled, missing or short rows file fails the command") {
    std::string text;
    CHECK(worst_command({"seed_1.txt", "garbled.txt"}, text) != 0);
    CHECK(worst_command({"seed_1.txt", "absent.txt"}, text) != 0);
    CHECK(worst_command({"no_pm.txt", "seed_2.txt"}, text) != 0);
    std::istringstream doubled("bw_min_mhz = 6\nbw_min_mhz = 7\n");
    CHECK_THROWS(parse_rows(doubled, "doubled"));
    std::ostringstream out, err;
    CHECK(run_command({"worst", "--nominal", seeds_case("nominal.txt"), "--seed-rows", ""}, out, err) != 0);
    CHECK(run_command({"worst", "--nominal", seeds_case("nominal.txt"), "--seed-rows",
                       "1=" + seeds_case("seed_1.txt") + " 1=" + seeds_case("seed_2.txt")},
                      out, err) != 0);
}

TEST_CASE("seeds: a seed without lock sets the cold lock in both orders, even against a longer locked one") {
    const LoopRows nominal = rows(7.0, 8.0, 66.0, 3.0);
    LoopRows unlocked = rows(4.0, 7.0, 65.0, 12.0);
    unlocked.coldlock_unlocked = 1;
    const LoopRows slow = rows(6.5, 8.5, 64.0, 30.0);
    for (const auto& order :
         {std::vector<SeedRows>{{1, unlocked}, {5, slow}}, std::vector<SeedRows>{{5, slow}, {1, unlocked}}}) {
        const SeedWorst worst = worst_over_seeds(nominal, order);
        CHECK(worst.coldlock.seed == 1);
        CHECK(worst.coldlock.unlocked);
        CHECK_NEAR(worst.coldlock.value, 12.0, 1e-12);
        CHECK(worst.unlocked.size() == 1 && worst.unlocked.front().seed == 1);
        CHECK_NEAR(worst.bw_min.value, 4.0, 1e-12);
        CHECK(worst.bw_min.seed == 1);
        CHECK(worst.pm_min.seed == 5);
    }
    LoopRows longer = unlocked;
    longer.coldlock_us = 40.0;
    for (const auto& order :
         {std::vector<SeedRows>{{1, unlocked}, {2, longer}}, std::vector<SeedRows>{{2, longer}, {1, unlocked}}}) {
        CHECK(worst_over_seeds(nominal, order).coldlock.seed == 2);
        CHECK(worst_over_seeds(nominal, order).unlocked.size() == 2);
    }
    CHECK(!worst_over_seeds(nominal, {{5, slow}}).coldlock.unlocked);
}

TEST_CASE("seeds: the count of N without lock is read, and a garbled count fails") {
    const std::string base = "bw_min_mhz = 4\nbw_min_n = 24\nbw_max_mhz = 7\nbw_max_n = 16\npm_min_deg = 65\n"
                             "pm_min_n = 24\ncoldlock_us = 39.997\ncoldlock_n = 24\n";
    std::istringstream counted(base + "coldlock_unlocked = 1\n");
    CHECK(parse_rows(counted, "counted").coldlock_unlocked == 1);
    std::istringstream plain(base);
    CHECK(parse_rows(plain, "plain").coldlock_unlocked == 0);
    for (const char* count : {"0.5", "5", "-1", "many"}) {
        std::istringstream garbled(base + "coldlock_unlocked = " + count + "\n");
        CHECK_THROWS(parse_rows(garbled, "garbled"));
    }

    // the command names the seed and N without lock on a line of its own
    const auto folder = std::filesystem::temp_directory_path() / "buttress_seeds_unlocked";
    std::filesystem::create_directories(folder);
    const std::string unlocked = (folder / "seed_1.txt").string();
    {
        std::ofstream file(unlocked);
        file << base << "coldlock_unlocked = 1\n";
    }
    std::ostringstream out, err;
    CHECK(run_command({"worst", "--nominal", seeds_case("nominal.txt"), "--seed-rows",
                       "1=" + unlocked + " 2=" + seeds_case("seed_2.txt")},
                      out, err) == 0);
    const std::string text = out.str();
    CHECK(text.find("coldlock_us = 39.9970\ncoldlock_n = 24\ncoldlock_seed = 1\ncoldlock_unlocked_runs = 1\n") !=
          std::string::npos);
    CHECK(text.find("\nno lock: seed 1 at N 24, cold lock beyond 40.00 us, 1 of 4 N without lock\n") !=
          std::string::npos);
    CHECK(text.find("bw_min_mhz = 4.0000\nbw_min_n = 24\nbw_min_seed = 1\n") != std::string::npos);
    std::filesystem::remove_all(folder);
}

TEST_CASE("seeds: the longest relock, with a seed that did not relock ahead of every locked one") {
    auto with_relock = [](double us, bool locked) {
        LoopRows r = rows(7.0, 9.0, 65.0, 3.0);
        r.has_relock = true;
        r.relock_us = us;
        r.relock_locked = locked;
        return r;
    };
    const LoopRows nominal = with_relock(0.40, true);
    SeedWorst worst = worst_over_seeds(nominal, {{1, with_relock(0.55, true)}, {2, with_relock(0.45, true)}});
    CHECK(worst.relock.seed == 1 && std::fabs(worst.relock.value - 0.55) < 1e-12 && !worst.relock.unlocked);
    worst = worst_over_seeds(nominal, {{1, with_relock(0.55, true)}, {2, with_relock(0.30, false)}});
    CHECK(worst.relock.seed == 2 && worst.relock.unlocked);
    CHECK_THROWS(worst_over_seeds(nominal, {{1, rows(7.0, 9.0, 65.0, 3.0)}}));

    std::istringstream half("bw_min_mhz = 7\nbw_min_n = 16\nbw_max_mhz = 9\nbw_max_n = 28\npm_min_deg = 65\n"
                            "pm_min_n = 16\ncoldlock_us = 3\ncoldlock_n = 28\nrelock_us = 0.4\n");
    CHECK_THROWS(parse_rows(half, "relock without its flag"));
}
