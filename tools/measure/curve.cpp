#include "measure/curve.hpp"

#include <algorithm>
#include <cmath>

#include "measure/wave.hpp"

namespace measure {

Curve::Curve(std::vector<double> x, std::vector<double> y) : x_(std::move(x)), y_(std::move(y)) {
    const std::size_t n = x_.size();
    if (n < 2 || y_.size() != n) throw Error("a curve needs at least two points and as many values as points");
    for (std::size_t k = 1; k < n; ++k)
        if (!(x_[k] > x_[k - 1])) throw Error("curve points must be ascending");

    std::vector<double> secant(n - 1);
    for (std::size_t k = 0; k + 1 < n; ++k) secant[k] = (y_[k + 1] - y_[k]) / (x_[k + 1] - x_[k]);

    d_.assign(n, 0.0);
    d_.front() = secant.front();
    d_.back() = secant.back();
    for (std::size_t k = 1; k + 1 < n; ++k) {
        if (secant[k - 1] * secant[k] <= 0.0) continue;
        const double h0 = x_[k] - x_[k - 1];
        const double h1 = x_[k + 1] - x_[k];
        const double w0 = 2.0 * h1 + h0;
        const double w1 = h1 + 2.0 * h0;
        d_[k] = (w0 + w1) / (w0 / secant[k - 1] + w1 / secant[k]);
    }
}

std::size_t Curve::segment(double x) const {
    auto upper = std::upper_bound(x_.begin(), x_.end(), x);
    std::size_t k = upper == x_.begin() ? 0 : static_cast<std::size_t>(upper - x_.begin()) - 1;
    return std::min(k, x_.size() - 2);
}

double Curve::value(double x) const {
    if (x <= x_.front()) return y_.front() + d_.front() * (x - x_.front());
    if (x >= x_.back()) return y_.back() + d_.back() * (x - x_.back());
    const std::size_t k = segment(x);
    const double h = x_[k + 1] - x_[k];
    const double t = (x - x_[k]) / h;
    const double t2 = t * t;
    const double t3 = t2 * t;
    return (2 * t3 - 3 * t2 + 1) * y_[k] + (t3 - 2 * t2 + t) * h * d_[k] + (-2 * t3 + 3 * t2) * y_[k + 1] +
           (t3 - t2) * h * d_[k + 1];
}

double Curve::slope(double x) const {
    if (x <= x_.front()) return d_.front();
    if (x >= x_.back()) return d_.back();
    const std::size_t k = segment(x);
    const double h = x_[k + 1] - x_[k];
    const double t = (x - x_[k]) / h;
    const double t2 = t * t;
    return ((6 * t2 - 6 * t) * y_[k] + (-6 * t2 + 6 * t) * y_[k + 1]) / h + (3 * t2 - 4 * t + 1) * d_[k] +
           (3 * t2 - 2 * t) * d_[k + 1];
}

double Curve::inverse(double y) const {
    if (!(y >= y_.front() && y <= y_.back())) throw Error("value outside the curve's range");
    double low = x_.front();
    double high = x_.back();
    for (int k = 0; k < 200 && high - low > 1e-15; ++k) {
        const double middle = 0.5 * (low + high);
        if (value(middle) < y)
            low = middle;
        else
            high = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace measure
