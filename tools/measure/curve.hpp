// Monotone cubic interpolation of a measured curve (the ring's tuning curves, VMID's settling)
#pragma once

#include <vector>

namespace measure {

// Fritsch-Carlson Hermite spline: keeps the data's monotony and gives a continuous slope.
// Beyond the ends it extends along the end slope.
class Curve {
public:
    Curve() = default;
    Curve(std::vector<double> x, std::vector<double> y);

    double value(double x) const;
    double slope(double x) const;
    double front() const { return x_.front(); }
    double back() const { return x_.back(); }
    bool empty() const { return x_.empty(); }

    // x where the curve equals y, for a rising curve; throws when y is outside its range
    double inverse(double y) const;

private:
    std::size_t segment(double x) const;

    std::vector<double> x_;
    std::vector<double> y_;
    std::vector<double> d_;
};

}  // namespace measure
