// ----------------------------------------------------------------------------
// model_loop_test.cpp    event-driven loop against known answers
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <string>

#include <gtest/gtest.h>

#include "model/loop.h"
#include "model/response.h"

namespace kitspan::model {
namespace {

constexpr double period = 1 / reference_frequency;
constexpr int    band   = 4;
constexpr int    ratio  = 16;

Parameters linear_loop() {
    return read_parameters(std::string(KITSPAN_CASES_DIR) + "/model_linear.params");
}

// Scales the proportional path by gain and the integral path by its square,
// which keeps the damping and moves the natural frequency by gain.
Parameters scaled(Parameters p, double proportional, double integral) {
    for (double& charge : p.charge_vbp.y) charge *= proportional;
    for (double& charge : p.charge_c1.y) charge *= integral;
    return p;
}

std::vector<double> step_response(const Parameters& p, double step, int cycles, int divide = ratio) {
    Start start;
    start.band = band;
    start.ratio = divide;
    start.vctrl = vctrl_for(p, band, divide * reference_frequency);
    start.phase_error = step;
    Loop loop(p, start);
    loop.run(cycles);
    std::vector<double> errors;
    for (const Cycle& cycle : loop.cycles()) errors.push_back(cycle.phase_error);
    errors.resize(std::size_t(cycles));
    return errors;
}

double worst_miss(const std::vector<double>& errors, double step, double fn, double damping) {
    double worst = 0;
    for (std::size_t k = 0; k < errors.size(); ++k)
        worst = std::max(worst, std::fabs(errors[k] - step * second_order_step(fn, damping, double(k) * period)));
    return worst;
}

// Holds fixed controls and counts the calls
class TestController : public Controller {
public:
    explicit TestController(const Controls& controls) : controls_(controls) {}
    void reference_edge(bool narrow) override { ++references, narrows += narrow; }
    void feedback_edge() override { ++feedbacks; }
    Controls controls() const override { return controls_; }

    Controls controls_;
    int references = 0, feedbacks = 0, narrows = 0;
};

// ----------------------------------------------------------------------------
// Linear second-order loop
// ----------------------------------------------------------------------------

// At fref/430 the sampled loop lies within 0.3% of the step of the
// continuous one. fb leads, so no pump pulse runs before the edge it answers.
TEST(ModelLoop, LinearStepMatchesClosedForm)
{
    const Parameters p = scaled(linear_loop(), 0.05, 0.0025);
    const Gains gains = loop_gains(p, band, ratio);
    ASSERT_NEAR(gains.damping, 1.5, 1e-6);
    ASSERT_NEAR(gains.natural_frequency, 175e3, 1);

    const double step = -100e-12;
    const auto errors = step_response(p, step, 3000);
    EXPECT_NEAR(errors[0], step, 1e-17);
    EXPECT_LT(worst_miss(errors, step, 175e3, 1.5), 0.005 * std::fabs(step));
}

TEST(ModelLoop, HalvedGainShowsInTheStep)
{
    const Parameters full = scaled(linear_loop(), 0.05, 0.0025);
    const Parameters half = scaled(full, 0.5, 0.5);
    const Gains gains = loop_gains(half, band, ratio);
    const double fn = 175e3 / std::sqrt(2.0), damping = 1.5 / std::sqrt(2.0);
    ASSERT_NEAR(gains.natural_frequency, fn, 1);
    ASSERT_NEAR(gains.damping, damping, 1e-6);

    const double step = -100e-12;
    const auto errors = step_response(half, step, 3000);
    EXPECT_LT(worst_miss(errors, step, fn, damping), 0.005 * std::fabs(step));
    EXPECT_GT(worst_miss(errors, step, 175e3, 1.5), 0.1 * std::fabs(step));

    const StepFit fit_full = fit_step(step_response(full, step, 3000), period);
    const StepFit fit_half = fit_step(errors, period);
    EXPECT_NEAR(fit_half.bandwidth / fit_full.bandwidth, 0.5 * std::sqrt(2.0) *
                second_order_bandwidth(1, damping) / second_order_bandwidth(1, 1.5), 0.01);
}

// A small step keeps every pulse in the reset time, so the event model is
// the sampled linear loop; its fitted bandwidth must match the transfer.
TEST(ModelLoop, SmallStepAgreesWithTheTransfer)
{
    const Parameters p = linear_loop();
    const Response response = closed_loop(p, band, ratio);
    for (double step : {2e-12, -2e-12}) {
        const StepFit fit = fit_step(step_response(p, step, 60), period);
        EXPECT_NEAR(fit.bandwidth / response.bandwidth, 1.0, 0.03) << "step " << step;
    }
}

// The same at N = 12 with pumps whose currents move with vctrl, so the gains
// at the lock point differ from those at vdd/2.
TEST(ModelLoop, SmallStepWithBiasedPumps)
{
    Parameters p = linear_loop();
    const double i1 = p.pump1_up.y[1], i2 = p.pump2_up.y[1];
    p.pump1_up.y = p.pump1_dn.y = {0.5 * i1, i1, 1.5 * i1};
    p.pump2_up.y = p.pump2_dn.y = {2 * i2, i2, 0.1 * i2};
    const Response biased = closed_loop(p, band, 12);
    const Response flat = closed_loop(linear_loop(), band, 12);
    ASSERT_LT(biased.bandwidth, 0.9 * flat.bandwidth);

    const StepFit fit = fit_step(step_response(p, -2e-12, 60, 12), period);
    EXPECT_NEAR(fit.bandwidth / biased.bandwidth, 1.0, 0.03);
}

// A reference step on a settled loop gives the same response as a start
// with that phase error.
TEST(ModelLoop, ReferenceStepMatchesAStartedStep)
{
    const Parameters p = scaled(linear_loop(), 0.05, 0.0025);
    Start start;
    start.band = band;
    start.ratio = ratio;
    start.vctrl = vctrl_for(p, band, ratio * reference_frequency);
    Loop loop(p, start);
    loop.run(10);
    EXPECT_THROW(loop.step_reference(period), std::invalid_argument);
    loop.step_reference(-100e-12);
    loop.run(3000);

    const auto started = step_response(p, 100e-12, 3000);
    const auto& cycles = loop.cycles();
    double worst = 0;
    for (std::size_t k = 0; k < started.size(); ++k)
        worst = std::max(worst, std::fabs(cycles[k + 10].phase_error - started[k]));
    EXPECT_LT(worst, 0.02e-12);
    EXPECT_NEAR(cycles[9].phase_error, 0, 1e-17);
}

// fb late: the pumps run before the fb edge, so the proportional path speeds
// the ring during the pulse and that edge arrives early by f / (f + df).
TEST(ModelLoop, LatePulseActsOnItsOwnEdge)
{
    const Parameters p = linear_loop();
    const double step = 100e-12;
    const auto errors = step_response(p, step, 2);
    const double slope = -interpolate(p.charge_vbp, step) / step;
    double expected = step;
    for (int pass = 0; pass < 50; ++pass) {
        const double shift = p.band[band].kvbp * p.vbp_resistance.y[0] * slope * expected / (expected + p.reset_pulse);
        expected = step * 4e9 / (4e9 + shift);
    }
    EXPECT_NEAR(errors[0], expected, 0.05e-12);
    EXPECT_LT(errors[0], 0.9 * step);
}

// The vbp node's 1/gm is taken at the ring's bias, so halving it at the
// lock point takes the first cycle's correction to a little over half (the
// integral path and the pulse's own edge keep the rest), and a curve that
// halves it elsewhere leaves the correction alone.
TEST(ModelLoop, ResistanceAtTheRingsBias)
{
    Parameters p = linear_loop();
    const auto full = step_response(p, 30e-12, 2);
    p.vbp_resistance.y = {500};
    const auto half = step_response(p, 30e-12, 2);
    const double kept = (half[0] - half[1]) / (full[0] - full[1]);
    EXPECT_GT(kept, 0.5);
    EXPECT_LT(kept, 0.62);

    p.vbp_resistance.x = {0.35, 0.40};
    p.vbp_resistance.y = {1000, 500};
    const auto elsewhere = step_response(p, 30e-12, 2);
    EXPECT_NEAR((elsewhere[0] - elsewhere[1]) / (full[0] - full[1]), 1.0, 0.02);
}

// ----------------------------------------------------------------------------
// Leakage, hold and the detector's window
// ----------------------------------------------------------------------------

// Pump 1 must put back the leakage every cycle, so the loop settles where
// charge_c1(e) = -c1_leak T.
TEST(ModelLoop, LeakageSetsTheStaticError)
{
    Parameters p = linear_loop();
    p.c1_leak = 10e-9;
    const double slope = -interpolate(p.charge_c1, 100e-12) / 100e-12;
    const double expected = p.c1_leak * period / slope;
    EXPECT_NEAR(loop_gains(p, band, ratio).lock_error, expected, 1e-16);

    const auto errors = step_response(p, 20e-12, 600);
    EXPECT_NEAR(errors.back(), expected, 0.02 * expected);
    EXPECT_GT(expected, 5e-12);
}

TEST(ModelLoop, HoldPullsToTheStartupLevel)
{
    const Parameters p = linear_loop();
    Controls controls;
    controls.hold = true;
    controls.enable = false;
    controls.band = 0;           // largest C1
    controls.ratio = ratio;
    TestController controller(controls);
    const double from = p.startup_level - 0.05;
    Loop loop(p, controller, from);
    const int cycles = int(std::lround(p.startup_time / period));
    loop.run(cycles + 1);

    // the pull is first order and takes a whole swing of max(level, vdd - level) to 2 mV
    const double residue = 0.05 * 2e-3 / std::max(p.startup_level, p.vdd - p.startup_level);
    EXPECT_NEAR(p.startup_level - loop.cycles()[std::size_t(cycles)].vctrl, residue, 0.01 * residue);
    EXPECT_EQ(controller.references, cycles + 1);
}

// Band 4 runs at 4 GHz at the start-up level and band 5 1.18 times faster.
// The ring starts at a count of zero, so the divider gives one fb edge for
// every whole 16 ring cycles run.
TEST(ModelLoop, DividerCountsTheRing)
{
    const Parameters p = linear_loop();
    for (int b : {4, 5}) {
        Controls controls;
        controls.band = b;
        controls.ratio = ratio;
        TestController controller(controls);
        Loop loop(p, controller);
        loop.run(64);
        const double counts = p.band[b].frequency.y[1] * loop.time() / ratio;
        EXPECT_EQ(controller.feedbacks, int(std::floor(counts))) << "band " << b;
        EXPECT_GT(counts - std::floor(counts), 0.05);
        EXPECT_EQ(loop.saturated_edges(), 0);
    }
}

// 170 ps window: a 250 ps step starts wide and the settled loop is narrow
TEST(ModelLoop, NarrowFollowsTheWindow)
{
    const Parameters p = linear_loop();
    Start start;
    start.band = band;
    start.ratio = ratio;
    start.vctrl = vctrl_for(p, band, ratio * reference_frequency);
    start.phase_error = -250e-12;
    Loop loop(p, start);
    loop.run(40);
    const auto& cycles = loop.cycles();
    EXPECT_FALSE(cycles[1].narrow);
    for (std::size_t k = 1; k < cycles.size(); ++k)
        EXPECT_EQ(cycles[k].narrow, std::fabs(cycles[k - 1].phase_error) < p.narrow_window) << "cycle " << k;
    EXPECT_TRUE(cycles.back().narrow);
}

// Cold start with the pumps on from the first edge: frequency acquisition
// from a band that runs 6.7% fast at the start-up level
TEST(ModelLoop, AcquiresFromHold)
{
    const Parameters p = linear_loop();
    Controls controls;
    controls.hold = false;
    controls.enable = true;
    controls.band = band;
    controls.ratio = 15;
    TestController controller(controls);
    Loop loop(p, controller);
    loop.run(400);
    const Cycle& last = loop.cycles().back();
    EXPECT_NEAR(last.frequency, 15 * reference_frequency, 1e-4 * 15 * reference_frequency);
    EXPECT_LT(std::fabs(last.phase_error), 1e-12);
    EXPECT_EQ(loop.saturated_edges(), 0);
}

TEST(ModelLoop, WrongSignIsRefused)
{
    Parameters p = scaled(linear_loop(), -1, -1);
    EXPECT_THROW(loop_gains(p, band, ratio), std::domain_error);
    EXPECT_THROW(closed_loop(p, band, ratio), std::domain_error);
}

}  // namespace
}  // namespace kitspan::model
