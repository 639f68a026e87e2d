// Loop filter: R from VCTRL to VINT, C from VINT to ground, C1 from VCTRL to ground
#pragma once

namespace model {

struct FilterValues {
    double r = 0.0;
    double c = 0.0;
    double c1 = 0.0;
};

struct FilterState {
    double vctrl = 0.0;
    double vint = 0.0;
};

// Node voltages under constant currents into VCTRL and VINT, in closed form. We split the
// state into the total charge Q = C1 VCTRL + C VINT, which integrates the sum of the
// currents, and the difference D = VCTRL - VINT, which relaxes with tau = R C C1 / (C + C1)
// towards tau (Ictrl / C1 - Iint / C).
class FilterSegment {
public:
    FilterSegment(const FilterValues& values, const FilterState& start, double ictrl, double iint);

    FilterState at(double dt) const;
    double vctrl(double dt) const;

private:
    double c_ = 0.0;
    double c1_ = 0.0;
    double tau_ = 0.0;
    double charge_ = 0.0;
    double current_ = 0.0;
    double target_ = 0.0;
    double excess_ = 0.0;
};

}  // namespace model
