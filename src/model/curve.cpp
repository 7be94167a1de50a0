// ----------------------------------------------------------------------------
// curve.cpp    interpolation of measured curves
// ----------------------------------------------------------------------------
#include "model/curve.h"

#include <algorithm>
#include <cmath>
#include <stdexcept>

namespace kitspan::model {

namespace {

std::size_t segment(const std::vector<double>& x, double at) {
    auto upper = std::upper_bound(x.begin() + 1, x.end() - 1, at);
    return std::size_t(upper - x.begin()) - 1;
}

}  // namespace

// ----------------------------------------------------------------------------
// Piecewise linear
// ----------------------------------------------------------------------------

double interpolate(const Curve& curve, double x) {
    if (curve.x.size() < 2 || curve.x.size() != curve.y.size())
        throw std::invalid_argument("interpolate: a curve needs two or more points");
    const std::size_t k = segment(curve.x, x);
    const double share = (x - curve.x[k]) / (curve.x[k + 1] - curve.x[k]);
    return curve.y[k] + share * (curve.y[k + 1] - curve.y[k]);
}

double chord_slope(const Curve& curve, double from, double to) {
    return (interpolate(curve, to) - interpolate(curve, from)) / (to - from);
}

double fitted_slope(const Curve& curve, double from, double to) {
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < curve.x.size(); ++k) {
        if (curve.x[k] < from || curve.x[k] > to) continue;
        n += 1, sx += curve.x[k], sy += curve.y[k], sxx += curve.x[k] * curve.x[k], sxy += curve.x[k] * curve.y[k];
    }
    if (n < 3) return chord_slope(curve, from, to);
    return (n * sxy - sx * sy) / (n * sxx - sx * sx);
}

double pump_current(const Curve& up, const Curve& dn, double vctrl) {
    const double at = std::clamp(vctrl, up.x.front(), up.x.back());
    return 0.5 * (std::fabs(interpolate(up, at)) + std::fabs(interpolate(dn, at)));
}

// ----------------------------------------------------------------------------
// Natural cubic spline
// ----------------------------------------------------------------------------

Spline::Spline(const Curve& curve) : x_(curve.x), y_(curve.y), second_(curve.x.size(), 0.0) {
    const std::size_t n = x_.size();
    if (n < 2 || n != y_.size()) throw std::invalid_argument("spline: a curve needs two or more points");

    // tridiagonal solve for the inner second derivatives
    std::vector<double> diagonal(n, 1.0), right(n, 0.0), upper(n, 0.0);
    for (std::size_t k = 1; k + 1 < n; ++k) {
        const double h0 = x_[k] - x_[k - 1], h1 = x_[k + 1] - x_[k];
        const double lower = h0 / 6;
        diagonal[k] = (h0 + h1) / 3 - lower * upper[k - 1];
        upper[k] = h1 / 6 / diagonal[k];
        right[k] = ((y_[k + 1] - y_[k]) / h1 - (y_[k] - y_[k - 1]) / h0 - lower * right[k - 1]) / diagonal[k];
    }
    for (std::size_t k = n - 1; k-- > 1;) second_[k] = right[k] - upper[k] * second_[k + 1];
}

double Spline::operator()(double x) const {
    if (x <= x_.front()) return y_.front() + derivative(x_.front()) * (x - x_.front());
    if (x >= x_.back()) return y_.back() + derivative(x_.back()) * (x - x_.back());
    const std::size_t k = segment(x_, x);
    const double h = x_[k + 1] - x_[k];
    const double a = (x_[k + 1] - x) / h, b = (x - x_[k]) / h;
    return a * y_[k] + b * y_[k + 1] + ((a * a * a - a) * second_[k] + (b * b * b - b) * second_[k + 1]) * h * h / 6;
}

double Spline::derivative(double x) const {
    const std::size_t k = segment(x_, std::clamp(x, x_.front(), x_.back()));
    const double h = x_[k + 1] - x_[k];
    const double at = std::clamp(x, x_[k], x_[k + 1]);
    const double a = (x_[k + 1] - at) / h, b = (at - x_[k]) / h;
    return (y_[k + 1] - y_[k]) / h + ((1 - 3 * a * a) * second_[k] + (3 * b * b - 1) * second_[k + 1]) * h / 6;
}

double Spline::solve(double value, double from, double to) const {
    double low = from, high = to;
    double at_low = (*this)(low) - value, at_high = (*this)(high) - value;
    if (at_low == 0) return low;
    if (at_high == 0) return high;
    if ((at_low > 0) == (at_high > 0)) throw std::domain_error("spline: the value is not reached in the range");
    for (int step = 0; step < 200 && high - low > 1e-15 * (std::fabs(low) + std::fabs(high) + 1e-30); ++step) {
        const double middle = 0.5 * (low + high);
        const double at_middle = (*this)(middle) - value;
        if ((at_middle > 0) == (at_low > 0)) low = middle, at_low = at_middle;
        else high = middle;
    }
    return 0.5 * (low + high);
}

}  // namespace kitspan::model
