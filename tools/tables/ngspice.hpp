#pragma once

#include <map>
#include <string>
#include <vector>

namespace tables {

// Start-up file for the OSDI model, one thread
void write_spiceinit(const std::string& folder, const std::string& osdi);

// Runs "ngspice -b deck" in the folder, log beside the deck. Throws on a non-zero exit or on a
// log that shows an aborted or failed run.
void run_ngspice(const std::string& folder, const std::string& deck);

// Throws when the log text shows a failed run, though ngspice may still exit with 0.
void check_log(const std::string& log, const std::string& name);

// wrdata output (wr_singlescale, wr_vecnames) by column name
std::map<std::string, std::vector<double>> read_wrdata(const std::string& path, size_t min_rows = 3);

}  // namespace tables
