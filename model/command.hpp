// Command line of pll_model
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace model {

int run_command(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace model
