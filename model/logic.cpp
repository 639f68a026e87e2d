#include "model/logic.hpp"

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace model {

bool LogicOutputs::operator==(const LogicOutputs& o) const {
    return band == o.band && icp == o.icp && msel == o.msel && ring_en == o.ring_en && div_rstn == o.div_rstn &&
           pd_en == o.pd_en && fd_en == o.fd_en && preset == o.preset && locked == o.locked && lol == o.lol &&
           cal_fail == o.cal_fail && rdata == o.rdata;
}

struct Logic::Impl {
    VerilatedContext context;
    Vpll_ctrl top{&context};
};

Logic::Logic() : impl_(std::make_unique<Impl>()) {}

Logic::~Logic() { impl_->top.final(); }

LogicOutputs Logic::apply(const LogicInputs& in) {
    auto& top = impl_->top;
    top.clk_ref = in.clk_ref;
    top.ck_i = in.ck_i;
    top.rst_n = in.rst_n;
    top.si = in.si;
    top.sq = in.sq;
    top.reg_we = in.reg_we;
    top.reg_addr = static_cast<uint8_t>(in.reg_addr & 0x7);
    top.reg_wdata = static_cast<uint16_t>(in.reg_wdata & 0xffff);
    top.eval();

    LogicOutputs out;
    out.band = top.band;
    out.icp = top.icp;
    out.msel = top.msel;
    out.ring_en = top.ring_en;
    out.div_rstn = top.div_rstn;
    out.pd_en = top.pd_en;
    out.fd_en = top.fd_en;
    out.preset = top.preset;
    out.locked = top.locked;
    out.lol = top.lol;
    out.cal_fail = top.cal_fail;
    out.rdata = top.reg_rdata;
    return out;
}

}  // namespace model
