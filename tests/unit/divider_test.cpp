// ----------------------------------------------------------------------------
// divider_test.cpp    divider count, launch delay and settling time
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "divider.h"
#include "meas.h"
#include "signals.h"

namespace kitspan::bench {
namespace {

constexpr double clock_period = 250e-12;
constexpr double launch       = 30e-12;
constexpr double mid          = 0.35;

std::vector<double> evenly(double first, double spacing, int count) {
    std::vector<double> edges;
    for (int k = 0; k < count; ++k) edges.push_back(first + spacing * k);
    return edges;
}

// fb edges launched `launch` after every 16th clock edge, with one period
// cut short or stretched by `slip` clock periods
std::vector<double> divided(const std::vector<double>& clock, int ratio, int slipped_period, int slip) {
    std::vector<double> fb;
    int index = 0;
    for (int period = 0; index < int(clock.size()); ++period) {
        fb.push_back(clock[index] + launch);
        index += ratio + (period == slipped_period ? slip : 0);
    }
    return fb;
}

// ----------------------------------------------------------------------------
// Count
// ----------------------------------------------------------------------------

TEST(WorstCount, CleanDivisionCountsRatio) {
    auto clock = evenly(10e-12, clock_period, 200);
    EXPECT_EQ(worst_count(clock, divided(clock, 16, -1, 0), 16), 16);
    EXPECT_EQ(worst_count(clock, divided(clock, 8, -1, 0), 16), 8);
}

TEST(WorstCount, OneMissedCountIsSeen) {
    auto clock = evenly(10e-12, clock_period, 200);
    EXPECT_EQ(worst_count(clock, divided(clock, 16, 3, -1), 16), 15);
    EXPECT_EQ(worst_count(clock, divided(clock, 16, 2, +1), 16), 17);
}

TEST(WorstCount, WorstInEitherOrder) {
    auto clock = evenly(10e-12, clock_period, 300);
    std::vector<double> short_first = {clock[0] + launch, clock[15] + launch, clock[33] + launch, clock[49] + launch};
    std::vector<double> long_first = {clock[0] + launch, clock[18] + launch, clock[33] + launch, clock[49] + launch};
    EXPECT_EQ(worst_count(clock, short_first, 16), 18);
    EXPECT_EQ(worst_count(clock, long_first, 16), 18);
}

TEST(WorstCount, TooFewOrUnorderedEdgesFail) {
    auto clock = evenly(10e-12, clock_period, 40);
    EXPECT_THROW(worst_count(clock, {}, 16), Failure);
    EXPECT_THROW(worst_count(clock, {clock[3]}, 16), Failure);
    EXPECT_THROW(worst_count(clock, {clock[20] + launch, clock[4] + launch}, 16), Failure);
}

// ----------------------------------------------------------------------------
// Delay
// ----------------------------------------------------------------------------

TEST(LaunchDelay, DelayFromClockWaveforms) {
    const auto t = test::uneven_grid(0.0, 40e-9, 1e-12);
    const auto clock_wave = test::clock(t, test::Clock{0.0, 0.7, clock_period, 0.5, 20e-12, 50e-12});
    const auto clock = meas::crossings(t, clock_wave, mid, meas::Edge::rising);
    const auto fb_wave = test::clock(t, test::Clock{0.0, 0.7, 16 * clock_period, 0.5, 20e-12, 50e-12 + launch});
    const auto fb = meas::crossings(t, fb_wave, mid, meas::Edge::rising);
    EXPECT_NEAR(launch_delay(clock, fb), launch, 0.2e-12);
}

// An output that leads its clock edge must not pass for a late one.
TEST(LaunchDelay, EarlyOutputFails) {
    auto clock = evenly(0, clock_period, 64);
    auto late = divided(clock, 16, -1, 0);
    std::vector<double> early;
    for (double edge : late) early.push_back(edge - 2 * launch);
    EXPECT_NEAR(launch_delay(clock, late), launch, 1e-15);
    EXPECT_NEAR(launch_delay(clock, divided(clock, 16, -1, 0)), launch, 1e-15);
    EXPECT_THROW(launch_delay(clock, early), Failure);
}

TEST(LaunchDelay, AmbiguousOrMissingEdgesFail) {
    auto clock = evenly(0, clock_period, 64);
    EXPECT_THROW(launch_delay(clock, {}), Failure);
    EXPECT_THROW(launch_delay({}, {clock[16] + launch}), Failure);
    EXPECT_THROW(launch_delay(clock, {clock[16] + 0.7 * clock_period}), Failure);
}

// ----------------------------------------------------------------------------
// Run plans
// ----------------------------------------------------------------------------

// fb edges after start-up in a count run planned from an estimate, with the
// ring running slower than estimated and the divider at any phase
int edges_after_start_up(double estimate, double actual, int phase) {
    const divider::CountPlan plan = divider::count_plan(estimate);
    std::vector<double> clock;
    for (double edge = actual * (phase + 1); edge < plan.stop; edge += actual) clock.push_back(edge);
    int edges = 0;
    for (double edge : divided(clock, 16, -1, 0))
        if (edge > divider::start_up && edge < plan.stop) ++edges;
    return edges;
}

TEST(CountPlan, StepGivesSeventyTwoPointsAPeriod) {
    const double period = 71.4e-12;
    EXPECT_NEAR(period / divider::count_plan(period).step, 72, 1e-9);
    EXPECT_NEAR(divider::count_plan(2 * period).step, 2 * divider::count_plan(period).step, 1e-18);
}

TEST(CountPlan, HoldsFiveFbEdgesAtEveryPhase) {
    for (double period : {59e-12, 99e-12})
        for (int phase = 0; phase < 16; ++phase) {
            EXPECT_GE(edges_after_start_up(period, period, phase), divider::least_periods + 1) << period << " " << phase;
            EXPECT_GE(edges_after_start_up(period, 1.08 * period, phase), divider::least_periods + 1) << period << " " << phase;
        }
    int short_of = 0;
    for (int phase = 0; phase < 16; ++phase) short_of += edges_after_start_up(59e-12, 2 * 59e-12, phase) < divider::least_periods + 1;
    EXPECT_EQ(short_of, 16);
}

TEST(CountPlan, StopIsWholePicoseconds) {
    const double stop = divider::count_plan(99.0123e-12).stop;
    EXPECT_NEAR(stop, 9.714e-9, 1e-18);
    EXPECT_NEAR(divider::count_plan(71.4e-12).stop, 7.284e-9, 1e-18);
}

TEST(CountPlan, MissingPeriodFails) {
    EXPECT_THROW(divider::count_plan(0), Failure);
    EXPECT_THROW(divider::count_plan(-70e-12), Failure);
    EXPECT_THROW(divider::count_plan(std::nan("")), Failure);
    EXPECT_THROW(divider::count_plan(INFINITY), Failure);
}

TEST(DelayPlan, LengthFollowsTheFbPeriod) {
    const double fb_period = 16 / 4e9;
    EXPECT_NEAR(divider::delay_stop(4e9, false) - divider::start_up, 1.6 * fb_period, 1e-15);
    EXPECT_NEAR(divider::delay_stop(4e9, true) - divider::start_up, 2.2 * fb_period, 1e-15);
    EXPECT_NEAR(divider::delay_stop(2e9, false) - divider::start_up, 3.2 * fb_period, 1e-15);
    EXPECT_NEAR(divider::delay_stop(3.9e9, false), 7.565e-9, 1e-18);
    EXPECT_THROW(divider::delay_stop(0, false), Failure);
    EXPECT_THROW(divider::delay_stop(std::nan(""), true), Failure);
}

// ----------------------------------------------------------------------------
// Settling
// ----------------------------------------------------------------------------

std::vector<double> exponential(const std::vector<double>& t, double start, double final, double tau, double from) {
    std::vector<double> v;
    for (double time : t) v.push_back(time < from ? start : final + (start - final) * std::exp(-(time - from) / tau));
    return v;
}

TEST(SettleTime, ExponentialFromEitherSide) {
    const auto t = test::uneven_grid(0.0, 600e-9, 0.1e-9);
    const double tau = 20e-9, from = 1e-9;
    const double expected = tau * std::log(0.35 / 2e-3);
    EXPECT_NEAR(settle_time(t, exponential(t, 0.0, 0.35, tau, from), 0.35, 2e-3, from), expected, 0.1e-9);
    EXPECT_NEAR(settle_time(t, exponential(t, 0.7, 0.35, tau, from), 0.35, 2e-3, from), expected, 0.1e-9);
    EXPECT_NEAR(settle_time(t, exponential(t, 0.0, 0.35, 2 * tau, from), 0.35, 2e-3, from), 2 * expected, 0.2e-9);
}

TEST(SettleTime, OvershootCountsItsLastExit) {
    const auto t = test::uniform_grid(0.0, 100e-9, 0.1e-9);
    std::vector<double> v;
    for (double time : t) v.push_back(time < 50e-9 ? 0.35 : (time < 60e-9 ? 0.36 : 0.35));
    EXPECT_NEAR(settle_time(t, v, 0.35, 2e-3, 0), 60e-9, 0.1e-9);
}

TEST(SettleTime, UnsettledOrEmptyTraceFails) {
    const auto t = test::uniform_grid(0.0, 100e-9, 0.1e-9);
    EXPECT_THROW(settle_time(t, exponential(t, 0.0, 0.34, 20e-9, 0), 0.35, 2e-3, 0), Failure);
    EXPECT_THROW(settle_time({}, {}, 0.35, 2e-3, 0), Failure);
    EXPECT_THROW(settle_time(t, std::vector<double>(t.size() - 1, 0.35), 0.35, 2e-3, 0), Failure);
    EXPECT_THROW(settle_time(t, std::vector<double>(t.size(), 0.35), 0.35, 2e-3, 200e-9), Failure);
}

}  // namespace
}  // namespace kitspan::bench
