#include "tables/ngspice.hpp"

#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <cstring>
#include <fcntl.h>
#include <fstream>
#include <sstream>
#include <stdexcept>
#include <sys/wait.h>
#include <unistd.h>

namespace tables {

void write_spiceinit(const std::string& folder, const std::string& osdi) {
    std::ofstream file(folder + "/.spiceinit");
    file << "set num_threads=1\n"
         << "set ng_nomodcheck\n"
         << "set norefvalue\n"
         << "set numdgt=10\n"
         << "osdi " << osdi << "\n";
    if (!file) throw std::runtime_error("cannot write " + folder + "/.spiceinit");
}

void run_ngspice(const std::string& folder, const std::string& deck) {
    std::string stem = deck.substr(0, deck.rfind('.'));
    std::string log = stem + ".log";

    pid_t child = fork();
    if (child < 0) throw std::runtime_error(std::string("fork: ") + std::strerror(errno));
    if (child == 0) {
        if (chdir(folder.c_str()) != 0) _exit(126);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0) _exit(126);
        dup2(out, STDOUT_FILENO);
        dup2(out, STDERR_FILENO);
        close(out);
        int none = open("/dev/null", O_RDONLY);
        if (none >= 0) dup2(none, STDIN_FILENO);
        setenv("SPICE_USERINIT_DIR", ".", 1);
        execlp("ngspice", "ngspice", "-b", deck.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }

    int status = 0;
    while (waitpid(child, &status, 0) < 0)
        if (errno != EINTR) throw std::runtime_error(std::string("waitpid: ") + std::strerror(errno));
    if (WIFEXITED(status) && WEXITSTATUS(status) == 127) throw std::runtime_error("ngspice not found on PATH");
    if (WIFEXITED(status) && WEXITSTATUS(status) == 126)
        throw std::runtime_error("cannot start ngspice in " + folder);
    if (WIFSIGNALED(status))
        throw std::runtime_error(deck + ": ngspice killed by signal " + std::to_string(WTERMSIG(status)));
    if (WEXITSTATUS(status) != 0)
        throw std::runtime_error(deck + ": ngspice exit code " + std::to_string(WEXITSTATUS(status)) + ", see " +
                                 folder + "/" + log);

    std::ifstream file(folder + "/" + log);
    if (!file) throw std::runtime_error("missing log " + folder + "/" + log);
    std::stringstream text;
    text << file.rdbuf();
    check_log(text.str(), folder + "/" + log);
}

void check_log(const std::string& log, const std::string& name) {
    static const char* bad[] = {"aborted", "Timestep too small", "Error:", "ERROR",
                                "no such vector", "doAnalyses"};
    for (const char* marker : bad)
        if (log.find(marker) != std::string::npos)
            throw std::runtime_error(name + ": ngspice log contains \"" + marker + "\"");
}

std::map<std::string, std::vector<double>> read_wrdata(const std::string& path, size_t min_rows) {
    std::ifstream file(path);
    if (!file) throw std::runtime_error("missing output " + path);

    std::string line;
    if (!std::getline(file, line)) throw std::runtime_error(path + ": empty");
    std::vector<std::string> names;
    std::istringstream header(line);
    for (std::string name; header >> name;) names.push_back(name);
    if (names.size() < 2) throw std::runtime_error(path + ": no column names");

    std::map<std::string, std::vector<double>> columns;
    for (const auto& name : names)
        if (!columns.emplace(name, std::vector<double>()).second)
            throw std::runtime_error(path + ": repeated column " + name);

    int number = 1;
    while (std::getline(file, line)) {
        ++number;
        if (line.find_first_not_of(" \t\r") == std::string::npos) continue;
        std::istringstream fields(line);
        std::vector<double> row;
        for (std::string field; fields >> field;) {
            char* end = nullptr;
            double value = std::strtod(field.c_str(), &end);
            if (end != field.c_str() + field.size() || !std::isfinite(value))
                throw std::runtime_error(path + ":" + std::to_string(number) + ": bad number " + field);
            row.push_back(value);
        }
        if (row.size() != names.size())
            throw std::runtime_error(path + ":" + std::to_string(number) + ": expected " +
                                     std::to_string(names.size()) + " values");
        for (size_t i = 0; i < row.size(); ++i) columns[names[i]].push_back(row[i]);
    }
    if (columns[names[0]].size() < min_rows) throw std::runtime_error(path + ": too few rows");
    return columns;
}

}  // namespace tables
