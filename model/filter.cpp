#include "model/filter.hpp"

#include <cmath>

namespace model {

FilterSegment::FilterSegment(const FilterValues& values, const FilterState& start, double ictrl, double iint)
    : c_(values.c), c1_(values.c1) {
    tau_ = values.r * values.c * values.c1 / (values.c + values.c1);
    charge_ = c1_ * start.vctrl + c_ * start.vint;
    current_ = ictrl + iint;
    target_ = tau_ * (ictrl / c1_ - iint / c_);
    excess_ = (start.vctrl - start.vint) - target_;
}

FilterState FilterSegment::at(double dt) const {
    const double charge = charge_ + current_ * dt;
    const double difference = target_ + excess_ * std::exp(-dt / tau_);
    const double total = c_ + c1_;
    return {(charge + c_ * difference) / total, (charge - c1_ * difference) / total};
}

double FilterSegment::vctrl(double dt) const { return at(dt).vctrl; }

}  // namespace model
