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
