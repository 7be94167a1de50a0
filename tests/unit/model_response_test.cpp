// ----------------------------------------------------------------------------
// model_response_test.cpp    loop transfer and step fit
// ----------------------------------------------------------------------------
#include <cmath>
#include <string>
#include <vector>

#include <gtest/gtest.h>

#include "model/loop.h"
#include "model/response.h"

namespace kitspan::model {
namespace {

constexpr double period = 1 / reference_frequency;
constexpr double pi     = 3.141592653589793;

Parameters linear_loop() {
    return read_parameters(std::string(KITSPAN_CASES_DIR) + "/model_linear.params");
}

Parameters scaled(Parameters p, double proportional, double integral) {
    for (double& charge : p.charge_vbp.y) charge *= proportional;
    for (double& charge : p.charge_c1.y) charge *= integral;
    return p;
}

// ----------------------------------------------------------------------------
// Gains
// ----------------------------------------------------------------------------

// K = kvbp R I2 / N and Ki = |df/dv| I1 / (N C1), from the numbers typed
// into the linear case
TEST(ModelResponse, GainsFromTheMeasuredFigures)
{
    const Parameters p = linear_loop();
    const Gains g = loop_gains(p, 4, 16);
    const double i1 = -interpolate(p.charge_c1, 100e-12) / 100e-12;
    const double i2 = -interpolate(p.charge_vbp, 100e-12) / 100e-12;

    EXPECT_NEAR(g.vctrl, 0.35, 1e-9);
    EXPECT_NEAR(g.lock_error, 0, 1e-18);
    EXPECT_NEAR(g.tuning_slope, -28.8e9, 1e3);
    EXPECT_NEAR(g.proportional, 9.3e9 * 1000 * i2 / 16, 1e-6 * g.proportional);
    EXPECT_NEAR(g.integral, 28.8e9 * i1 / (16 * 24e-12), 1e-6 * g.integral);
    EXPECT_NEAR(g.natural_frequency, 3.5e6, 1);
    EXPECT_NEAR(g.damping, 1.5, 1e-6);

    const Gains at_ten = loop_gains(p, 4, 10);
    EXPECT_NEAR(at_ten.proportional / g.proportional, 1.6, 1e-6 * 1.6);
    EXPECT_GT(at_ten.vctrl, 0.35 + 0.05);
}

// Pump 1 made to rise 2 /V about vdd/2 and pump 2 to fall as fast: at N = 12
// the loop locks at vctrl = 0.35 + 1 GHz / 28.8 GHz/V and each path's gain
// moves by its pump's current there.
TEST(ModelResponse, PumpsScaleWithTheirBias)
{
    Parameters p = linear_loop();
    const Gains flat = loop_gains(p, 4, 12);
    const double i1 = p.pump1_up.y[1], i2 = p.pump2_up.y[1];
    p.pump1_up.y = p.pump1_dn.y = {0.5 * i1, i1, 1.5 * i1};
    p.pump2_up.y = {-1.5 * i2, -i2, -0.5 * i2};
    p.pump2_dn.y = {1.5 * i2, i2, 0.5 * i2};
    const Gains g = loop_gains(p, 4, 12);

    const double vctrl = 0.35 + 1e9 / 28.8e9;
    EXPECT_NEAR(g.vctrl, vctrl, 1e-9);
    EXPECT_NEAR(g.integral / flat.integral, 1 + 2 * (vctrl - 0.35), 1e-6);
    EXPECT_NEAR(g.proportional / flat.proportional, 1 - 2 * (vctrl - 0.35), 1e-6);
    EXPECT_NEAR(charge_c1(p, -50e-12, 0.6), 1.5 * interpolate(p.charge_c1, -50e-12), 1e-24);
    EXPECT_NEAR(charge_vbp(p, 50e-12, 0.0), 1.5 * interpolate(p.charge_vbp, 50e-12), 1e-24);
}

// ----------------------------------------------------------------------------
// Transfer against the plain second-order loop
// ----------------------------------------------------------------------------

// At fref/430 the half-period sampling delay moves the bandwidth by under
// 1% and the peaking by under 0.01 dB.
TEST(ModelResponse, SlowLoopMatchesSecondOrder)
{
    const Parameters p = scaled(linear_loop(), 0.05, 0.0025);
    const Response r = closed_loop(p, 4, 16);
    const double bandwidth = second_order_bandwidth(175e3, 1.5);
    EXPECT_NEAR(r.bandwidth / bandwidth, 1.0, 0.01);
    EXPECT_NEAR(r.peaking_db, second_order_peaking_db(1.5), 0.01);
    EXPECT_NEAR(r.ref_over_bw, reference_frequency / r.bandwidth, 1e-9);
}

TEST(ModelResponse, HalvedGainShowsInTheBandwidth)
{
    const Parameters full = scaled(linear_loop(), 0.05, 0.0025);
    const Response before = closed_loop(full, 4, 16);
    const Response after = closed_loop(scaled(full, 0.5, 0.5), 4, 16);
    const double damping = 1.5 / std::sqrt(2.0);
    const double expected = second_order_bandwidth(175e3 / std::sqrt(2.0), damping) / second_order_bandwidth(175e3, 1.5);
    EXPECT_NEAR(after.bandwidth / before.bandwidth, expected, 0.01);
    EXPECT_NEAR(after.peaking_db, second_order_peaking_db(damping), 0.02);
    EXPECT_GT(after.peaking_db, before.peaking_db + 0.3);
}

// Closed forms: damping 1/sqrt(2) without a zero would give wn; with the
// zero the bandwidth is 2.058 wn and the peaking 2.09 dB at that damping.
TEST(ModelResponse, ClosedFormsOfTheSecondOrderLoop)
{
    EXPECT_NEAR(second_order_bandwidth(1, 1 / std::sqrt(2.0)), 2.0582, 1e-4);
    EXPECT_NEAR(second_order_bandwidth(1, 1.5), 3.3302, 1e-4);
    EXPECT_NEAR(second_order_peaking_db(1.5), 0.6514, 1e-4);
    EXPECT_NEAR(second_order_peaking_db(1 / std::sqrt(2.0)), 2.0899, 1e-4);
    EXPECT_DOUBLE_EQ(second_order_step(1e6, 0.5, 0), 1.0);

    // the error integrates to zero after a phase step in a type II loop
    double area = 0;
    for (int k = 0; k < 200000; ++k) area += second_order_step(1e6, 0.7, (k + 0.5) * 1e-11) * 1e-11;
    EXPECT_NEAR(area, 0, 1e-10);
}

// The vbp pole and the replica loop, each alone at five times the bandwidth,
// and the half-period sampling delay all add peaking to the plain loop.
TEST(ModelResponse, HigherPolesAddPeaking)
{
    const Parameters p = linear_loop();
    const Response plain = closed_loop(p, 4, 16);
    EXPECT_GT(plain.peaking_db, second_order_peaking_db(1.5) + 0.03);

    Parameters vbp = p;
    vbp.vbp_pole = 5 * plain.bandwidth;
    EXPECT_GT(closed_loop(vbp, 4, 16).peaking_db, plain.peaking_db + 0.04);

    Parameters replica = p;
    replica.replica_bw = 5 * plain.bandwidth;
    EXPECT_GT(closed_loop(replica, 4, 16).peaking_db, plain.peaking_db + 0.01);
    replica.replica_bw = plain.bandwidth;
    EXPECT_GT(closed_loop(replica, 4, 16).peaking_db, plain.peaking_db + 0.08);
}

// ----------------------------------------------------------------------------
// Step fit
// ----------------------------------------------------------------------------

std::vector<double> synthetic(double fn, double damping, double step, double offset, int cycles) {
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k) errors.push_back(step * second_order_step(fn, damping, k * period) + offset);
    return errors;
}

TEST(ModelResponse, FitRecoversKnownLoops)
{
    const struct { double fn, damping; } loops[] = {{3.5e6, 1.5}, {2e6, 0.6}, {5e6, 4.0}, {1.2e6, 1.0}};
    for (const auto& loop : loops) {
        const StepFit fit = fit_step(synthetic(loop.fn, loop.damping, 100e-12, 5.7e-12, 60), period);
        EXPECT_NEAR(fit.natural_frequency / loop.fn, 1.0, 1e-4) << loop.fn << " " << loop.damping;
        EXPECT_NEAR(fit.damping / loop.damping, 1.0, 1e-4) << loop.fn << " " << loop.damping;
        EXPECT_NEAR(fit.step, 100e-12, 1e-15);
        EXPECT_NEAR(fit.offset, 5.7e-12, 1e-15);
        EXPECT_NEAR(fit.bandwidth / second_order_bandwidth(loop.fn, loop.damping), 1.0, 1e-4);
    }
}

TEST(ModelResponse, FitSeesHalvedGainAndSign)
{
    const StepFit full = fit_step(synthetic(3.5e6, 1.5, 100e-12, 0, 60), period);
    const StepFit half = fit_step(synthetic(3.5e6 / std::sqrt(2.0), 1.5 / std::sqrt(2.0), 100e-12, 0, 60), period);
    EXPECT_NEAR(half.bandwidth / full.bandwidth, second_order_bandwidth(1 / std::sqrt(2.0), 1.5 / std::sqrt(2.0)) /
                                                     second_order_bandwidth(1, 1.5), 1e-3);
    const StepFit negative = fit_step(synthetic(3.5e6, 1.5, -100e-12, 0, 60), period);
    EXPECT_NEAR(negative.step, -100e-12, 1e-15);
    EXPECT_NEAR(negative.damping, 1.5, 1e-3);
}

TEST(ModelResponse, FitRefusesBadInput)
{
    EXPECT_THROW(fit_step(std::vector<double>(5, 1e-12), period), std::invalid_argument);
    auto errors = synthetic(3.5e6, 1.5, 100e-12, 0, 60);
    errors[17] = std::nan("");
    EXPECT_THROW(fit_step(errors, period), std::invalid_argument);
    EXPECT_THROW(fit_step(synthetic(3.5e6, 1.5, 100e-12, 0, 60), 0), std::invalid_argument);
}

}  // namespace
}  // namespace kitspan::model
