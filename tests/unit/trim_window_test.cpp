// ----------------------------------------------------------------------------
// trim_window_test.cpp    trim levels against the control window
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <functional>
#include <limits>
#include <set>
#include <string>
#include <utility>
#include <vector>

#include "trim_window.h"

namespace kitspan::bench {
namespace {

const Window pumps = {0.25, 0.51, 0.12};
constexpr double middle = 0.35;   // vdd/2 at tt

// full swing for every band between the given levels, and every call noted
struct Rings {
    double low = 0.25;
    double high = 0.50;
    std::set<std::pair<int, double>> asked;

    std::function<bool(int, double)> swing() {
        return [this](int band, double level) {
            asked.insert({band, level});
            return level >= low && level <= high;
        };
    }
};

TEST(TrimWindow, SpanIsRoundedLowestAndHighest) {
    const LevelSpan span = level_span({0.34149, 0.34112, 0.34131});
    EXPECT_DOUBLE_EQ(span.lowest, 0.3411);
    EXPECT_DOUBLE_EQ(span.highest, 0.3415);

    const LevelSpan reversed = level_span({0.34131, 0.34149, 0.34112});
    EXPECT_DOUBLE_EQ(reversed.lowest, 0.3411);
    EXPECT_DOUBLE_EQ(reversed.highest, 0.3415);
}

TEST(TrimWindow, SingleLevelGivesOneLevel) {
    const LevelSpan span = level_span({0.3514});
    EXPECT_DOUBLE_EQ(span.lowest, 0.3514);
    EXPECT_DOUBLE_EQ(span.highest, 0.3514);
}

TEST(TrimWindow, MissingOrGarbledLevelsFail) {
    EXPECT_THROW(level_span({}), Failure);
    EXPECT_THROW(level_span({0.34, std::numeric_limits<double>::quiet_NaN()}), Failure);
    EXPECT_THROW(level_span({std::numeric_limits<double>::infinity()}), Failure);
}

TEST(TrimWindow, SpanAcrossTheMiddleAsksBothEdgeBandsAtBothEnds) {
    Rings rings;
    EXPECT_TRUE(span_inside({0.3461, 0.3535}, middle, pumps, rings.swing()));
    const std::set<std::pair<int, double>> expected = {{0, 0.3461}, {0, 0.3535}, {7, 0.3461}, {7, 0.3535}};
    EXPECT_EQ(rings.asked, expected);
}

// On one side of vdd/2 the end farther out is asked alone, below and above.
TEST(TrimWindow, SpanOnOneSideAsksItsOuterEnd) {
    Rings below;
    EXPECT_TRUE(span_inside({0.3411, 0.3415}, middle, pumps, below.swing()));
    EXPECT_EQ(below.asked, (std::set<std::pair<int, double>>{{0, 0.3411}, {7, 0.3411}}));
    Rings above;
    EXPECT_TRUE(span_inside({0.3508, 0.3520}, middle, pumps, above.swing()));
    EXPECT_EQ(above.asked, (std::set<std::pair<int, double>>{{0, 0.3520}, {7, 0.3520}}));
    Rings single;
    EXPECT_TRUE(span_inside({0.3295, 0.3295}, middle, pumps, single.swing()));
    EXPECT_EQ(single.asked, (std::set<std::pair<int, double>>{{0, 0.3295}, {7, 0.3295}}));
}

// A band that loses full swing past 0.40 V fails a span out to 0.41 V on
// either side's reading, and the inner end is never what decides.
TEST(TrimWindow, OuterEndDecidesOnOneSide) {
    auto swing = [](int band, double level) { return !(band == 7 && level > 0.40); };
    EXPECT_FALSE(span_inside({0.36, 0.41}, middle, pumps, swing));
    EXPECT_TRUE(span_inside({0.36, 0.39}, middle, pumps, swing));
    auto low_swing = [](int band, double level) { return !(band == 0 && level < 0.30); };
    EXPECT_FALSE(span_inside({0.29, 0.34}, middle, pumps, low_swing));
    EXPECT_TRUE(span_inside({0.31, 0.34}, middle, pumps, low_swing));
}

TEST(TrimWindow, LevelPastTheRingsFails) {
    Rings rings;
    rings.high = 0.45;
    EXPECT_FALSE(span_inside({0.34, 0.46}, middle, pumps, rings.swing()));
    rings.low = 0.35;
    rings.high = 0.50;
    EXPECT_FALSE(span_inside({0.34, 0.46}, middle, pumps, rings.swing()));
}

TEST(TrimWindow, OneBandLosingSwingFails) {
    for (int failing : {0, 7}) {
        auto swing = [failing](int band, double level) { return !(band == failing && level > 0.40); };
        EXPECT_FALSE(span_inside({0.34, 0.41}, middle, pumps, swing)) << "band " << failing;
        EXPECT_TRUE(span_inside({0.34, 0.39}, middle, pumps, swing)) << "band " << failing;
    }
}

TEST(TrimWindow, LevelOutsideThePumpsFailsWithoutRuns) {
    Rings rings;
    EXPECT_FALSE(span_inside({0.24, 0.34}, middle, pumps, rings.swing()));
    EXPECT_FALSE(span_inside({0.34, 0.52}, middle, pumps, rings.swing()));
    EXPECT_TRUE(rings.asked.empty());
}

TEST(TrimWindow, ReversedSpanFails) {
    Rings rings;
    EXPECT_THROW(span_inside({0.36, 0.34}, middle, pumps, rings.swing()), Failure);
    EXPECT_THROW(checked_levels({0.34, 0.36}, std::nan("")), Failure);
}

}  // namespace
}  // namespace kitspan::bench
