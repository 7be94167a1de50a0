// ----------------------------------------------------------------------------
// search_test.cpp    band search, search counts and run widths
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <functional>
#include <limits>
#include <string>
#include <vector>

#include "oscillator.h"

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

void expect_failure(const std::function<void()>& call, const std::string& fragment) {
    try {
        call();
        ADD_FAILURE() << "no failure thrown, expected one naming '" << fragment << "'";
    } catch (const Failure& failure) {
        EXPECT_NE(std::string(failure.what()).find(fragment), std::string::npos) << failure.what();
    }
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

}  // namespace
}  // namespace kitspan::bench
