#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>

#include "bench.hpp"

int main(int argc, char** argv) {
    std::string folder;
    std::string log_path;
    for (int k = 1; k < argc; k += 2) {
        const std::string flag = argv[k];
        if (k + 1 >= argc || (flag != "--params-dir" && flag != "--log")) {
            std::cerr << "usage: pll_logic_bench --params-dir FOLDER [--log FILE]\n";
            return 2;
        }
        (flag == "--log" ? log_path : folder) = argv[k + 1];
    }
    if (folder.empty()) {
        std::cerr << "pll_logic_bench: --params-dir is needed\n";
        return 2;
    }

    std::ofstream file;
    std::ostream quiet(nullptr);
    std::ostream* log = &quiet;
    if (!log_path.empty()) {
        file.open(log_path);
        if (!file) {
            std::cerr << "pll_logic_bench: cannot write " << log_path << "\n";
            return 2;
        }
        log = &file;
    }

    logic_bench::Bench bench(std::cout, *log);
    bench.load_sets(folder);
    logic_bench::run_cases(bench);

    const int failures = bench.failures();
    const int checks = bench.checks();
    std::printf("model_runs = %d\n", bench.runs());
    std::printf("checks = %d\n", checks);
    std::printf("failures = %d\n", failures);
    std::printf("%d passed, %d failed\n", checks - failures, failures);
    return 0;
}
