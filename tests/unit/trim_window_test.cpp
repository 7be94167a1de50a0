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

TEST(TrimWindow, InsideAsksBothEdgeBandsAtBothEnds) {
    Rings rings;
    EXPECT_TRUE(span_inside({0.3411, 0.3415}, pumps, rings.swing()));
    const std::set<std::pair<int, double>> expected = {{0, 0.3411}, {0, 0.3415}, {7, 0.3411}, {7, 0.3415}};
    EXPECT_EQ(rings.asked, expected);
}

TEST(TrimWindow, LevelPastTheRingsFails) {
    Rings rings;
    rings.high = 0.45;
    EXPECT_FALSE(span_inside({0.34, 0.46}, pumps, rings.swing()));
    rings.low = 0.35;
    rings.high = 0.50;
    EXPECT_FALSE(span_inside({0.34, 0.46}, pumps, rings.swing()));
}

TEST(TrimWindow, OneBandLosingSwingFails) {
    for (int failing : {0, 7}) {
        auto swing = [failing](int band, double level) { return !(band == failing && level > 0.40); };
        EXPECT_FALSE(span_inside({0.34, 0.41}, pumps, swing)) << "band " << failing;
        EXPECT_TRUE(span_inside({0.34, 0.39}, pumps, swing)) << "band " << failing;
    }
}

TEST(TrimWindow, LevelOutsideThePumpsFailsWithoutRuns) {
    Rings rings;
    EXPECT_FALSE(span_inside({0.24, 0.34}, pumps, rings.swing()));
    EXPECT_FALSE(span_inside({0.34, 0.52}, pumps, rings.swing()));
    EXPECT_TRUE(rings.asked.empty());
}

TEST(TrimWindow, ReversedSpanFails) {
    Rings rings;
    EXPECT_THROW(span_inside({0.36, 0.34}, pumps, rings.swing()), Failure);
}

}  // namespace
}  // namespace kitspan::bench
