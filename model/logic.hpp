// The Verilated pll_ctrl behind a plain interface
#pragma once

#include <memory>

namespace model {

struct LogicOutputs {
    int band = 0;
    int icp = 0;
    int msel = 0;
    bool ring_en = false;
    bool div_rstn = false;
    bool pd_en = false;
    bool fd_en = false;
    bool preset = false;
    bool locked = false;
    bool lol = false;
    bool cal_fail = false;
    int rdata = 0;

    bool operator==(const LogicOutputs& other) const;
    bool operator!=(const LogicOutputs& other) const { return !(*this == other); }
};

struct LogicInputs {
    bool clk_ref = false;
    bool ck_i = false;
    bool rst_n = false;
    bool si = false;
    bool sq = false;
    bool reg_we = false;
    int reg_addr = 0;
    int reg_wdata = 0;
};

class Logic {
public:
    Logic();
    ~Logic();
    Logic(const Logic&) = delete;
    Logic& operator=(const Logic&) = delete;

    // applies the inputs, settles the logic and returns its outputs
    LogicOutputs apply(const LogicInputs& inputs);

private:
    struct Impl;
    std::unique_ptr<Impl> impl_;
};

}  // namespace model
