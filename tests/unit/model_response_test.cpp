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

// ----------------------------------------------------------------------------
// vbp node's resistance against vctrl
// ----------------------------------------------------------------------------

// With 1/gm measured at three levels the proportional gain takes it at the
// lock point: at N = 12 the linear loop locks 34.7 mV above vdd/2.
TEST(ModelResponse, ResistanceTakenAtTheLockPoint)
{
    Parameters p = linear_loop();
    const Gains flat = loop_gains(p, 4, 12);
    p.vbp_resistance.x = {0.30, 0.35, 0.40};
    p.vbp_resistance.y = {800, 1000, 1400};
    const Gains sloped = loop_gains(p, 4, 12);
    const double lock = 0.35 + 1e9 / 28.8e9;
    EXPECT_NEAR(sloped.vctrl, lock, 1e-6);
    EXPECT_NEAR(sloped.resistance, 1000 + 400 * (lock - 0.35) / 0.05, 1e-3);
    EXPECT_NEAR(sloped.proportional / flat.proportional, sloped.resistance / 1000, 1e-9);
    EXPECT_NEAR(vbp_resistance(p, 0.45), 1400, 1e-9);
    EXPECT_NEAR(vbp_resistance(p, 0.0), 800, 1e-9);

    p.vbp_resistance.y = {400, 500, 700};
    EXPECT_NEAR(loop_gains(p, 4, 12).proportional / sloped.proportional, 0.5, 1e-9);
    p.vbp_resistance.y = {-200, 100, 700};
    EXPECT_THROW(vbp_resistance(p, 0.25), std::domain_error);
    EXPECT_NO_THROW(vbp_resistance(p, 0.36));
    p.vbp_resistance.x.clear();
    p.vbp_resistance.y.clear();
    EXPECT_THROW(vbp_resistance(p, 0.35), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Frequency step
// ----------------------------------------------------------------------------

TEST(ModelResponse, RampStartsAtTheFrequencyShare)
{
    const double dt = 1e-12;
    EXPECT_NEAR(second_order_ramp(3.5e6, 1.5, dt) / dt, 1.0, 1e-4);
    EXPECT_NEAR(second_order_ramp(3.5e6, 1.0, dt) / dt, 1.0, 1e-4);
    EXPECT_NEAR(second_order_ramp(3.5e6, 0.5, dt) / dt, 1.0, 1e-4);
    EXPECT_NEAR(second_order_ramp(3.5e6, 1.5, 10e-6), 0.0, 1e-15);
    EXPECT_GT(second_order_ramp(3.5e6, 1.5, 40e-9), 0.0);
}

std::vector<double> frequency_synthetic(double fn, double damping, double share, double step, int cycles) {
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k)
        errors.push_back(share * second_order_ramp(fn, damping, k * period) + step * second_order_step(fn, damping, k * period) +
                         2e-12);
    return errors;
}

TEST(ModelResponse, FrequencyFitRecoversKnownLoops)
{
    const struct { double fn, damping; } loops[] = {{3.5e6, 1.5}, {2e6, 0.7}, {5e6, 3.0}};
    for (const auto& loop : loops) {
        const StepFit fit = fit_frequency_step(frequency_synthetic(loop.fn, loop.damping, 5e-3, 3e-12, 130), period);
        EXPECT_NEAR(fit.natural_frequency / loop.fn, 1.0, 1e-4) << loop.fn << " " << loop.damping;
        EXPECT_NEAR(fit.damping / loop.damping, 1.0, 1e-4) << loop.fn << " " << loop.damping;
        EXPECT_NEAR(fit.frequency_step, 5e-3, 1e-7);
        EXPECT_NEAR(fit.step, 3e-12, 1e-15);
        EXPECT_NEAR(fit.offset, 2e-12, 1e-15);
    }
}

TEST(ModelResponse, FrequencyFitSeesHalvedGainAndSign)
{
    const StepFit full = fit_frequency_step(frequency_synthetic(3.5e6, 1.5, 5e-3, 0, 130), period);
    const StepFit half = fit_frequency_step(frequency_synthetic(3.5e6 / std::sqrt(2.0), 1.5 / std::sqrt(2.0), 5e-3, 0, 130), period);
    EXPECT_NEAR(half.natural_frequency / full.natural_frequency, 1 / std::sqrt(2.0), 1e-3);
    EXPECT_NEAR(half.damping / full.damping, 1 / std::sqrt(2.0), 1e-3);
    const StepFit fast = fit_frequency_step(frequency_synthetic(3.5e6, 1.5, -5e-3, 0, 130), period);
    EXPECT_NEAR(fast.frequency_step, -5e-3, 1e-7);
    EXPECT_NEAR(fast.damping, 1.5, 1e-3);
    EXPECT_THROW(fit_frequency_step(std::vector<double>(6, 1e-12), period), std::invalid_argument);
}

// ----------------------------------------------------------------------------
// Gains of a short run
// ----------------------------------------------------------------------------

std::vector<double> decaying(double kept, double first, double floor, int cycles) {
    std::vector<double> errors;
    for (int k = 0; k < cycles; ++k) errors.push_back(first * std::pow(kept, k) + floor);
    return errors;
}

TEST(ModelResponse, DecayGainOfKnownRuns)
{
    EXPECT_NEAR(decay_gain(decaying(0.75, 30e-12, 4e-12, 10)), 0.25, 1e-9);
    EXPECT_NEAR(decay_gain(decaying(0.875, 30e-12, -4e-12, 10)), 0.125, 1e-9);
    EXPECT_NEAR(decay_gain(decaying(0.75, -30e-12, 0, 10)), 0.25, 1e-9);
    EXPECT_LT(decay_gain(decaying(1.1, 30e-12, 0, 10)), 0);

    EXPECT_THROW(decay_gain(decaying(0.75, 30e-12, 0, 3)), std::invalid_argument);
    EXPECT_THROW(decay_gain(std::vector<double>(10, 5e-12)), std::invalid_argument);
    auto garbled = decaying(0.75, 30e-12, 0, 10);
    garbled[4] = std::nan("");
    EXPECT_THROW(decay_gain(garbled), std::invalid_argument);
}

// C1 takes 2e5 V per second of error each cycle, then half of that
TEST(ModelResponse, IntegralSlopeOfKnownRuns)
{
    std::vector<double> errors = {0, 300e-12, 540e-12, 730e-12, 890e-12, 1020e-12, 1130e-12, 1220e-12, 1290e-12, 1345e-12};
    auto levels = [&](double slope) {
        std::vector<double> vctrl = {0.368};
        for (std::size_t k = 0; k + 1 < errors.size(); ++k) vctrl.push_back(vctrl.back() - slope * errors[k] + 1e-6);
        return vctrl;
    };
    EXPECT_NEAR(integral_slope(errors, levels(2e5)), -2e5, 1e-3);
    EXPECT_NEAR(integral_slope(errors, levels(1e5)), -1e5, 1e-3);
    EXPECT_NEAR(integral_gain(-2e5, -30e9, 16), 30e9 * 2e5 / 16, 1);

    auto short_levels = levels(2e5);
    short_levels.pop_back();
    EXPECT_THROW(integral_slope(errors, short_levels), std::invalid_argument);
    EXPECT_THROW(integral_slope(std::vector<double>(10, 1e-12), levels(2e5)), std::invalid_argument);
    auto garbled = levels(2e5);
    garbled[3] = std::nan("");
    EXPECT_THROW(integral_slope(errors, garbled), std::invalid_argument);
    EXPECT_THROW(integral_gain(-2e5, -30e9, 1), std::invalid_argument);
    EXPECT_THROW(integral_gain(std::nan(""), -30e9, 16), std::invalid_argument);
}

}  // namespace
}  // namespace kitspan::model
