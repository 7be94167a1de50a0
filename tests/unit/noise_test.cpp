// ----------------------------------------------------------------------------
// noise_test.cpp    bias noise through the loop into jitter
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <complex>
#include <limits>
#include <string>
#include <vector>

#include "meas.h"
#include "noise.h"

namespace kitspan::bench {
namespace {

constexpr double two_pi = 6.283185307179586;

// type-2 second-order loop, G = (2 zeta wn s + wn^2) / s^2
OpenLoop second_order(double natural, double damping) {
    const double wn = two_pi * natural;
    return [=](double f) {
        const std::complex<double> s(0, two_pi * f);
        return (2 * damping * wn * s + wn * wn) / (s * s);
    };
}

// Integral of gain^2 S / f^2 |1 - H|^2 over all frequencies, with S the
// density squared: pi^2 gain^2 S / (2 zeta wn)
double closed_form(double density, double gain, double natural, double damping) {
    return M_PI * M_PI * gain * gain * density * density / (2 * damping * two_pi * natural);
}

const std::vector<double> flat_frequency = {1, 1e12};

TEST(PhaseVariance, WhiteDensityThroughSecondOrderLoop) {
    const std::vector<double> density = {10e-9, 10e-9};
    const double variance = phase_variance(flat_frequency, density, 30e9, second_order(3e6, 1.4), 1, 1e12);
    EXPECT_NEAR(variance / closed_form(10e-9, 30e9, 3e6, 1.4), 1, 0.01);
}

TEST(PhaseVariance, HalvedGainOrDensityQuarters) {
    const std::vector<double> density = {10e-9, 10e-9};
    const std::vector<double> half = {5e-9, 5e-9};
    const OpenLoop loop = second_order(2e6, 1.0);
    const double full = phase_variance(flat_frequency, density, 30e9, loop, 1e3, 1e9);
    EXPECT_NEAR(phase_variance(flat_frequency, density, 15e9, loop, 1e3, 1e9) / full, 0.25, 1e-9);
    EXPECT_NEAR(phase_variance(flat_frequency, half, 30e9, loop, 1e3, 1e9) / full, 0.25, 1e-9);
}

TEST(PhaseVariance, DoubledDampingHalves) {
    const std::vector<double> density = {10e-9, 10e-9};
    const double once = phase_variance(flat_frequency, density, 30e9, second_order(1e6, 1.0), 1, 1e12);
    const double twice = phase_variance(flat_frequency, density, 30e9, second_order(1e6, 2.0), 1, 1e12);
    EXPECT_NEAR(twice / once, 0.5, 0.01);
}

// Noise far below the natural frequency is tracked out, and far above it
// passes whole, so a band above the loop gives the open integral.
TEST(PhaseVariance, LoopRejectsLowAndPassesHigh) {
    const std::vector<double> density = {10e-9, 10e-9};
    const OpenLoop loop = second_order(1e6, 1.0);
    const OpenLoop open = [](double) { return std::complex<double>(0, 0); };
    const double low = phase_variance(flat_frequency, density, 30e9, loop, 1e3, 1e4);
    EXPECT_LT(low, 1e-4 * phase_variance(flat_frequency, density, 30e9, open, 1e3, 1e4));
    const double high = phase_variance(flat_frequency, density, 30e9, loop, 1e9, 1e10);
    const double expected = 30e9 * 30e9 * 1e-16 * (1 / 1e9 - 1 / 1e10);
    EXPECT_NEAR(high / expected, 1, 0.01);
}

TEST(PhaseVariance, GarbledInputFails) {
    const OpenLoop loop = second_order(1e6, 1.0);
    const double nan = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(phase_variance({1e3, 1e8}, {1e-8, 1e-8}, 30e9, loop, 1e4, 1e9), Failure);   // band past the sweep
    EXPECT_THROW(phase_variance({1e8, 1e3}, {1e-8, 1e-8}, 30e9, loop, 1e4, 1e7), Failure);   // falling frequency
    EXPECT_THROW(phase_variance({1e3, 1e8}, {1e-8, -1e-8}, 30e9, loop, 1e4, 1e7), Failure);
    EXPECT_THROW(phase_variance({1e3, 1e8}, {1e-8, nan}, 30e9, loop, 1e4, 1e7), Failure);
    EXPECT_THROW(phase_variance({1e3, 1e8}, {1e-8}, 30e9, loop, 1e4, 1e7), Failure);
    EXPECT_THROW(phase_variance({1e3, 1e8}, {1e-8, 1e-8}, 0, loop, 1e4, 1e7), Failure);
    EXPECT_THROW(phase_variance({1e3, 1e8}, {1e-8, 1e-8}, 30e9, loop, 1e7, 1e4), Failure);
}

TEST(RmsJitter, OnePicosecondAtFourGigahertz) {
    const double phase = two_pi * 4e9 * 1e-12;
    EXPECT_NEAR(rms_jitter(phase * phase, 4e9), 1e-12, 1e-18);
    EXPECT_THROW(rms_jitter(-1, 4e9), Failure);
}

TEST(DensityAt, LogLogBetweenPoints) {
    // 1/sqrt(f): 100 nV at 1 kHz, 10 nV at 100 kHz
    EXPECT_NEAR(density_at({1e3, 1e5}, {100e-9, 10e-9}, 1e4), 31.6227766e-9, 1e-15);
    EXPECT_NEAR(density_at({1e3, 1e5}, {100e-9, 10e-9}, 1e5), 10e-9, 1e-15);
    EXPECT_THROW(density_at({1e3, 1e5}, {100e-9, 10e-9}, 1e6), Failure);
}

// ----------------------------------------------------------------------------
// Reading the noise deck's table
// ----------------------------------------------------------------------------

meas::Table deck_table() {
    meas::Table table;
    const std::vector<double> frequency = {1e4, 1e5, 1e6};
    table.names.push_back("frequency");
    table.columns.push_back(frequency);
    auto add = [&table](const std::string& name, std::vector<double> values) {
        table.names.push_back(name);
        table.columns.push_back(values);
    };
    auto constant = [&](const std::string& name, double value) { add(name, {value, value, value}); };
    add("total", {13e-9, 13e-9, 13e-9});
    add("replica", {5e-9, 5e-9, 5e-9});
    add("amplifier", {12e-9, 12e-9, 12e-9});
    add("buffer", {0, 0, 0});
    add("startup", {0, 0, 0});
    add("pump2", {0, 0, 0});
    add("loop_gain", {1.0, 0.99, 0.9});
    add("impedance", {1400, 1390, 1300});
    constant("c1", 20e-12);
    constant("gain_vbn", -0.8);
    constant("gain_vbp", 0.98);
    constant("up1", 1.8e-6);
    constant("dn1", 2.0e-6);
    constant("up2", 42e-6);
    constant("dn2", 44e-6);
    constant("bias_current", 200e-6);
    constant("up1m", 2.0e-6);
    constant("dn1m", 2.2e-6);
    constant("up2m", 46e-6);
    constant("dn2m", 48e-6);
    return table;
}

void set(meas::Table& table, const std::string& name, size_t row, double value) {
    for (size_t k = 0; k < table.names.size(); ++k)
        if (table.names[k] == name) table.columns[k].at(row) = value;
}

TEST(ReadNoise, GroupsOtherAndPumps) {
    BiasNoise noise = read_noise(deck_table());
    EXPECT_DOUBLE_EQ(noise.groups.at("amplifier")[1], 12e-9);
    EXPECT_NEAR(noise.groups.at("other")[0], 0, 1e-12);
    EXPECT_DOUBLE_EQ(noise.pump1, 1.9e-6);
    EXPECT_DOUBLE_EQ(noise.pump2, 43e-6);
    EXPECT_DOUBLE_EQ(noise.pump1_middle, 2.1e-6);
    EXPECT_DOUBLE_EQ(noise.pump2_middle, 47e-6);
    EXPECT_DOUBLE_EQ(noise.c1, 20e-12);
    EXPECT_DOUBLE_EQ(noise.impedance.front(), 1400);

    // a group left out of the deck shows as other
    meas::Table table = deck_table();
    set(table, "replica", 2, 0);
    EXPECT_NEAR(read_noise(table).groups.at("other")[2], 5e-9, 1e-15);
}

TEST(ReadNoise, MissingOrGarbledColumnFails) {
    meas::Table table = deck_table();
    table.names[2] = "replica_x";
    EXPECT_THROW(read_noise(table), Failure);

    table = deck_table();
    set(table, "total", 1, std::numeric_limits<double>::quiet_NaN());
    EXPECT_THROW(read_noise(table), Failure);

    table = deck_table();
    set(table, "c1", 2, 21e-12);
    EXPECT_THROW(read_noise(table), Failure);

    table = deck_table();
    set(table, "amplifier", 0, 14e-9);
    EXPECT_THROW(read_noise(table), Failure);

    table = deck_table();
    set(table, "frequency", 2, 1e5);
    EXPECT_THROW(read_noise(table), Failure);
}

TEST(ReadNoise, WrongReferralOrDeadPumpFails) {
    meas::Table table = deck_table();
    set(table, "loop_gain", 0, 0.5);
    EXPECT_THROW(read_noise(table), Failure);

    table = deck_table();
    for (size_t row = 0; row < 3; ++row) set(table, "dn2", row, 0);
    EXPECT_THROW(read_noise(table), Failure);

    table = deck_table();
    for (size_t row = 0; row < 3; ++row) set(table, "up1m", row, -1e-9);
    EXPECT_THROW(read_noise(table), Failure);
}

// ----------------------------------------------------------------------------
// Charge per cycle
// ----------------------------------------------------------------------------

TEST(ChargeSlope, LineThroughPoints) {
    // -2 uA of charge gain about an offset of 0.1 fC, with a 1 fC spread
    // that cancels in the fit
    const std::vector<double> error = {-8e-12, -4e-12, 0, 4e-12, 8e-12};
    std::vector<double> charge;
    const std::vector<double> spread = {1e-15, -1e-15, 0, -1e-15, 1e-15};
    for (size_t k = 0; k < error.size(); ++k) charge.push_back(0.1e-15 - 2e-6 * error[k] + spread[k]);
    EXPECT_NEAR(charge_slope(error, charge), -2e-6, 1e-12);

    // the same points in the other order
    std::vector<double> backward_error(error.rbegin(), error.rend());
    std::vector<double> backward_charge(charge.rbegin(), charge.rend());
    EXPECT_NEAR(charge_slope(backward_error, backward_charge), -2e-6, 1e-12);
}

TEST(ChargeSlope, TooFewOrGarbledPointsFail) {
    EXPECT_THROW(charge_slope({0, 1e-12}, {0, 1e-15}), Failure);
    EXPECT_THROW(charge_slope({1e-12, 1e-12, 1e-12}, {0, 1e-15, 2e-15}), Failure);
    EXPECT_THROW(charge_slope({0, 1e-12, 2e-12}, {0, std::numeric_limits<double>::quiet_NaN(), 2e-15}), Failure);
    EXPECT_THROW(charge_slope({0, 1e-12, 2e-12}, {0, 1e-15}), Failure);
}

}  // namespace
}  // namespace kitspan::bench
