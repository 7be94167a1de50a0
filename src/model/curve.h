// ----------------------------------------------------------------------------
// curve.h    interpolation of measured curves
// ----------------------------------------------------------------------------
#pragma once

#include "model/parameters.h"

namespace kitspan::model {

// Straight lines between samples, carried on past the ends with the slope of
// the end segment. Used for the charge per cycle, where a pulse longer than
// the sweep adds charge at the pump's full current.
double interpolate(const Curve& curve, double x);
double chord_slope(const Curve& curve, double from, double to);

// Least-squares slope of the samples inside [from, to], or the chord when
// fewer than three lie there
double fitted_slope(const Curve& curve, double from, double to);

// Mean of the up and dn currents' magnitudes at vctrl, held at the end
// values outside the sweep
double pump_current(const Curve& up, const Curve& dn, double vctrl);

// Natural cubic spline for the tuning curves, which carry only a few points
// and whose slope sets the loop gain. Straight samples give a straight line.
class Spline {
public:
    Spline() = default;
    explicit Spline(const Curve& curve);

    double operator()(double x) const;
    double derivative(double x) const;
    double low() const { return x_.front(); }
    double high() const { return x_.back(); }

    // x where the spline equals value inside [from, to]; throws when the
    // spline does not cross it there
    double solve(double value, double from, double to) const;

private:
    std::vector<double> x_, y_, second_;
};

}  // namespace kitspan::model
