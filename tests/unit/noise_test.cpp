// ----------------------------------------------------------------------------
// noise_test.cpp    block noise through the loop into jitter
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <complex>
#include <limits>
#include <string>
#include <vector>

#include "meas.h"
#include "noise.h"
#include "signals.h"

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

// ----------------------------------------------------------------------------
// Shaping by source
// ----------------------------------------------------------------------------

const OpenLoop no_loop = [](double) { return std::complex<double>(0, 0); };

TEST(BandVariance, FlatDensity) {
    const PhaseDensity flat = [](double) { return 2e-12; };
    EXPECT_NEAR(band_variance(flat, 1e4, 1e8) / (2e-12 * (1e8 - 1e4)), 1, 1e-4);
    EXPECT_THROW(band_variance(flat, 1e8, 1e4), Failure);
    const PhaseDensity garbled = [](double f) { return f > 1e6 ? -1.0 : 1.0; };
    EXPECT_THROW(band_variance(garbled, 1e4, 1e8), Failure);
}

// A ring of 1/f^2 phase noise A/f^2 through 1 - H is the same integral as
// vctrl noise v with gain g and A = (g v)^2.
TEST(RingPhase, InverseSquareThroughSecondOrderLoop) {
    const double a = (30e9 * 10e-9) * (30e9 * 10e-9);
    const std::vector<double> frequency = {1, 1e12};
    const std::vector<double> density = {a, a / 1e24};
    const double variance = band_variance(ring_phase(frequency, density, second_order(3e6, 1.4)), 1, 1e12);
    EXPECT_NEAR(variance / closed_form(10e-9, 30e9, 3e6, 1.4), 1, 0.01);

    // doubled ring noise doubles the variance, a wider loop takes out more
    const std::vector<double> doubled = {2 * a, 2 * a / 1e24};
    EXPECT_NEAR(band_variance(ring_phase(frequency, doubled, second_order(3e6, 1.4)), 1, 1e12) / variance, 2, 1e-6);
    EXPECT_LT(band_variance(ring_phase(frequency, density, second_order(6e6, 1.4)), 1, 1e12), 0.6 * variance);
}

TEST(RingPhase, GarbledSpectrumFails) {
    EXPECT_THROW(ring_phase({1e3, 1e8}, {1e-10}, no_loop), Failure);
    EXPECT_THROW(ring_phase({1e8, 1e3}, {1e-10, 1e-12}, no_loop), Failure);
    EXPECT_THROW(ring_phase({1e3, 1e8}, {1e-10, -1e-12}, no_loop), Failure);
    EXPECT_THROW(band_variance(ring_phase({1e5, 1e8}, {1e-10, 1e-12}, no_loop), 1e4, 1e8), Failure);
}

// White timing noise S unshaped: (2 pi fc)^2 S over the band, so the rms
// jitter is sqrt(S B) seconds
TEST(TimingPhase, WhiteUnshapedAndThroughLowPass) {
    const std::vector<double> frequency = {1, 1e12};
    const std::vector<double> density = {1e-30, 1e-30};
    const Transfer unshaped = [](double) { return std::complex<double>(1, 0); };
    const double variance = band_variance(timing_phase(frequency, density, unshaped, 4e9), 1e4, 1.25e8);
    EXPECT_NEAR(rms_jitter(variance, 4e9) / std::sqrt(1e-30 * (1.25e8 - 1e4)), 1, 1e-4);

    // through H = G/(1 + G) of a second-order loop the noise bandwidth is
    // (wn/2)(zeta + 1/(4 zeta))
    const OpenLoop loop = second_order(2e6, 1.2);
    const Transfer low_pass = [&](double f) { return loop(f) / (1.0 + loop(f)); };
    const double shaped = rms_jitter(band_variance(timing_phase(frequency, density, low_pass, 4e9), 1, 1e12), 4e9);
    const double bandwidth = 0.5 * two_pi * 2e6 * (1.2 + 1 / (4 * 1.2));
    EXPECT_NEAR(shaped / std::sqrt(1e-30 * bandwidth), 1, 0.01);
    EXPECT_THROW(timing_phase(frequency, density, unshaped, 0), Failure);
}

TEST(RmsSum, RollsUpShares) {
    EXPECT_NEAR(rms_sum({3e-12, 4e-12}), 5e-12, 1e-24);
    EXPECT_NEAR(rms_sum({4e-12, 3e-12, 0}), 5e-12, 1e-24);
    EXPECT_THROW(rms_sum({}), Failure);
    EXPECT_THROW(rms_sum({1e-12, -1e-12}), Failure);
    EXPECT_THROW(rms_sum({1e-12, std::numeric_limits<double>::quiet_NaN()}), Failure);
}

// ----------------------------------------------------------------------------
// Pumps and edges
// ----------------------------------------------------------------------------

TEST(WhiteLevel, FloorInsideTheRange) {
    const std::vector<double> frequency = {1e4, 1e6, 1e7, 1e8, 1e9, 1e10};
    const std::vector<double> density = {9e-12, 3e-12, 2e-12, 1.5e-12, 1.6e-12, 0.5e-12};
    EXPECT_DOUBLE_EQ(white_level(frequency, density, 1e7, 1e9), 1.5e-12);
    EXPECT_THROW(white_level(frequency, density, 2e10, 3e10), Failure);
}

// 5 of 13 leaves 12, and a part above the whole fails
TEST(LessDensity, PowerDifference) {
    const auto rest = less_density({13e-12, 5e-12}, {5e-12, 5e-12});
    EXPECT_NEAR(rest[0], 12e-12, 1e-24);
    EXPECT_NEAR(rest[1], 0, 1e-24);
    EXPECT_NEAR(less_density({5e-12}, {5.05e-12})[0], 0, 1e-24);
    EXPECT_THROW(less_density({5e-12}, {6e-12}), Failure);
    EXPECT_THROW(less_density({5e-12, 1e-12}, {1e-12}), Failure);
    EXPECT_THROW(less_density({5e-12}, {-1e-12}), Failure);
}

// White noise gated to a tenth of the cycle keeps a tenth of its power,
// flicker a hundredth.
TEST(GatedDensity, WhiteByShareFlickerBySquare) {
    const double white = 1e-12;
    const std::vector<double> density = {white, std::sqrt(white * white + 8e-24)};
    const auto gated = gated_density(density, white, 0.1);
    EXPECT_NEAR(gated[0] / (0.1 * white * white), 1, 1e-9);
    EXPECT_NEAR(gated[1] / (0.1 * white * white + 0.01 * 8e-24), 1, 1e-9);
    EXPECT_NEAR(gated_density(density, white, 0.2)[0] / gated[0], 2, 1e-9);
    EXPECT_THROW(gated_density(density, white, 0), Failure);
    EXPECT_THROW(gated_density(density, white, 1.5), Failure);
    EXPECT_THROW(gated_density({white, -white}, white, 0.1), Failure);
}

TEST(TimeBeyond, ClockAndRamp) {
    test::Clock clock;
    clock.period = 4e-9;
    clock.duty = 0.25;
    clock.edge = 30e-12;
    const auto time = test::uniform_grid(0, 20e-9, 1e-12);
    const auto wave = test::clock(time, clock);
    EXPECT_NEAR(time_beyond(time, wave, 0.35, true, 4e-9, 12e-9), 2e-9, 2e-12);
    EXPECT_NEAR(time_beyond(time, wave, 0.35, false, 4e-9, 12e-9), 6e-9, 2e-12);

    // a straight ramp crosses between points
    EXPECT_NEAR(time_beyond({0, 1}, {0, 1}, 0.25, true, 0, 1), 0.75, 1e-12);
    EXPECT_NEAR(time_beyond({0, 1}, {0, 1}, 0.25, false, 0, 0.5), 0.25, 1e-12);
    EXPECT_THROW(time_beyond({0, 1}, {0, 1}, 0.25, true, 0, 2), Failure);
    EXPECT_THROW(time_beyond({0, 1}, {0}, 0.25, true, 0, 1), Failure);
}

// 2 pA/sqrt(Hz) into a stage of 100 uA whose edge slews 70 V/ns at 0.7 V:
// 5 ps to vdd/2, (2e-12)^2 * 5e-12 * 4e-9 / (1e-4)^2 = 8e-36 s^2/Hz
TEST(EdgeDensity, WhiteAndFlicker) {
    const double white = 2e-12;
    const std::vector<double> density = {white, std::sqrt(white * white + 1e-22)};
    const auto timing = edge_density(density, white, 1e-4, 70e9, 0.7, 4e-9);
    EXPECT_NEAR(timing[0] / 8e-36, 1, 1e-9);
    EXPECT_NEAR(timing[1] / (8e-36 + 1e-22 * 25e-24 / 1e-8), 1, 1e-9);
    EXPECT_NEAR(edge_density(density, white, 2e-4, 70e9, 0.7, 4e-9)[0] / timing[0], 0.25, 1e-9);
    EXPECT_NEAR(edge_density(density, white, 1e-4, 140e9, 0.7, 4e-9)[0] / timing[0], 0.5, 1e-9);
    EXPECT_THROW(edge_density(density, white, 0, 70e9, 0.7, 4e-9), Failure);
    EXPECT_THROW(edge_density(density, white, 1e-4, -70e9, 0.7, 4e-9), Failure);
}

// A triangle that rises at 10 V/ns and falls at 30 V/ns
TEST(EdgeSlew, PicksTheDirection) {
    std::vector<double> time, value;
    for (int cycle = 0; cycle < 4; ++cycle) {
        const double start = cycle * 100e-12;
        for (int k = 0; k < 70; ++k) time.push_back(start + k * 1e-12), value.push_back(k * 0.01);
        for (int k = 0; k < 30; ++k) time.push_back(start + 70e-12 + k * 1e-12), value.push_back(0.7 - k * 0.7 / 30);
    }
    EXPECT_NEAR(edge_slew(time, value, 0.35, true, 0) / 10e9, 1, 1e-6);
    EXPECT_NEAR(edge_slew(time, value, 0.35, false, 0) / (0.7 / 30 / 1e-12), 1, 1e-6);
    EXPECT_THROW(edge_slew(time, value, 0.8, true, 0), Failure);
    EXPECT_THROW(edge_slew(time, value, 0.35, true, 1e-9), Failure);
}

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

// 3 GHz/V and 20 mV give 60 MHz of deviation; unshaped at 4 GHz the period
// swings 2 * 60e6 / 16e18 = 7.5 ps
TEST(RipplePeriod, OpenAndTracked) {
    EXPECT_NEAR(ripple_period_pp(3e9, 20e-3, 1e6, no_loop, 4e9), 7.5e-12, 1e-18);
    EXPECT_NEAR(ripple_period_pp(-3e9, 20e-3, 1e6, no_loop, 4e9), 7.5e-12, 1e-18);

    // far below the loop's natural frequency the ring is tracked, as (f/fn)^2
    const double tracked = ripple_period_pp(3e9, 20e-3, 1e5, second_order(10e6, 1.0), 4e9);
    EXPECT_NEAR(tracked / (7.5e-12 * 1e-4), 1, 0.05);
    EXPECT_THROW(ripple_period_pp(3e9, 0, 1e6, no_loop, 4e9), Failure);
    EXPECT_THROW(ripple_period_pp(std::numeric_limits<double>::quiet_NaN(), 20e-3, 1e6, no_loop, 4e9), Failure);
}

// ----------------------------------------------------------------------------
// Reading the pump and edge decks' tables
// ----------------------------------------------------------------------------

TEST(ReadPumpNoise, ColumnsAndGarbledInput) {
    meas::Table table;
    table.names = {"frequency", "pump1", "pump2", "idle1", "idle2"};
    table.columns = {{1e4, 1e6, 1e8}, {2e-12, 1.1e-12, 1e-12}, {2e-11, 8e-12, 7e-12}, {5e-14, 6e-14, 3e-12},
                     {4e-14, 4e-14, 1e-13}};
    const PumpNoise noise = read_pump_noise(table);
    EXPECT_DOUBLE_EQ(noise.pump2[1], 8e-12);
    EXPECT_DOUBLE_EQ(noise.idle1[2], 3e-12);

    meas::Table missing = table;
    missing.names[2] = "pump3";
    EXPECT_THROW(read_pump_noise(missing), Failure);
    meas::Table negative = table;
    negative.columns[1][0] = -1e-12;
    EXPECT_THROW(read_pump_noise(negative), Failure);
}

// rows of the edge noise deck's output at tt
TEST(ReadEdgeNoise, DeckOutput) {
    const EdgeNoise noise = read_edge_noise(meas::read_wrdata(test::case_path("edge_noise_tt.txt")));
    EXPECT_EQ(noise.stages.size(), edge_stages.size());
    for (const auto& [stage, entry] : noise.stages) {
        EXPECT_GT(entry.current, 1e-6) << stage;
        EXPECT_GT(entry.density.front(), entry.density.back()) << stage;
    }
    EXPECT_THROW(read_edge_noise(meas::read_wrdata(test::case_path("edge_noise_missing.txt"))), Failure);
}

TEST(ReadEdgeNoise, DeadStageFails) {
    meas::Table table = meas::read_wrdata(test::case_path("edge_noise_tt.txt"));
    for (size_t k = 0; k < table.names.size(); ++k)
        if (table.names[k] == "i_fb") for (double& value : table.columns[k]) value = 0;
    EXPECT_THROW(read_edge_noise(table), Failure);
}

}  // namespace
}  // namespace kitspan::bench
