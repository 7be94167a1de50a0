// ----------------------------------------------------------------------------
// spur_test.cpp    reference spur of phase-modulated clocks
// ----------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "meas.h"
#include "signals.h"

namespace kitspan::meas {
namespace {

using test::Shape;

constexpr double carrier = 4e9;
constexpr double offset  = 250e6;
constexpr double from    = 4e-9;
constexpr double to      = 36e-9;
constexpr double beta    = 0.02;
constexpr double limit   = 0.1;

// first sideband against the fundamental for index beta
double sideband_dbc(double index)
{
    return 20.0 * std::log10(std::cyl_bessel_j(1.0, index) / std::cyl_bessel_j(0.0, index));
}

std::vector<double> record()
{
    return test::uniform_grid(0.0, 40e-9, 1e-12);
}

// ----------------------------------------------------------------------------
// Clean clock
// ----------------------------------------------------------------------------

TEST(SpurDbc, CleanClockHasNoSpur)
{
    const auto t      = record();
    const auto uneven = test::uneven_grid(0.0, 40e-9, 1e-12);

    for (const Shape shape : {Shape::sine, Shape::square}) {
        EXPECT_LT(spur_dbc(t, test::phase_modulated(t, carrier, offset, 0.0, shape), from, to, carrier, offset),
                  -100.0);

        // interpolation across uneven steps leaves a floor near -90 dBc
        EXPECT_LT(spur_dbc(uneven, test::phase_modulated(uneven, carrier, offset, 0.0, shape), from, to, carrier,
                           offset),
                  -80.0);
    }
}

TEST(SpurDbc, PhaseModulatedSine)
{
    const auto t = record();
    const auto v = test::phase_modulated(t, carrier, offset, beta, Shape::sine);

    EXPECT_NEAR(sideband_dbc(beta), 20.0 * std::log10(beta / 2.0), 0.01);
    EXPECT_NEAR(spur_dbc(t, v, from, to, carrier, offset), sideband_dbc(beta), limit);
}

TEST(SpurDbc, PhaseModulatedSquareWave)
{
    const auto t = record();
    const auto v = test::phase_modulated(t, carrier, offset, beta, Shape::square);

    EXPECT_NEAR(spur_dbc(t, v, from, to, carrier, offset), sideband_dbc(beta), limit);
}

TEST(SpurDbc, UnevenTimeSteps)
{
    const auto t = test::uneven_grid(0.0, 40e-9, 1e-12);
    const auto v = test::phase_modulated(t, carrier, offset, beta, Shape::square);

    EXPECT_NEAR(spur_dbc(t, v, from, to, carrier, offset), sideband_dbc(beta), limit);
}

// ----------------------------------------------------------------------------
// Larger sideband on either side
// ----------------------------------------------------------------------------

// Carrier with a sideband of the given amplitude on either side, each moved
// outward by `shift`
std::vector<double> sidebands(const std::vector<double>& t, double upper, double lower, double shift = 0.0)
{
    auto       v     = test::sine(t, 1.0, carrier);
    const auto above = test::sine(t, upper, carrier + offset + shift, 0.3);
    const auto below = test::sine(t, lower, carrier - offset - shift, 1.1);
    for (std::size_t k = 0; k < v.size(); ++k)
        v[k] += above[k] + below[k];
    return v;
}

TEST(SpurDbc, LargerUpperSideband)
{
    const auto t = record();

    EXPECT_NEAR(spur_dbc(t, sidebands(t, 0.01, 0.002), from, to, carrier, offset), -40.0, limit);
}

TEST(SpurDbc, LargerLowerSideband)
{
    const auto t = record();

    EXPECT_NEAR(spur_dbc(t, sidebands(t, 0.002, 0.01), from, to, carrier, offset), -40.0, limit);
}

TEST(SpurDbc, SidebandOneBinAway)
{
    const auto   t   = record();
    const double bin = 1.0 / (to - from);

    for (const double shift : {bin, -bin}) {
        EXPECT_NEAR(spur_dbc(t, sidebands(t, 0.01, 0.002, shift), from, to, carrier, offset), -40.0, limit);
        EXPECT_NEAR(spur_dbc(t, sidebands(t, 0.002, 0.01, shift), from, to, carrier, offset), -40.0, limit);
    }
}

// ----------------------------------------------------------------------------
// Halved gain
// ----------------------------------------------------------------------------

TEST(SpurDbc, HalvedIndexIsSixDbLower)
{
    const auto t = record();

    for (const Shape shape : {Shape::sine, Shape::square}) {
        const double full = spur_dbc(t, test::phase_modulated(t, carrier, offset, beta, shape), from, to,
                                     carrier, offset);
        const double half = spur_dbc(t, test::phase_modulated(t, carrier, offset, beta / 2.0, shape), from, to,
                                     carrier, offset);
        EXPECT_NEAR(full - half, sideband_dbc(beta) - sideband_dbc(beta / 2.0), limit);
        EXPECT_NEAR(full - half, 6.02, limit);
        EXPECT_NEAR(half, sideband_dbc(beta / 2.0), limit);
    }
}

TEST(SpurDbc, HalvedAmplitudeKeepsDbc)
{
    const auto t    = record();
    const auto full = test::phase_modulated(t, carrier, offset, beta, Shape::square);
    const auto half = test::phase_modulated(t, carrier, offset, beta, Shape::square, 0.175, 0.175);

    EXPECT_NEAR(spur_dbc(t, half, from, to, carrier, offset), spur_dbc(t, full, from, to, carrier, offset), 0.01);
}

// ----------------------------------------------------------------------------
// Missing or garbled input
// ----------------------------------------------------------------------------

TEST(SpurDbc, ShortWindowThrows)
{
    const auto t = record();
    const auto v = test::phase_modulated(t, carrier, offset, beta, Shape::square);

    test::expect_error([&] { spur_dbc(t, v, from, from + 12e-9, carrier, offset); }, "at least 4");
    EXPECT_NEAR(spur_dbc(t, v, from, from + 16e-9, carrier, offset), sideband_dbc(beta), limit);
}

TEST(SpurDbc, WindowOutsideDataThrows)
{
    const auto t = record();
    const auto v = test::phase_modulated(t, carrier, offset, beta, Shape::square);

    test::expect_error([&] { spur_dbc(t, v, 10e-9, 50e-9, carrier, offset); }, "outside the data");
    test::expect_error([&] { spur_dbc(t, v, 20e-9, 10e-9, carrier, offset); }, "empty window");
}

TEST(SpurDbc, NoCarrierThrows)
{
    const auto                t = record();
    const std::vector<double> flat(t.size(), 0.35);

    test::expect_error([&] { spur_dbc(t, flat, from, to, carrier, offset); }, "no carrier");
    test::expect_error([&] { spur_dbc(t, test::sine(t, 0.35, 2e9), from, to, carrier, offset); }, "no carrier");
    test::expect_error([&] { spur_dbc(t, test::sine(t, 0.35, 4.6e9), from, to, carrier, offset); }, "no carrier");
}

TEST(SpurDbc, GarbledInputThrows)
{
    const auto t = record();
    const auto v = test::phase_modulated(t, carrier, offset, beta, Shape::square);

    test::expect_error([&] { spur_dbc(t, {0.0, 0.7}, from, to, carrier, offset); }, "samples");
    test::expect_error([&] { spur_dbc(t, v, from, to, carrier, 0.0); }, "offset");
    test::expect_error([&] { spur_dbc(t, v, from, to, offset, carrier); }, "offset");
}

}  // namespace
}  // namespace kitspan::meas
