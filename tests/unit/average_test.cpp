// ----------------------------------------------------------------------------
// average_test.cpp    statistics, time averages and supply power
// ----------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "meas.h"
#include "signals.h"

namespace kitspan::meas {
namespace {

// ----------------------------------------------------------------------------
// Statistics
// ----------------------------------------------------------------------------

TEST(Stats, KnownValues)
{
    const Stats result = stats({2.0, -1.0, 5.0, 0.0});

    EXPECT_DOUBLE_EQ(result.mean, 1.5);
    EXPECT_DOUBLE_EQ(result.min, -1.0);
    EXPECT_DOUBLE_EQ(result.max, 5.0);
    EXPECT_DOUBLE_EQ(result.peak_to_peak, 6.0);
}

TEST(Stats, AllOfOneSign)
{
    const Stats lagging = stats({25e-12, 30e-12, 20e-12});
    const Stats leading = stats({-25e-12, -30e-12, -20e-12});

    EXPECT_DOUBLE_EQ(lagging.min, 20e-12);
    EXPECT_DOUBLE_EQ(lagging.max, 30e-12);
    EXPECT_DOUBLE_EQ(leading.min, -30e-12);
    EXPECT_DOUBLE_EQ(leading.max, -20e-12);
    EXPECT_DOUBLE_EQ(leading.mean, -25e-12);
}

TEST(Stats, MinAndMaxInBothOrders)
{
    for (const auto& values : {std::vector<double>{-3.0, 1.0, 7.0}, std::vector<double>{7.0, 1.0, -3.0},
                               std::vector<double>{1.0, 7.0, -3.0, 1.0}, std::vector<double>{1.0, -3.0, 7.0, 1.0}}) {
        const Stats result = stats(values);
        EXPECT_DOUBLE_EQ(result.min, -3.0);
        EXPECT_DOUBLE_EQ(result.max, 7.0);
        EXPECT_DOUBLE_EQ(result.peak_to_peak, 10.0);
    }
}

TEST(Stats, SingleValue)
{
    const Stats result = stats({-25e-12});

    EXPECT_DOUBLE_EQ(result.mean, -25e-12);
    EXPECT_DOUBLE_EQ(result.min, -25e-12);
    EXPECT_DOUBLE_EQ(result.max, -25e-12);
    EXPECT_DOUBLE_EQ(result.peak_to_peak, 0.0);
}

TEST(Stats, EmptyThrows)
{
    test::expect_error([] { stats({}); }, "no values");
}

// ----------------------------------------------------------------------------
// Time average
// ----------------------------------------------------------------------------

TEST(TimeAverage, SineOverWholePeriodsIsOffset)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto x = test::sine(t, 0.3, 4e9, 0.4, 0.35);

    EXPECT_NEAR(time_average(t, x, 0.5e-9, 2.5e-9), 0.35, 1e-6);
}

TEST(TimeAverage, WindowEndsBetweenSamples)
{
    const std::vector<double> t{0.0, 1e-9, 2e-9, 3e-9, 4e-9};
    const std::vector<double> x{0.0, 10.0, 0.0, 10.0, 0.0};

    // 0.25 to 1 ns averages 6.25, 1 to 1.5 ns averages 7.5
    EXPECT_NEAR(time_average(t, x, 0.25e-9, 1.5e-9), 6.75, 1e-12);
    EXPECT_NEAR(time_average(t, t, 0.3e-9, 3.6e-9), 1.95e-9, 1e-21);
    EXPECT_NEAR(time_average(t, x, 0.0, 4e-9), 5.0, 1e-12);
    EXPECT_NEAR(time_average(t, x, 1.2e-9, 1.4e-9), 7.0, 1e-12);
}

TEST(TimeAverage, HalvedAmplitudeHalvesAverage)
{
    const auto t    = test::uniform_grid(0.0, 5e-9, 0.5e-12);
    auto       full = test::sine(t, 0.3, 4e9);
    for (double& value : full)
        value = std::fabs(value);
    const auto half = test::scaled(full, 0.5);

    // full-wave rectified sine averages 2A/pi
    EXPECT_NEAR(time_average(t, full, 1e-9, 4e-9), 2.0 * 0.3 / test::pi, 1e-5);
    EXPECT_NEAR(time_average(t, half, 1e-9, 4e-9), 0.3 / test::pi, 1e-5);
}

TEST(TimeAverage, WindowOutsideDataThrows)
{
    const auto t = test::uniform_grid(0.0, 5e-9, 1e-12);
    const auto x = test::sine(t, 0.3, 4e9);

    test::expect_error([&] { time_average(t, x, -1e-9, 2e-9); }, "outside the data");
    test::expect_error([&] { time_average(t, x, 1e-9, 6e-9); }, "outside the data");
    test::expect_error([&] { time_average(t, x, 2e-9, 2e-9); }, "empty window");
    test::expect_error([&] { time_average(t, x, 3e-9, 2e-9); }, "empty window");
}

TEST(TimeAverage, GarbledTraceThrows)
{
    const std::vector<double> t{0.0, 1e-9, 1e-9, 2e-9};
    const std::vector<double> x{1.0, 1.0, 1.0, 1.0};

    test::expect_error([&] { time_average(t, x, 0.0, 2e-9); }, "time does not increase");
    test::expect_error([&] { time_average({0.0, 1e-9}, x, 0.0, 1e-9); }, "samples");
}

// ----------------------------------------------------------------------------
// Supply power
// ----------------------------------------------------------------------------

TEST(MeanPower, DcSupply)
{
    const auto                t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const std::vector<double> v(t.size(), 0.7);
    const std::vector<double> i(t.size(), 10e-3);

    EXPECT_NEAR(mean_power(t, v, i, 1e-9, 4e-9), 7e-3, 1e-12);
}

TEST(MeanPower, RippleInPhaseAndInQuadrature)
{
    const auto t          = test::uniform_grid(0.0, 5e-9, 0.5e-12);
    const auto v          = test::sine(t, 0.05, 4e9, 0.0, 0.7);
    const auto in_phase   = test::sine(t, 2e-3, 4e9, 0.0, 10e-3);
    const auto quadrature = test::sine(t, 2e-3, 4e9, test::pi / 2.0, 10e-3);

    // in-phase ripple adds 0.05 V * 2 mA / 2
    EXPECT_NEAR(mean_power(t, v, in_phase, 1e-9, 4e-9), 7.05e-3, 1e-8);
    EXPECT_NEAR(mean_power(t, v, quadrature, 1e-9, 4e-9), 7.00e-3, 1e-8);
}

TEST(MeanPower, HalvedCurrentHalvesPower)
{
    const auto t    = test::uniform_grid(0.0, 5e-9, 0.5e-12);
    const auto v    = test::sine(t, 0.05, 4e9, 0.0, 0.7);
    const auto i    = test::sine(t, 2e-3, 4e9, 0.0, 10e-3);
    const auto half = test::scaled(i, 0.5);

    EXPECT_NEAR(mean_power(t, v, half, 1e-9, 4e-9), 3.525e-3, 1e-8);
}

TEST(MeanPower, SignFollowsCurrent)
{
    const auto t    = test::uniform_grid(0.0, 5e-9, 0.5e-12);
    const auto v    = test::sine(t, 0.05, 4e9, 0.0, 0.7);
    const auto into = test::sine(t, -2e-3, 4e9, 0.0, -10e-3);

    EXPECT_NEAR(mean_power(t, v, into, 1e-9, 4e-9), -7.05e-3, 1e-8);
}

TEST(MeanPower, GarbledInputThrows)
{
    const auto                t = test::uniform_grid(0.0, 5e-9, 1e-12);
    const std::vector<double> v(t.size(), 0.7);
    const std::vector<double> i(t.size() - 1, 10e-3);

    test::expect_error([&] { mean_power(t, v, i, 1e-9, 4e-9); }, "samples");
    test::expect_error([&] { mean_power(t, v, v, 1e-9, 9e-9); }, "outside the data");
}

}  // namespace
}  // namespace kitspan::meas
