#include <cstdio>
#include <fstream>
#include <iostream>
#include <string>
#include <vector>

#include "measure/ring.hpp"
#include "measure/wave.hpp"
#include "trim/trim.hpp"

int main(int argc, char** argv) {
    const std::vector<std::string> args(argv + 1, argv + argc);
    if (args.size() != 2) {
        std::cerr << "usage: pll_trimgen CURVES OUT.svh\n";
        return 2;
    }
    try {
        const measure::RingCurves curves = measure::read_curves(args[0]);
        if (curves.comments.empty()) throw measure::Error(args[0] + " has no first comment naming its run");
        const auto entries = trim::trim_codes(curves);

        // write beside the target and rename, so a failed run leaves the old table
        const std::string scratch = args[1] + ".new";
        {
            std::ofstream out(scratch);
            if (!out) throw measure::Error("cannot write " + scratch);
            trim::write_table(out, entries, args[0] + " (" + curves.comments.front() + ")");
            if (!out) throw measure::Error("write error on " + scratch);
        }
        if (std::rename(scratch.c_str(), args[1].c_str()) != 0) throw measure::Error("cannot replace " + args[1]);
    } catch (const std::exception& error) {
        std::cerr << "pll_trimgen: " << error.what() << "\n";
        return 1;
    }
    return 0;
}
