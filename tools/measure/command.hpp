// pll_measure command line
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

// arguments without the program name; returns the exit code
int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
