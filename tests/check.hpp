#pragma once
#include <cmath>
#include <functional>
#include <iostream>
#include <string>
#include <vector>

namespace check {

struct Case {
    std::string name;
    std::function<void()> body;
};

inline std::vector<Case>& registry() {
    static std::vector<Case> cases;
    return cases;
}

struct Register {
    Register(const char* name, std::function<void()> body) { registry().push_back({name, std::move(body)}); }
};

struct Failure {
    std::string what;
};

inline void fail(const std::string& what, const char* file, int line) {
    throw Failure{std::string(file) + ":" + std::to_string(line) + ": " + what};
}

}  // namespace check

#define CHECK_JOIN2(a, b) a##b
#define CHECK_JOIN(a, b) CHECK_JOIN2(a, b)
#define TEST_CASE(name)                                                                  \
    static void CHECK_JOIN(test_body_, __LINE__)();                                      \
    static check::Register CHECK_JOIN(test_reg_, __LINE__)(name, CHECK_JOIN(test_body_, __LINE__)); \
    static void CHECK_JOIN(test_body_, __LINE__)()

#define CHECK(cond)                                                   \
    do {                                                              \
        if (!(cond)) check::fail("CHECK(" #cond ")", __FILE__, __LINE__); \
    } while (0)

#define CHECK_NEAR(a, b, tol)                                                                     \
    do {                                                                                          \
        double check_a = (a), check_b = (b);                                                      \
        if (!(std::fabs(check_a - check_b) <= (tol)))                                             \
            check::fail("CHECK_NEAR(" #a ", " #b "): " + std::to_string(check_a) + " vs " +       \
                            std::to_string(check_b),                                              \
                        __FILE__, __LINE__);                                                      \
    } while (0)

#define CHECK_THROWS(expr)                                                        \
    do {                                                                          \
        bool check_threw = false;                                                 \
        try {                                                                     \
            (void)(expr);                                                         \
        } catch (const check::Failure&) {                                         \
            throw;                                                                \
        } catch (...) {                                                           \
            check_threw = true;                                                   \
        }                                                                         \
        if (!check_threw) check::fail("CHECK_THROWS(" #expr ")", __FILE__, __LINE__); \
    } while (0)
