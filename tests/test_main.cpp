#include "check.hpp"

int main() {
    int passed = 0;
    int failed = 0;
    for (const auto& test : check::registry()) {
        try {
            test.body();
            ++passed;
            std::cout << "ok   " << test.name << "\n";
        } catch (const check::Failure& failure) {
            ++failed;
            std::cout << "FAIL " << test.name << ": " << failure.what << "\n";
        } catch (const std::exception& error) {
            ++failed;
            std::cout << "FAIL " << test.name << ": unexpected exception: " << error.what() << "\n";
        }
    }
    std::cout << passed << " passed, " << failed << " failed\n";
    return failed == 0 ? 0 : 1;
}
