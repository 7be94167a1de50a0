// ----------------------------------------------------------------------------
// detector_test.cpp    charge, fit and pulse pieces on known answers
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "bench/detector.h"

using namespace kitspan::bench;
using namespace kitspan::bench::detector;

namespace {

constexpr double period = 4e-9;

// Pulses of the given height and width centred on each edge, 1 ps samples
void pulses(const std::vector<double>& edges, const std::vector<double>& heights, double width, double stop,
            std::vector<double>& time, std::vector<double>& level) {
    time.clear();
    level.clear();
    for (double t = 0; t <= stop; t += 1e-12) {
        double value = 0;
        for (size_t k = 0; k < edges.size(); ++k)
            if (std::fabs(t - edges[k]) < width / 2) value = heights[k];
        time.push_back(t);
        level.push_back(value);
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Charge per cycle
// ----------------------------------------------------------------------------

TEST(CycleCharges, PulseAreaInEachCycle) {
    std::vector<double> time, current;
    pulses({4e-9, 8e-9}, {10e-6, -20e-6}, 50e-12, 12e-9, time, current);
    auto charges = cycle_charges(time, current, {4e-9, 8e-9}, period);
    ASSERT_EQ(charges.size(), 2u);
    EXPECT_NEAR(charges[0], 0.5e-15, 0.02e-15);
    EXPECT_NEAR(charges[1], -1.0e-15, 0.04e-15);
}

TEST(CycleCharges, SteadyCurrentOverOnePeriod) {
    std::vector<double> time = {0, 10e-9}, current = {1e-9, 1e-9};
    auto charges = cycle_charges(time, current, {5e-9}, period);
    EXPECT_NEAR(charges[0], 4e-18, 1e-21);
}

TEST(CycleCharges, WindowPastTheRecordFails) {
    std::vector<double> time = {0, 5e-9}, current = {0, 0};
    EXPECT_THROW(cycle_charges(time, current, {4e-9}, period), Failure);
    EXPECT_THROW(cycle_charges(time, {0.0}, {3e-9}, period), Failure);
}

// ----------------------------------------------------------------------------
// Line fit
// ----------------------------------------------------------------------------

TEST(FitLine, SlopeAndOffsetWithSign) {
    std::vector<double> x, y;
    for (int k = -15; k <= 15; ++k) {
        x.push_back(k * 4e-12);
        y.push_back(-6e-3 * x.back() + 0.05e-15);
    }
    Line line = fit_line(x, y, 12e-12);
    EXPECT_NEAR(line.slope, -6e-3, 1e-9);
    EXPECT_NEAR(line.at_zero, 0.05e-15, 1e-21);
}

TEST(FitLine, PointsOutsideTheSpanAreLeftOut) {
    std::vector<double> x = {-40e-12, -8e-12, 0, 8e-12, 40e-12};
    std::vector<double> y = {1, -8e-12 * 2e-3, 0, 8e-12 * 2e-3, -1};
    EXPECT_NEAR(fit_line(x, y, 12e-12).slope, 2e-3, 1e-9);
}

TEST(FitLine, TooFewPointsFail) {
    EXPECT_THROW(fit_line({-20e-12, 0, 20e-12}, {0, 0, 0}, 12e-12), Failure);
    EXPECT_THROW(fit_line({0, 0, 0}, {1, 2, 3}, 12e-12), Failure);
    EXPECT_THROW(fit_line({0, 1e-12}, {1}, 12e-12), Failure);
}

// ----------------------------------------------------------------------------
// Pulse height
// ----------------------------------------------------------------------------

TEST(PulseHeight, HighAndLowGoing) {
    std::vector<double> time, level;
    pulses({2e-9}, {0.63}, 40e-12, 4e-9, time, level);
    EXPECT_NEAR(pulse_height(time, level, 1e-9, 3e-9, true, 0.7), 0.9, 1e-9);
    for (double& v : level) v = 0.7 - v;
    EXPECT_NEAR(pulse_height(time, level, 1e-9, 3e-9, false, 0.7), 0.9, 1e-9);
}

TEST(PulseHeight, MissingPulseReadsNearZero) {
    std::vector<double> time = {0, 1e-9, 2e-9}, level = {0, 0.01, 0};
    EXPECT_LT(pulse_height(time, level, 0, 2e-9, true, 0.7), 0.02);
    EXPECT_THROW(pulse_height(time, level, 5e-9, 6e-9, true, 0.7), Failure);
}

// ----------------------------------------------------------------------------
// Gate swing near zero error
// ----------------------------------------------------------------------------

namespace {

constexpr double vdd = 0.7;

struct GateLevels {
    std::vector<double> time, up, dn, upb, dnb;
};

// up and dn pulse high and upb and dnb low by the given heights, one pulse a cycle
GateLevels gate_levels(const std::vector<double>& edges, const std::vector<double>& up, const std::vector<double>& dn,
                       const std::vector<double>& upb, const std::vector<double>& dnb) {
    GateLevels levels;
    const double stop = edges.back() + period;
    pulses(edges, up, 60e-12, stop, levels.time, levels.up);
    pulses(edges, dn, 60e-12, stop, levels.time, levels.dn);
    pulses(edges, upb, 60e-12, stop, levels.time, levels.upb);
    pulses(edges, dnb, 60e-12, stop, levels.time, levels.dnb);
    for (double& level : levels.upb) level = vdd - level;
    for (double& level : levels.dnb) level = vdd - level;
    return levels;
}

double swing_of(const GateLevels& levels, const std::vector<double>& edges, const std::vector<double>& errors) {
    return lowest_swing(levels.time, {levels.up, levels.dn, levels.upb, levels.dnb}, edges, errors, period, 5e-12, vdd);
}

const std::vector<double> swing_edges = {4e-9, 8e-9, 12e-9, 16e-9};
const std::vector<double> swing_errors = {-8e-12, -4e-12, 0.0, 8e-12};

}  // namespace

TEST(LowestSwing, CyclesAwayFromZeroAreLeftOut) {
    const std::vector<double> full = {0.7, 0.7, 0.7, 0.7};
    GateLevels levels = gate_levels(swing_edges, {0.2, 0.69, 0.66, 0.3}, full, full, full);
    EXPECT_NEAR(swing_of(levels, swing_edges, swing_errors), 0.66 / vdd, 1e-12);
}

TEST(LowestSwing, LowestGateInEitherOrder) {
    const std::vector<double> full = {0.7, 0.7, 0.7, 0.7};
    GateLevels up_lower = gate_levels(swing_edges, {0.7, 0.63, 0.7, 0.7}, full, {0.7, 0.7, 0.665, 0.7}, full);
    EXPECT_NEAR(swing_of(up_lower, swing_edges, swing_errors), 0.63 / vdd, 1e-12);
    GateLevels dnb_lower = gate_levels(swing_edges, {0.7, 0.665, 0.7, 0.7}, full, full, {0.7, 0.7, 0.63, 0.7});
    EXPECT_NEAR(swing_of(dnb_lower, swing_edges, swing_errors), 0.63 / vdd, 1e-12);
    GateLevels dn_lower = gate_levels(swing_edges, full, {0.7, 0.7, 0.35, 0.7}, {0.7, 0.56, 0.7, 0.7}, full);
    EXPECT_NEAR(swing_of(dn_lower, swing_edges, swing_errors), 0.5, 1e-12);
}

TEST(LowestSwing, NoCycleNearZeroOrUnevenListsFail) {
    const std::vector<double> full = {0.7, 0.7, 0.7, 0.7};
    GateLevels levels = gate_levels(swing_edges, full, full, full, full);
    EXPECT_THROW(swing_of(levels, swing_edges, {-12e-12, -8e-12, 8e-12, 12e-12}), Failure);
    EXPECT_THROW(swing_of(levels, swing_edges, {-4e-12, 0.0, 4e-12}), Failure);
}

// ----------------------------------------------------------------------------
// Narrow verdicts
// ----------------------------------------------------------------------------

TEST(Judge, WindowBetweenLastNarrowAndFirstWide) {
    std::vector<double> ref, offsets, time, narrow;
    for (int k = 0; k < 12; ++k) {
        ref.push_back(1e-9 + k * period);
        offsets.push_back(k * 40e-12);
    }
    // narrow high while the pulse is under 170 ps, sampled at the next edge
    for (double t = 0; t <= 50e-9; t += 5e-12) {
        int cycle = int((t - 1e-9) / period);
        bool high = t < 1e-9 || (cycle < 12 && offsets[cycle] < 170e-12);
        time.push_back(t);
        narrow.push_back(high ? 0.7 : 0);
    }
    Verdicts verdicts = judge(time, narrow, ref, offsets, 0.7);
    EXPECT_EQ(verdicts.wrong, 0);
    EXPECT_NEAR(verdicts.window, 180e-12, 1e-15);
}

TEST(Judge, HighWithNoFeedbackIsWrong) {
    std::vector<double> ref = {1e-9, 5e-9, 9e-9, 13e-9}, time = {0, 20e-9}, narrow = {0.7, 0.7};
    EXPECT_EQ(judge(time, narrow, ref, {}, 0.7).wrong, 2);
}
