// ----------------------------------------------------------------------------
// edges_test.cpp    crossings, periods and mean frequency
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "meas.h"
#include "signals.h"

namespace kitspan::meas {
namespace {

using test::Clock;

constexpr double period       = 250e-12;
constexpr double delay        = 100e-12;
constexpr double mid          = 0.35;
constexpr double exact        = 1e-15;
constexpr double edge_limit   = 0.1e-12;

std::vector<double> expected_edges(double first, double spacing, std::size_t count)
{
    std::vector<double> edges(count);
    for (std::size_t k = 0; k < count; ++k)
        edges[k] = first + spacing * static_cast<double>(k);
    return edges;
}

void expect_edges(const std::vector<double>& measured, const std::vector<double>& expected, double limit)
{
    ASSERT_EQ(measured.size(), expected.size());
    for (std::size_t k = 0; k < expected.size(); ++k)
        EXPECT_NEAR(measured[k], expected[k], limit) << "edge " << k;
}

// ----------------------------------------------------------------------------
// Clean clock
// ----------------------------------------------------------------------------

TEST(Crossings, CleanClockEdgeTimes)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.5, 20e-12, delay});

    expect_edges(crossings(t, v, mid, Edge::rising), expected_edges(delay, period, 20), exact);
    expect_edges(crossings(t, v, mid, Edge::falling), expected_edges(delay + 0.5 * period, period, 20), exact);
}

TEST(Crossings, SineEdgeTimes)
{
    const auto t = test::uneven_grid(0.0, 5.1e-9, 1e-12);
    const auto v = test::sine(t, 0.3, 4e9, 0.0, mid);

    // The sample at t = 0 sits on the level and starts no edge
    expect_edges(crossings(t, v, mid, Edge::rising), expected_edges(period, period, 20), edge_limit);
    expect_edges(crossings(t, v, mid, Edge::falling), expected_edges(0.5 * period, period, 20), edge_limit);
}

TEST(Crossings, FromDropsEarlierEdges)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.5, 20e-12, delay});

    expect_edges(crossings(t, v, mid, Edge::rising, 1.0e-9), expected_edges(1.1e-9, period, 16), exact);

    const double on_edge = delay + 4.0 * period;
    const auto   edges   = crossings(t, v, mid, Edge::rising, on_edge - exact);
    ASSERT_FALSE(edges.empty());
    EXPECT_NEAR(edges.front(), on_edge, exact);
}

TEST(Crossings, SampleOnLevelCountsOnce)
{
    const std::vector<double> t{0.0, 1e-12, 2e-12, 3e-12, 4e-12, 5e-12};
    const std::vector<double> v{0.0, 0.35, 0.7, 0.35, 0.0, 0.0};

    expect_edges(crossings(t, v, mid, Edge::rising), {1e-12}, exact);
    expect_edges(crossings(t, v, mid, Edge::falling), {3e-12}, exact);
}

TEST(Periods, CleanClock)
{
    const auto t      = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v      = test::clock(t, Clock{0.0, 0.7, period, 0.5, 20e-12, delay});
    const auto result = periods(crossings(t, v, mid, Edge::rising));

    ASSERT_EQ(result.size(), 19u);
    for (const double each : result)
        EXPECT_NEAR(each, period, exact);
}

TEST(MeanFrequency, CleanClock)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::sine(t, 0.3, 4e9, 0.0, mid);

    EXPECT_NEAR(mean_frequency(crossings(t, v, mid, Edge::rising)), 4e9, 4e9 * 1e-3);
    EXPECT_NEAR(mean_frequency(crossings(t, v, mid, Edge::falling)), 4e9, 4e9 * 1e-3);
}

// ----------------------------------------------------------------------------
// Swapped edge
// ----------------------------------------------------------------------------

TEST(Crossings, SwappedEdgeIsHalfPeriodLater)
{
    const auto t       = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v       = test::clock(t, Clock{0.0, 0.7, period, 0.5, 20e-12, delay});
    const auto rising  = crossings(t, v, mid, Edge::rising);
    const auto falling = crossings(t, v, mid, Edge::falling);

    ASSERT_EQ(rising.size(), falling.size());
    for (std::size_t k = 0; k < rising.size(); ++k)
        EXPECT_NEAR(falling[k] - rising[k], 0.5 * period, exact) << "edge " << k;
}

TEST(Crossings, InvertedClockSwapsEdges)
{
    const auto t        = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v        = test::clock(t, Clock{0.0, 0.7, period, 0.3, 20e-12, delay});
    const auto inverted = test::clock(t, Clock{0.7, 0.0, period, 0.3, 20e-12, delay});

    expect_edges(crossings(t, inverted, mid, Edge::rising), crossings(t, v, mid, Edge::falling), exact);
    expect_edges(crossings(t, inverted, mid, Edge::falling), crossings(t, v, mid, Edge::rising), exact);
    expect_edges(crossings(t, v, mid, Edge::falling), expected_edges(delay + 0.3 * period, period, 20), exact);
}

// ----------------------------------------------------------------------------
// Halved gain
// ----------------------------------------------------------------------------

TEST(Crossings, HalvedAmplitudeKeepsMidLevelEdges)
{
    const auto t    = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto full = test::sine(t, 0.3, 4e9, 0.0, mid);
    const auto half = test::sine(t, 0.15, 4e9, 0.0, mid);

    expect_edges(crossings(t, half, mid, Edge::rising), crossings(t, full, mid, Edge::rising), edge_limit);
    expect_edges(crossings(t, half, mid, Edge::falling), crossings(t, full, mid, Edge::falling), edge_limit);
}

TEST(MeanFrequency, HalvedFrequency)
{
    const auto   t    = test::uneven_grid(0.0, 10e-9, 1e-12);
    const auto   fast = test::clock(t, Clock{0.0, 0.7, period, 0.5, 20e-12, delay});
    const auto   slow = test::clock(t, Clock{0.0, 0.7, 2.0 * period, 0.5, 20e-12, delay});
    const double f    = mean_frequency(crossings(t, fast, mid, Edge::rising));
    const double half = mean_frequency(crossings(t, slow, mid, Edge::rising));

    EXPECT_NEAR(f, 4e9, 4e9 * 1e-3);
    EXPECT_NEAR(half, 2e9, 2e9 * 1e-3);
    EXPECT_NEAR(half / f, 0.5, 0.5e-3);

    for (const double each : periods(crossings(t, slow, mid, Edge::rising)))
        EXPECT_NEAR(each, 2.0 * period, exact);
}

// ----------------------------------------------------------------------------
// Missing or garbled input
// ----------------------------------------------------------------------------

TEST(Crossings, GarbledTraceThrows)
{
    const std::vector<double> t{0.0, 1e-12, 2e-12};
    const std::vector<double> backwards{0.0, 2e-12, 1e-12};
    const std::vector<double> v{0.0, 0.7, 0.0};

    EXPECT_THROW(crossings(t, {0.0, 0.7}, mid, Edge::rising), Error);
    EXPECT_THROW(crossings(backwards, v, mid, Edge::rising), Error);
    EXPECT_THROW(crossings({0.0}, {0.0}, mid, Edge::rising), Error);

    test::expect_error([&] { crossings(backwards, v, mid, Edge::rising); }, "time does not increase");
}

TEST(Periods, TooFewEdgesThrows)
{
    EXPECT_THROW(periods({}), Error);
    EXPECT_THROW(periods({1e-9}), Error);
    EXPECT_THROW(mean_frequency({}), Error);
    EXPECT_THROW(mean_frequency({1e-9}), Error);

    test::expect_error([&] { mean_frequency({1e-9}); }, "at least 2");
}

TEST(Periods, FlatSignalHasNoEdges)
{
    const auto t = test::uniform_grid(0.0, 1e-9, 1e-12);
    const auto v = test::sine(t, 0.0, 4e9, 0.0, 0.7);

    EXPECT_TRUE(crossings(t, v, mid, Edge::rising).empty());
    EXPECT_THROW(mean_frequency(crossings(t, v, mid, Edge::rising)), Error);
}

}  // namespace
}  // namespace kitspan::meas
