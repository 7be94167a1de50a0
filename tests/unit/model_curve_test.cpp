// ----------------------------------------------------------------------------
// model_curve_test.cpp    interpolation of measured curves
// ----------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "model/curve.h"

namespace kitspan::model {
namespace {

TEST(ModelCurve, LinesAndTheirExtension)
{
    const Curve curve{{0, 1, 3}, {0, 2, 3}};
    EXPECT_DOUBLE_EQ(interpolate(curve, 0.5), 1.0);
    EXPECT_DOUBLE_EQ(interpolate(curve, 2.0), 2.5);
    EXPECT_DOUBLE_EQ(interpolate(curve, -1.0), -2.0);
    EXPECT_DOUBLE_EQ(interpolate(curve, 5.0), 4.0);
    EXPECT_DOUBLE_EQ(chord_slope(curve, 0.5, 2.0), 1.0);
    EXPECT_THROW(interpolate(Curve{{1}, {1}}, 0), std::invalid_argument);
}

// Samples 4 ps apart with a bow that is even about zero: the least-squares
// slope is the odd part alone, where a chord through two samples is not.
TEST(ModelCurve, FittedSlopeIgnoresAnEvenBow)
{
    Curve charge;
    for (int k = -3; k <= 3; ++k) {
        const double e = 4e-12 * k;
        charge.x.push_back(e);
        charge.y.push_back(-5e-6 * e + 3e-17 + (k % 2 ? 4e-17 : 0.0));
    }
    EXPECT_NEAR(fitted_slope(charge, -10e-12, 10e-12), -5e-6, 1e-12);
    EXPECT_GT(std::fabs(chord_slope(charge, 0, 4e-12) + 5e-6), 1e-6);
    EXPECT_NEAR(fitted_slope(charge, 1e-12, 7e-12), chord_slope(charge, 1e-12, 7e-12), 1e-18);
}

TEST(ModelCurve, SplineThroughThreePoints)
{
    const Curve tuning{{0.25, 0.35, 0.45}, {6e9, 4e9, 2.5e9}};
    const Spline spline(tuning);
    for (std::size_t k = 0; k < 3; ++k) EXPECT_NEAR(spline(tuning.x[k]), tuning.y[k], 1e-3);

    // slope against a numerical derivative
    const double step = 1e-7;
    EXPECT_NEAR(spline.derivative(0.33), (spline(0.33 + step) - spline(0.33 - step)) / (2 * step), 1e3);
    EXPECT_NEAR(spline.derivative(0.42), (spline(0.42 + step) - spline(0.42 - step)) / (2 * step), 1e3);
    EXPECT_LT(spline.derivative(0.35), 0);

    // straight past the ends with the end slope
    EXPECT_NEAR(spline(0.20), spline(0.25) - 0.05 * spline.derivative(0.25), 1);
    EXPECT_NEAR(spline.solve(4e9, 0.2, 0.5), 0.35, 1e-12);
    EXPECT_THROW(spline.solve(9e9, 0.25, 0.45), std::domain_error);
}

TEST(ModelCurve, StraightSamplesGiveAStraightSpline)
{
    const Spline spline(Curve{{0.1, 0.3, 0.35, 0.6}, {5, 3, 2.5, 0}});
    EXPECT_NEAR(spline(0.2), 4, 1e-12);
    EXPECT_NEAR(spline(0.5), 1, 1e-12);
    EXPECT_NEAR(spline.derivative(0.45), -10, 1e-9);
}

TEST(ModelCurve, PumpCurrentIsTheMeanMagnitude)
{
    const Curve up{{0.1, 0.6}, {-2e-6, -6e-6}};
    const Curve dn{{0.1, 0.6}, {4e-6, 4e-6}};
    EXPECT_NEAR(pump_current(up, dn, 0.35), 4e-6, 1e-18);
    EXPECT_NEAR(pump_current(up, dn, 0.0), 3e-6, 1e-18);
    EXPECT_NEAR(pump_current(up, dn, 0.7), 5e-6, 1e-18);
}

}  // namespace
}  // namespace kitspan::model
