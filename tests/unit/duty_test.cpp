// ----------------------------------------------------------------------------
// duty_test.cpp    duty cycle over whole periods
// ----------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "meas.h"
#include "signals.h"

namespace kitspan::meas {
namespace {

using test::Clock;

constexpr double period = 250e-12;
constexpr double mid    = 0.35;
constexpr double limit  = 1e-3;

// ----------------------------------------------------------------------------
// Clean clock
// ----------------------------------------------------------------------------

TEST(DutyCycle, CleanClockIsFifty)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.5, 20e-12, 100e-12});

    EXPECT_NEAR(duty_cycle_pct(t, v, mid, 0.0, 5e-9), 50.0, limit);
}

TEST(DutyCycle, ThirtyPercentPulse)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.3, 20e-12, 100e-12});

    EXPECT_NEAR(duty_cycle_pct(t, v, mid, 0.0, 5e-9), 30.0, limit);
}

TEST(DutyCycle, PartialPeriodsAreIgnored)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.3, 20e-12, 100e-12});

    // window opens while high and closes while high
    EXPECT_NEAR(duty_cycle_pct(t, v, mid, 0.38e-9, 4.87e-9), 30.0, limit);
    EXPECT_NEAR(duty_cycle_pct(t, v, mid, 0.38e-9, 1.11e-9), 30.0, limit);
}

TEST(DutyCycle, SineAtRaisedLevel)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::sine(t, 0.3, 4e9, 0.0, mid);

    EXPECT_NEAR(duty_cycle_pct(t, v, mid, 0.0, 5e-9), 50.0, 0.01);
    EXPECT_NEAR(duty_cycle_pct(t, v, mid + 0.15, 0.0, 5e-9), 100.0 / 3.0, 0.01);
}

// ----------------------------------------------------------------------------
// Swapped edge
// ----------------------------------------------------------------------------

TEST(DutyCycle, SwappedEdgeGivesSeventy)
{
    const auto t        = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto inverted = test::clock(t, Clock{0.7, 0.0, period, 0.3, 20e-12, 100e-12});

    EXPECT_NEAR(duty_cycle_pct(t, inverted, mid, 0.0, 5e-9), 70.0, limit);
}

// ----------------------------------------------------------------------------
// Halved gain
// ----------------------------------------------------------------------------

TEST(DutyCycle, HalvedFrequencyKeepsDuty)
{
    const auto t = test::uneven_grid(0.0, 10e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, 2.0 * period, 0.3, 20e-12, 100e-12});

    EXPECT_NEAR(duty_cycle_pct(t, v, mid, 0.0, 10e-9), 30.0, limit);
}

TEST(DutyCycle, DoubledAmplitudeMovesSineDuty)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::sine(t, 0.6, 4e9, 0.0, mid);

    // level at a quarter of the amplitude: high for pi - 2 asin(1/4) of each cycle
    const double expected = 100.0 * (test::pi - 2.0 * std::asin(0.25)) / (2.0 * test::pi);
    EXPECT_NEAR(duty_cycle_pct(t, v, mid + 0.15, 0.0, 5e-9), expected, 0.01);
}

// ----------------------------------------------------------------------------
// Missing or garbled input
// ----------------------------------------------------------------------------

TEST(DutyCycle, FewerThanTwoPeriodsThrows)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.3, 20e-12, 100e-12});

    EXPECT_THROW(duty_cycle_pct(t, v, mid, 0.0, 0.5e-9), Error);
    EXPECT_THROW(duty_cycle_pct(t, v, 0.8, 0.0, 5e-9), Error);
    EXPECT_THROW(duty_cycle_pct(t, v, mid, 6e-9, 9e-9), Error);

    test::expect_error([&] { duty_cycle_pct(t, v, mid, 0.0, 0.5e-9); }, "at least 2");
}

TEST(DutyCycle, GarbledInputThrows)
{
    const auto t = test::uneven_grid(0.0, 5e-9, 1e-12);
    const auto v = test::clock(t, Clock{0.0, 0.7, period, 0.3, 20e-12, 100e-12});

    EXPECT_THROW(duty_cycle_pct(t, {0.0, 0.7}, mid, 0.0, 5e-9), Error);
    EXPECT_THROW(duty_cycle_pct(t, v, mid, 5e-9, 0.0), Error);
}

}  // namespace
}  // namespace kitspan::meas
