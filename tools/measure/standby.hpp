// The first CK_i edge and the first detector window after a standby exit
#pragma once

#include <ostream>
#include <string>
#include <vector>

namespace measure {

struct ExitTraces {
    const std::vector<double>* time = nullptr;
    const std::vector<double>* ref = nullptr;
    const std::vector<double>* release = nullptr;  // DIV_RSTN
    const std::vector<double>* enable = nullptr;   // PD_EN
    const std::vector<double>* cki = nullptr;
    const std::vector<double>* ckq = nullptr;
    const std::vector<double>* up = nullptr;
    const std::vector<double>* dn = nullptr;
    const std::vector<double>* current = nullptr;  // into VCTRL
};

struct ExitFigures {
    double edge_s = 0.0;     // first CK_i edge after the release minus the REF edge one period later, CK_i late positive
    double up_s = 0.0;       // first UP pulse after PD_EN rises
    bool both_halves = false;
    double charge_c = 0.0;   // into VCTRL from PD_EN rising to the end of the run
    double lead_s = 0.0;     // REF minus CK_i in the first window
    double release_s = 0.0;  // DIV_RSTN after the REF edge that releases it
    double tref_s = 0.0;
};

// The run must hold CK_i and CK_q low until DIV_RSTN rises, release the dividers within a quarter
// period of a REF edge and go on for at least `settle` after both flops of the first window clear.
ExitFigures exit_figures(const ExitTraces& traces, double vdd, double settle = 0.2e-9);

// "exit" command of pll_measure
int run_exit(const std::vector<std::string>& args, std::ostream& out, std::ostream& err);

}  // namespace measure
