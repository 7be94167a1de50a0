// ----------------------------------------------------------------------------
// search_test.cpp    band search, counts, run widths and run plans
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <atomic>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <map>
#include <set>
#include <string>
#include <thread>
#include <vector>

#include "oscillator.h"
#include "failure.h"

namespace kitspan::bench {
namespace {

constexpr double lowest_band_hz = 2.0e9;
constexpr double band_step      = 1.18;
constexpr double count_margin   = 1e-9;

// Bands 1.18 apart from 2.0 GHz: 2.0, 2.36, 2.7848, 3.286064, 3.877556,
// 4.575516, 5.399108 and 6.370948 GHz
double stepped(int band) {
    return lowest_band_hz * std::pow(band_step, band);
}

SearchCount count_of(int ratio, double count) {
    SearchCount result;
    result.ratio = ratio;
    result.band = 3;
    result.count = count;
    return result;
}

// ----------------------------------------------------------------------------
// Band search
// ----------------------------------------------------------------------------

// Worked by hand: the bits keep bands 4, 2 and 1 only while they run below
// N x 250 MHz, then the upper neighbour is taken when it lies nearer.
TEST(SearchBand, SteppedBandsAgainstHandAnswer) {
    const int expected[] = {1, 2, 2, 3, 3, 4, 4};
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
        EXPECT_EQ(search_band(stepped, ratio * reference_hz), expected[ratio - lowest_ratio]) << "N = " << ratio;
}

// A reversed bit test climbs to band 7 at 3.0 GHz, and a reversed
// neighbour test moves from band 2 (2.78 GHz) to band 3 (3.29 GHz).
TEST(SearchBand, SwappedComparisonsWouldMiss) {
    EXPECT_EQ(search_band(stepped, 3.0e9), 2);
    EXPECT_EQ(search_band(stepped, 2.75e9), 2);
    EXPECT_EQ(search_band(stepped, 3.75e9), 4);
}

TEST(SearchBand, EndsOfThePlan) {
    EXPECT_EQ(search_band(stepped, 1.0e9), 0);
    EXPECT_EQ(search_band(stepped, 9.0e9), 7);
}

// ----------------------------------------------------------------------------
// Search count
// ----------------------------------------------------------------------------

TEST(SearchCount, SteppedBandsAgainstHandAnswer) {
    struct Case {
        int ratio;
        int band;
        double count;
    };
    const Case cases[] = {
        {10, 1, 60.416},
        {11, 2, 64.809891},
        {12, 2, 59.409067},
        {13, 3, 64.710183},
        {14, 3, 60.088027},
        {15, 4, 66.176948},
        {16, 4, 62.040888},
    };
    for (const Case& expected : cases) {
        const SearchCount result = search_count(stepped, expected.ratio);
        EXPECT_EQ(result.ratio, expected.ratio);
        EXPECT_EQ(result.band, expected.band) << "N = " << expected.ratio;
        EXPECT_NEAR(result.count, expected.count, 1e-6) << "N = " << expected.ratio;
    }
}

// Band 3 alone sits at 64 counts for N = 13, so a count taken against the
// wrong ratio or band shows at once.
TEST(SearchCount, ExactBandCountsSixtyFour) {
    const auto exact = [](int band) { return band == 3 ? 13 * reference_hz : stepped(band); };
    const SearchCount result = search_count(exact, 13);

    EXPECT_EQ(result.band, 3);
    EXPECT_NEAR(result.count, 64.0, count_margin);
}

// ----------------------------------------------------------------------------
// Worst count
// ----------------------------------------------------------------------------

TEST(WorstSearchCount, FartherFromSixtyFourInBothOrders) {
    const std::vector<SearchCount> low_first  = {count_of(10, 60.0), count_of(16, 69.0)};
    const std::vector<SearchCount> high_first = {count_of(16, 69.0), count_of(10, 60.0)};

    EXPECT_DOUBLE_EQ(worst_count(low_first).count, 69.0);
    EXPECT_EQ(worst_count(low_first).ratio, 16);
    EXPECT_DOUBLE_EQ(worst_count(high_first).count, 69.0);
    EXPECT_EQ(worst_count(high_first).ratio, 16);
}

TEST(WorstSearchCount, LowSideWhenFarther) {
    const std::vector<SearchCount> low_first  = {count_of(12, 58.5), count_of(14, 68.0)};
    const std::vector<SearchCount> high_first = {count_of(14, 68.0), count_of(12, 58.5)};

    EXPECT_DOUBLE_EQ(worst_count(low_first).count, 58.5);
    EXPECT_DOUBLE_EQ(worst_count(high_first).count, 58.5);
}

TEST(WorstSearchCount, FirstOfEquals) {
    const std::vector<SearchCount> counts = {count_of(11, 61.0), count_of(12, 60.0), count_of(13, 68.0)};

    EXPECT_EQ(worst_count(counts).ratio, 12);
}

TEST(WorstSearchCount, EmptyListThrows) {
    expect_failure([] { worst_count({}); }, "no search counts");
}

TEST(WorstSearchCount, NotANumberThrows) {
    const double missing = std::numeric_limits<double>::quiet_NaN();
    expect_failure([&] { worst_count({count_of(10, 62.0), count_of(11, missing)}); }, "N = 11");
    expect_failure([&] { worst_count({count_of(11, missing), count_of(10, 75.0)}); }, "not a number");
}

// ----------------------------------------------------------------------------
// Bench width
// ----------------------------------------------------------------------------

constexpr const char* width_variable = "KITSPAN_SEARCH_TEST_JOBS";

class BenchWidth : public ::testing::Test {
protected:
    void TearDown() override { unsetenv(width_variable); }
};

TEST_F(BenchWidth, UnsetGivesFallback) {
    unsetenv(width_variable);
    EXPECT_EQ(bench_width(width_variable, 4), 4);
}

TEST_F(BenchWidth, EmptyGivesFallback) {
    setenv(width_variable, "", 1);
    EXPECT_EQ(bench_width(width_variable, 3), 3);
}

TEST_F(BenchWidth, CountIsRead) {
    setenv(width_variable, "2", 1);
    EXPECT_EQ(bench_width(width_variable, 4), 2);
    setenv(width_variable, "64", 1);
    EXPECT_EQ(bench_width(width_variable, 4), 64);
}

TEST_F(BenchWidth, GarbledOrOutOfRangeThrows) {
    for (const char* text : {"0", "x", "65", "2x", "-1"}) {
        setenv(width_variable, text, 1);
        expect_failure([] { bench_width(width_variable, 4); }, width_variable);
    }
}

// ----------------------------------------------------------------------------
// Design runs
// ----------------------------------------------------------------------------

constexpr const char* design_variable = "KITSPAN_SEARCH_TEST_DESIGN";

class DesignRuns : public ::testing::Test {
protected:
    void TearDown() override { unsetenv(design_variable); }
};

TEST_F(DesignRuns, UnsetEmptyOrZeroLeavesThemOut) {
    unsetenv(design_variable);
    EXPECT_FALSE(design_runs(design_variable));
    setenv(design_variable, "", 1);
    EXPECT_FALSE(design_runs(design_variable));
    setenv(design_variable, "0", 1);
    EXPECT_FALSE(design_runs(design_variable));
}

TEST_F(DesignRuns, OneAsksForThem) {
    setenv(design_variable, "1", 1);
    EXPECT_TRUE(design_runs(design_variable));
}

TEST_F(DesignRuns, GarbledThrows) {
    for (const char* text : {"yes", "2", "1 ", "true"}) {
        setenv(design_variable, text, 1);
        expect_failure([] { design_runs(design_variable); }, design_variable);
    }
}

// ----------------------------------------------------------------------------
// Frequency estimate, run plan and settling
// ----------------------------------------------------------------------------

constexpr double vdd = 0.7;

TEST(EstimateFrequency, NothingKnownGivesWideFirstGuess) {
    const Estimate first = estimate_frequency({}, 0, vdd / 2, vdd);
    EXPECT_DOUBLE_EQ(first.frequency, 2.0e9);
    EXPECT_DOUBLE_EQ(first.spread, 1.0);
    EXPECT_NEAR(estimate_frequency({}, 1, vdd / 2, vdd).frequency, 2.36e9, 1e3);
}

TEST(EstimateFrequency, StoppedRingsAreNotNeighbours) {
    const std::vector<KnownPoint> known = {{0, vdd / 2, 0.0}, {7, vdd / 2, std::numeric_limits<double>::quiet_NaN()}};
    EXPECT_DOUBLE_EQ(estimate_frequency(known, 3, vdd / 2, vdd).spread, 1.0);
}

TEST(EstimateFrequency, SamePointIsTakenAsIs) {
    const Estimate again = estimate_frequency({{4, 0.3, 3.5e9}, {3, 0.3, 3.0e9}}, 4, 0.3, vdd);
    EXPECT_DOUBLE_EQ(again.frequency, 3.5e9);
    EXPECT_DOUBLE_EQ(again.spread, 0.05);
}

// Bands 0 and 4 a factor of 16 apart at one level: each band between them is
// a factor of 2 on, so an arithmetic mean or a swapped share would miss.
TEST(EstimateFrequency, BandsBetweenTwoKnownAreGeometric) {
    const std::vector<KnownPoint> known = {{4, 0.3, 16e9}, {0, 0.3, 1e9}, {2, 0.4, 1e6}};
    EXPECT_NEAR(estimate_frequency(known, 1, 0.3, vdd).frequency, 2e9, 1);
    EXPECT_NEAR(estimate_frequency(known, 3, 0.3, vdd).frequency, 8e9, 1);
    EXPECT_DOUBLE_EQ(estimate_frequency(known, 3, 0.3, vdd).spread, 0.08);
}

// Band 2 at 4 GHz at 0.30 V and 1 GHz at 0.40 V: the curve is log-linear
// between and beyond, and falls as vctrl rises.
TEST(EstimateFrequency, OwnCurveInterpolatedAndExtended) {
    const std::vector<KnownPoint> known = {{2, 0.40, 1e9}, {2, 0.30, 4e9}};
    const Estimate inside = estimate_frequency(known, 2, 0.35, vdd);
    EXPECT_NEAR(inside.frequency, 2e9, 1);
    EXPECT_DOUBLE_EQ(inside.spread, 0.1);
    const Estimate beyond = estimate_frequency(known, 2, 0.45, vdd);
    EXPECT_NEAR(beyond.frequency, 0.5e9, 1);
    EXPECT_DOUBLE_EQ(beyond.spread, 0.25);
    EXPECT_NEAR(estimate_frequency(known, 2, 0.25, vdd).frequency, 8e9, 1);
}

TEST(EstimateFrequency, OneSideStepsByTheBandRatio) {
    EXPECT_NEAR(estimate_frequency({{0, 0.35, 2e9}}, 2, 0.35, vdd).frequency, 2.7848e9, 1e3);
    EXPECT_NEAR(estimate_frequency({{7, 0.35, stepped(7)}}, 5, 0.35, vdd).frequency, stepped(5), 1e3);
    EXPECT_DOUBLE_EQ(estimate_frequency({{0, 0.35, 2e9}}, 2, 0.35, vdd).spread, 0.25);
}

// Ring speed 1/(0.7 - vctrl) at 4 GHz and 0.30 V: a lone level is scaled by
// the speed, and two levels bridge the rest log-linearly over it.
TEST(EstimateFrequency, RingSpeedBridgesLevels) {
    const RingSpeed speed = [](double level) { return 1 / (vdd - level); };
    const Estimate lone = estimate_frequency({{2, 0.30, 4e9}}, 2, 0.50, vdd, speed);
    EXPECT_NEAR(lone.frequency, 8e9, 1);
    EXPECT_DOUBLE_EQ(lone.spread, 0.5);
    const std::vector<KnownPoint> known = {{2, 0.30, 4e9}, {2, 0.40, 2 * 4e9 * 0.4 / 0.3}};
    const Estimate beyond = estimate_frequency(known, 2, 0.50, vdd, speed);
    EXPECT_NEAR(beyond.frequency, 4e9 * 0.4 / 0.2 * 4, 1e3);
    EXPECT_DOUBLE_EQ(beyond.spread, 0.25);
    EXPECT_NEAR(estimate_frequency(known, 2, 0.35, vdd, speed).frequency, 4e9 * 0.4 / 0.35 * std::sqrt(2.0), 1e3);
    EXPECT_NEAR(estimate_frequency({{0, 0.30, 4e9}}, 2, 0.40, vdd, speed).frequency, 4e9 * 1.18 * 1.18 * 0.4 / 0.3, 1e3);
}

// Where the speed is unknown the fixed slope stands in.
TEST(EstimateFrequency, UnknownSpeedFallsBackToTheSlope) {
    const RingSpeed speed = [](double level) { return level < 0.45 ? 1.0 : std::nan(""); };
    EXPECT_NEAR(estimate_frequency({{2, 0.30, 4e9}}, 2, 0.50, vdd, speed).frequency, 4e9 * std::exp(-9 * 0.2), 1);
    EXPECT_NEAR(estimate_frequency({{2, 0.30, 4e9}}, 2, 0.40, vdd, speed).frequency, 4e9, 1);
}

TEST(PlanRun, FastRingGetsSixtyPointsACycle) {
    const RunPlan plan = plan_run({10e9, 0}, 1e-9, 3e-12);
    EXPECT_NEAR(plan.step, 100e-12 / 60, 1e-18);
    EXPECT_NEAR(plan.stop, 1.3e-9, 1e-15);
}

TEST(PlanRun, SlowRingKeepsTheDeckLimitAndThreeEdges) {
    const RunPlan slow = plan_run({0.7e9, 0}, 1e-9, 3e-12);
    EXPECT_DOUBLE_EQ(slow.step, 3e-12);
    EXPECT_NEAR(slow.stop, 1e-9 + 3 / 0.7e9, 1e-15);
    const RunPlan spread = plan_run({1e9, 0.5}, 1e-9, 3e-12);
    EXPECT_NEAR(spread.stop, 5.5e-9, 1e-15);
    EXPECT_NEAR(plan_run({20e9, 0.5}, 1e-9, 3e-12).step, 50e-12 / 60, 1e-18);
    EXPECT_DOUBLE_EQ(plan_run({1 / 150e-12, 0.5}, 1e-9, 3e-12).step, 3e-12);
    EXPECT_NEAR(plan_run({1 / 149e-12, 0.5}, 1e-9, 3e-12).step, 149e-12 / 60, 1e-18);
}

// first edge at 0.62 to 0.68 of a period, after the settling time
TEST(PlanRun, SlowestRingsEndAfterThreeEdgesFromTheStart) {
    EXPECT_NEAR(plan_run({0.4e9, 0}, 1e-9, 3e-12).stop, 6.875e-9, 1e-15);
    EXPECT_NEAR(plan_run({0.4e9, 0.2}, 1e-9, 3e-12).stop, 8.25e-9, 1e-15);
    EXPECT_NEAR(plan_run({0.4e9, 0.6}, 1e-9, 3e-12).stop, 1e-9 + 12e-9, 1e-15);
}

TEST(PlanRun, UnusableEstimateThrows) {
    expect_failure([] { plan_run({0, 0.1}, 1e-9, 3e-12); }, "estimate");
    expect_failure([] { plan_run({std::numeric_limits<double>::quiet_NaN(), 0.1}, 1e-9, 3e-12); }, "estimate");
    expect_failure([] { plan_run({1e9, -0.1}, 1e-9, 3e-12); }, "estimate");
}

TEST(PeriodDrift, EvenEdgesDoNotDrift) {
    EXPECT_NEAR(period_drift({1e-9, 1.1e-9, 1.2e-9, 1.3e-9}), 0, 1e-9);
}

// periods of 100.0, 100.1 and 100.2 ps in either order
TEST(PeriodDrift, FirstAgainstLastPeriod) {
    const double expected = 0.2 / 100.1;
    EXPECT_NEAR(period_drift({0, 100.0e-12, 200.1e-12, 300.3e-12}), expected, 1e-9);
    EXPECT_NEAR(period_drift({0, 100.2e-12, 200.3e-12, 300.3e-12}), expected, 1e-9);
}

TEST(PeriodDrift, FewerThanThreeEdgesThrows) {
    expect_failure([] { period_drift({1e-9, 2e-9}); }, "three edges");
}

// ----------------------------------------------------------------------------
// Edge search of the control window
// ----------------------------------------------------------------------------

// the bisection that the window ran before, from vdd/2 out to the pumps' edge
double bisected(double inside, double outside, const std::function<bool(double)>& full_swing) {
    if (full_swing(outside)) return outside;
    while (std::fabs(outside - inside) > 0.01) {
        const double middle = std::round(0.5 * (inside + outside) * 1e4) / 1e4;
        (full_swing(middle) ? inside : outside) = middle;
    }
    return inside;
}

TEST(BisectionLevels, EveryMiddleOnceFromInsideOut) {
    const std::vector<double> levels = bisection_levels(0.35, 0.255, 0.01);
    ASSERT_EQ(levels.size(), 17u);
    EXPECT_DOUBLE_EQ(levels.front(), 0.35);
    EXPECT_DOUBLE_EQ(levels.back(), 0.255);
    EXPECT_DOUBLE_EQ(levels[8], 0.3025);
    for (size_t k = 1; k < levels.size(); ++k) {
        EXPECT_LT(levels[k], levels[k - 1]);
        EXPECT_LE(levels[k - 1] - levels[k], 0.01);
    }
    EXPECT_EQ(bisection_levels(0.3325, 0.465, 0.01).size(), 17u);
    EXPECT_EQ(bisection_levels(0.35, 0.355, 0.01).size(), 2u);
}

// Full swing lost at every edge along the span, on both sides of vdd/2: the
// search ends where bisection does, and asks no more levels than it.
TEST(LastFullSwing, EndsWhereBisectionEnds) {
    for (double outside : {0.49, 0.255, 0.465, 0.23})
        for (double edge = 0.35; std::fabs(edge - 0.35) < std::fabs(outside - 0.35); edge += (outside - 0.35) / 97) {
            const std::vector<double> levels = bisection_levels(0.35, outside, 0.01);
            auto inside_edge = [&](double level) { return std::fabs(level - 0.35) <= std::fabs(edge - 0.35); };
            int asked = 0;
            const size_t found = last_full_swing(levels, 0, levels.size() - 1, [&](size_t k) {
                ++asked;
                return inside_edge(levels[k]);
            });
            int bisected_asks = 0;
            const double expected = bisected(0.35, outside, [&](double level) {
                if (level != 0.35 && level != outside) ++bisected_asks;
                return inside_edge(level);
            });
            EXPECT_DOUBLE_EQ(levels[found], expected) << "edge " << edge;
            EXPECT_LE(asked, bisected_asks) << "edge " << edge;
        }
}

// A search from a narrower span, as the second band's from the first band's
// edge, ends on the same levels.
TEST(LastFullSwing, NarrowerSpanKeepsTheLevels) {
    const std::vector<double> levels = bisection_levels(0.35, 0.49, 0.01);
    auto full_swing = [&](size_t k) { return levels[k] < 0.42; };
    EXPECT_DOUBLE_EQ(levels[last_full_swing(levels, 0, levels.size() - 1, full_swing)], 0.4113);
    EXPECT_DOUBLE_EQ(levels[last_full_swing(levels, 0, 11, full_swing)], 0.4113);
    EXPECT_DOUBLE_EQ(levels[last_full_swing(levels, 3, 9, full_swing)], 0.4113);
    EXPECT_EQ(last_full_swing(levels, 4, 5, full_swing), 4u);
}

TEST(LastFullSwing, NoSpanThrows) {
    const std::vector<double> levels = bisection_levels(0.35, 0.49, 0.01);
    auto full_swing = [](size_t) { return true; };
    expect_failure([&] { last_full_swing(levels, 3, 3, full_swing); }, "no span");
    expect_failure([&] { last_full_swing(levels, 0, levels.size(), full_swing); }, "no span");
}

TEST(SwingMargin, BothTestsAndStoppedRings) {
    TuningPoint point;
    point.vctrl = 0.35;
    point.frequency = 1e9;
    point.swing = 0.3;
    point.lowest = 0.36;
    EXPECT_NEAR(swing_margin(point, vdd), 0.015, 1e-12);
    point.lowest = 0.39;
    EXPECT_NEAR(swing_margin(point, vdd), -0.015, 1e-12);
    point.swing = 0.2;
    point.lowest = 0.35;
    EXPECT_NEAR(swing_margin(point, vdd), -0.08, 1e-12);
    point.frequency = 0;
    EXPECT_TRUE(std::isnan(swing_margin(point, vdd)));
}

// ----------------------------------------------------------------------------
// Bands that the search reads
// ----------------------------------------------------------------------------

std::map<int, double> stepped_bands(const std::vector<int>& list, double scale = 1) {
    std::map<int, double> known;
    for (int band : list) known[band] = scale * stepped(band);
    return known;
}

TEST(BandsToRun, EveryBandKnownNeedsNone) {
    EXPECT_TRUE(bands_to_run(stepped_bands({0, 1, 2, 3, 4, 5, 6, 7}), 0.05).empty());
}

// Worked by hand on the stepped bands: N = 10 and 11 read bands 4, 2, 1 and
// 2, N = 12 and 13 bands 4, 2, 3 and 2, N = 14 and 15 bands 4, 2, 3 and 4,
// and N = 16 bands 4, 6, 5 and 4. Bands 0 and 7 are never read.
TEST(BandsToRun, SteppedBandsAfterTheFirstRound) {
    EXPECT_EQ(bands_to_run(stepped_bands({2, 4, 6}), 0.0), (std::set<int>{1, 3, 5}));
    EXPECT_EQ(bands_to_run(stepped_bands({2, 4, 6}), 0.05), (std::set<int>{1, 3, 5}));
    EXPECT_EQ(bands_to_run(stepped_bands({4}), 0.0), (std::set<int>{1, 2, 3, 5, 6}));
    EXPECT_TRUE(bands_to_run(stepped_bands({1, 2, 3, 4, 5, 6}), 0.05).empty());
    EXPECT_EQ(bands_to_run(stepped_bands({1, 2, 3, 4, 5}), 0.05), (std::set<int>{6}));
}

// Band 2 is guessed at 2.4 GHz between 1.8 and 3.2 GHz, 4% below N = 10's
// 2.5 GHz: within a 5% margin the search may keep or drop it, so band 1
// runs as well as band 3.
TEST(BandsToRun, CloseGuessRunsBothWays) {
    const std::map<int, double> known = {{0, 1.8e9}, {4, 3.2e9}, {6, 4.5e9}};
    EXPECT_EQ(bands_to_run(known, 0.01), (std::set<int>{2, 3, 5}));
    EXPECT_EQ(bands_to_run(known, 0.05), (std::set<int>{1, 2, 3, 5}));
}

// Rounds from bands 2, 4 and 6 end only when every ratio's search reads run
// bands alone, and give the counts of the search over every band, for rings
// from 0.6 to 1.7 times the stepped bands and a plan with uneven steps.
TEST(BandsToRun, RoundsEndOnTheWholeSearch) {
    const std::vector<double> uneven = {1.48e9, 1.73e9, 1.99e9, 2.34e9, 2.77e9, 3.30e9, 3.89e9, 4.77e9};
    std::vector<std::function<double(int)>> rings = {[](int band) { return 2.72e9 * std::pow(1.17, band); },
                                                     [&uneven](int band) { return uneven[band]; }};
    for (double scale : {0.6, 0.8, 1.0, 1.3, 1.7}) rings.push_back([scale](int band) { return scale * stepped(band); });
    for (const auto& ring : rings) {
        std::map<int, double> known;
        std::set<int> next = {2, 4, 6};
        int rounds = 0;
        while (!next.empty()) {
            ASSERT_LT(++rounds, 9);
            for (int band : next) known[band] = ring(band);
            next = bands_to_run(known, 0.05);
        }
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
            const SearchCount run = search_count([&known](int band) { return known.at(band); }, ratio);
            const SearchCount whole = search_count(ring, ratio);
            EXPECT_EQ(run.band, whole.band) << "N = " << ratio;
            EXPECT_DOUBLE_EQ(run.count, whole.count) << "N = " << ratio;
        }
        EXPECT_LT(known.size(), 8u);
    }
}

// A stopped band is read as 0 Hz and is no neighbour for the guesses.
TEST(BandsToRun, StoppedBandIsNoNeighbour) {
    std::map<int, double> known = stepped_bands({2, 4, 6});
    known[3] = 0;
    EXPECT_EQ(bands_to_run(known, 0.0), (std::set<int>{1, 5}));
    EXPECT_EQ(bands_to_run({{4, 0.0}}, 0.05), (std::set<int>{6, 7}));
}

TEST(BandsToRun, GarbledInputThrows) {
    expect_failure([] { bands_to_run({}, 0.05); }, "no band is known");
    expect_failure([] { bands_to_run({{4, std::nan("")}}, 0.05); }, "holds no frequency");
    expect_failure([] { bands_to_run({{4, -1e9}}, 0.05); }, "holds no frequency");
    expect_failure([] { bands_to_run({{8, 3e9}}, 0.05); }, "holds no frequency");
    expect_failure([] { bands_to_run({{4, 3e9}}, -0.05); }, "margin");
}

// ----------------------------------------------------------------------------
// Tuning curve levels
// ----------------------------------------------------------------------------

TEST(TuningLevels, TwoPointsAreTheEdges) {
    const std::vector<double> levels = tuning_levels(Window{0.255, 0.49, 0}, 0.7, 2);
    ASSERT_EQ(levels.size(), 2u);
    EXPECT_DOUBLE_EQ(levels[0], 0.255);
    EXPECT_DOUBLE_EQ(levels[1], 0.49);
}

TEST(TuningLevels, ThreePointsAddTheMiddle) {
    const std::vector<double> levels = tuning_levels(Window{0.23, 0.465, 0}, 0.665, 3);
    ASSERT_EQ(levels.size(), 3u);
    EXPECT_DOUBLE_EQ(levels[0], 0.23);
    EXPECT_DOUBLE_EQ(levels[1], 0.3325);
    EXPECT_DOUBLE_EQ(levels[2], 0.465);
}

// unequal halves: 0.25 to 0.35 and 0.35 to 0.50, a third of each apart
TEST(TuningLevels, SevenPointsSplitEachHalfEvenly) {
    const std::vector<double> levels = tuning_levels(Window{0.25, 0.5, 0}, 0.7, 7);
    const double expected[] = {0.25, 0.25 + 0.1 / 3, 0.25 + 0.2 / 3, 0.35, 0.4, 0.45, 0.5};
    ASSERT_EQ(levels.size(), 7u);
    for (size_t k = 0; k < levels.size(); ++k) EXPECT_NEAR(levels[k], expected[k], 1e-12) << "point " << k;
}

TEST(TuningLevels, OtherCountsOrAWindowBesideTheMiddleThrow) {
    for (int points : {0, 1, 4, 6})
        expect_failure([points] { tuning_levels(Window{0.25, 0.5, 0}, 0.7, points); }, "odd count");
    expect_failure([] { tuning_levels(Window{0.36, 0.5, 0}, 0.7, 3); }, "outside the window");
    expect_failure([] { tuning_levels(Window{0.25, 0.34, 0}, 0.7, 2); }, "outside the window");
}

// ----------------------------------------------------------------------------
// Bound on runs at once
// ----------------------------------------------------------------------------

// Six holders that each stay 20 ms: never more than the bound at once, and
// the bound is reached, for bounds of one and two
TEST(RunLimit, NeverMoreThanTheCount) {
    for (int count : {1, 2}) {
        RunLimit limit(count);
        std::atomic<int> inside{0}, most{0};
        std::vector<std::thread> holders;
        for (int k = 0; k < 6; ++k)
            holders.emplace_back([&] {
                limit.acquire();
                const int now = ++inside;
                int seen = most.load();
                while (now > seen && !most.compare_exchange_weak(seen, now)) {
                }
                std::this_thread::sleep_for(std::chrono::milliseconds(20));
                --inside;
                limit.release();
            });
        for (auto& holder : holders) holder.join();
        EXPECT_EQ(most.load(), count) << "bound " << count;
    }
}

TEST(RunLimit, NoPlaceThrows) {
    expect_failure([] { RunLimit limit(0); }, "at least 1");
}

// A child that spins for a while counts, and the count never falls.
TEST(NgspiceCpu, EndedChildrenCount) {
    const double before = ngspice_cpu_seconds();
    ASSERT_EQ(std::system("i=0; while [ $i -lt 100000 ]; do i=$((i+1)); done"), 0);
    const double after = ngspice_cpu_seconds();
    EXPECT_GT(after - before, 0.05);
    EXPECT_LT(after - before, 60);
}

}  // namespace
}  // namespace kitspan::bench
