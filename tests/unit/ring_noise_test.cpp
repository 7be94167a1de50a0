// ----------------------------------------------------------------------------
// ring_noise_test.cpp    ring phase noise from kicks and device noise
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <vector>

#include "meas.h"
#include "ring_noise.h"

namespace kitspan::bench {
namespace {

constexpr double two_pi = 6.283185307179586;
constexpr double period = 250e-12;

// ----------------------------------------------------------------------------
// Kicked clock
// ----------------------------------------------------------------------------

// Rising edges of a clock whose period drifts by up to 0.1%, each edge later by
// the sum of the time shifts of the kicks before it. Edges within settle of
// a kick carry only half of that kick's shift, as a ring still recovering.
struct Kicked {
    std::vector<double> rising, falling, kicks;
};

Kicked kicked_clock(const std::vector<double>& kick_times, const std::vector<double>& delays, double settle,
                    int cycles = 60) {
    Kicked clock;
    clock.kicks = kick_times;
    auto edge = [&](double cycle) {
        const double ideal = 1e-9 + cycle * period + 2e-15 * cycle * cycle - 1e-17 * cycle * cycle * cycle;
        double time = ideal;
        for (size_t k = 0; k < kick_times.size(); ++k) {
            if (ideal <= kick_times[k]) continue;
            time += ideal <= kick_times[k] + settle ? 0.5 * delays[k] : delays[k];
        }
        return time;
    };
    for (int n = 0; n < cycles; ++n) {
        clock.rising.push_back(edge(n));
        clock.falling.push_back(edge(n + 0.5) - 3e-12);
    }
    return clock;
}

TEST(FitShifts, RecoversShiftsUnderDrift) {
    const std::vector<double> kicks = {3.1e-9, 4.07e-9, 5.55e-9, 7.01e-9, 9.2e-9};
    const std::vector<double> delays = {0.3e-12, -0.5e-12, 0.1e-12, -0.2e-12, 0.7e-12};
    const Kicked clock = kicked_clock(kicks, delays, period);
    const ShiftFit fit = fit_shifts(clock.rising, clock.falling, kicks, period);
    ASSERT_EQ(fit.shift.size(), kicks.size());
    for (size_t k = 0; k < kicks.size(); ++k)
        EXPECT_NEAR(fit.shift[k] / (-two_pi * delays[k] / period), 1, 1e-3) << "kick " << k;
    EXPECT_NEAR(fit.period, period, 0.01 * period);
    EXPECT_LT(fit.residual, 1e-16);
}

// A later edge is a phase lag, so the sign of the shift follows the edges.
TEST(FitShifts, DelayIsNegativePhase) {
    const std::vector<double> kicks = {4.1e-9};
    const ShiftFit late = fit_shifts(kicked_clock(kicks, {1e-12}, period).rising, {}, kicks, period);
    const ShiftFit early = fit_shifts(kicked_clock(kicks, {-1e-12}, period).rising, {}, kicks, period);
    EXPECT_NEAR(late.shift[0], -two_pi * 1e-12 / period, 1e-5);
    EXPECT_NEAR(early.shift[0], two_pi * 1e-12 / period, 1e-5);
}

// Taking in the recovering edges reads a shift that half of them lack.
TEST(FitShifts, RecoveringEdgesAreLeftOut) {
    const std::vector<double> kicks = {4.01e-9};
    const Kicked clock = kicked_clock(kicks, {1e-12}, 2 * period, 24);
    const double expected = -two_pi * 1e-12 / period;
    EXPECT_NEAR(fit_shifts(clock.rising, clock.falling, kicks, 2 * period).shift[0] / expected, 1, 1e-3);
    EXPECT_GT(std::fabs(fit_shifts(clock.rising, clock.falling, kicks, 0).shift[0] - expected), 0.01 * std::fabs(expected));
}

TEST(FitShifts, GarbledEdgesFail) {
    const std::vector<double> kicks = {4e-9};
    Kicked clock = kicked_clock(kicks, {1e-12}, period);
    std::vector<double> backwards = clock.rising;
    std::swap(backwards[10], backwards[11]);
    EXPECT_THROW(fit_shifts(backwards, clock.falling, kicks, period), Failure);
    std::vector<double> not_a_number = clock.rising;
    not_a_number[5] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(fit_shifts(not_a_number, clock.falling, kicks, period), Failure);
    EXPECT_THROW(fit_shifts({1e-9, 1.25e-9}, {}, kicks, period), Failure);
    EXPECT_THROW(fit_shifts(clock.rising, clock.falling, {}, period), Failure);

    // two kicks with no edge between them, and a kick after the last edge
    EXPECT_THROW(fit_shifts(clock.rising, clock.falling, {4e-9, 4.01e-9}, 0.1 * period), Failure);
    EXPECT_THROW(fit_shifts(clock.rising, clock.falling, {clock.rising.back() + 1e-12}, period), Failure);
}

TEST(CyclePhase, FromTheLastRisingEdge) {
    const std::vector<double> rising = {0, 250e-12, 500e-12, 750e-12};
    EXPECT_NEAR(cycle_phase(rising, 300e-12, period), 0.2, 1e-12);
    EXPECT_NEAR(cycle_phase(rising, 740e-12, period), 0.96, 1e-12);
    EXPECT_THROW(cycle_phase(rising, -1e-12, period), Failure);
    EXPECT_THROW(cycle_phase(rising, 800e-12, period), Failure);
    EXPECT_THROW(cycle_phase({0, 250e-12, 750e-12}, 700e-12, period), Failure);   // an edge missing
}

// ----------------------------------------------------------------------------
// Sensitivity
// ----------------------------------------------------------------------------

// A smooth sensitivity sampled by two interleaved trains of eight kicks
struct Trains {
    std::vector<double> single_phase, single, doubled_phase, doubled;
};

// shift = h q + curvature q^2
Trains trains(double charge, double doubled_factor, double curvature = 0) {
    Trains result;
    auto isf = [](double phase) { return 1e12 * std::sin(two_pi * phase) + 0.3e12; };
    for (int k = 0; k < 8; ++k) {
        const double first = (k + 0.2) / 8, second = (k + 0.7) / 8;
        const double doubled = doubled_factor * charge;
        result.single_phase.push_back(first);
        result.single.push_back(isf(first) * charge + curvature * charge * charge);
        result.doubled_phase.push_back(second);
        result.doubled.push_back(isf(second) * doubled + curvature * doubled * doubled);
    }
    return result;
}

TEST(KickSensitivity, LinearTrainsGiveTheSensitivity) {
    const double q = 100e-18;
    const Trains kicks = trains(q, -2);
    const KickSensitivity result =
        kick_sensitivity(kicks.single_phase, kicks.single, kicks.doubled_phase, kicks.doubled, q);
    ASSERT_EQ(result.isf.phase.size(), 16u);
    EXPECT_NEAR(result.isf.phase[0], 0.025, 1e-12);
    EXPECT_NEAR(result.isf.value[0], 1e12 * std::sin(two_pi * 0.025) + 0.3e12, 1e3);
    EXPECT_NEAR(result.isf.phase[1], 0.0875, 1e-12);
    EXPECT_NEAR(result.isf.value[1], 1e12 * std::sin(two_pi * 0.0875) + 0.3e12, 1e3);
    EXPECT_NEAR(result.linearity, 0, 1e-9);
    EXPECT_NEAR(result.second_order, 0, 1e-9);
    EXPECT_GT(result.correlation, 0.95);
}

// A response of either sign is taken out, and its size read.
TEST(KickSensitivity, ChargeSquaredTermIsRemoved) {
    const double q = 100e-18, curvature = 2e27;
    const Trains kicks = trains(q, -2, curvature);
    const KickSensitivity result =
        kick_sensitivity(kicks.single_phase, kicks.single, kicks.doubled_phase, kicks.doubled, q);
    for (size_t k = 0; k < result.isf.phase.size(); ++k)
        EXPECT_NEAR(result.isf.value[k], 1e12 * std::sin(two_pi * result.isf.phase[k]) + 0.3e12, 1e3);
    const double rms = std::sqrt(0.5e24 + 0.09e24);
    EXPECT_NEAR(result.second_order, curvature * q / rms, 1e-6);
    EXPECT_NEAR(result.linearity, 0, 1e-9);
}

// A second train with its sign swapped or twice its charge is caught.
TEST(KickSensitivity, SwappedSignOrSizeIsCaught) {
    const double q = 100e-18;
    const Trains swapped = trains(q, 2);
    const KickSensitivity sign = kick_sensitivity(swapped.single_phase, swapped.single, swapped.doubled_phase, swapped.doubled, q);
    EXPECT_LT(sign.correlation, -0.9);
    const Trains oversized = trains(q, -4);
    const KickSensitivity size = kick_sensitivity(oversized.single_phase, oversized.single, oversized.doubled_phase, oversized.doubled, q);
    EXPECT_GT(size.linearity, 0.5);
    const Trains undersized = trains(q, -1);
    EXPECT_LT(kick_sensitivity(undersized.single_phase, undersized.single, undersized.doubled_phase, undersized.doubled, q).linearity,
              -0.3);
}

TEST(KickSensitivity, GarbledKicksFail) {
    const double q = 100e-18;
    const Trains kicks = trains(q, -2);
    std::vector<double> repeated = kicks.doubled_phase;
    repeated[3] = kicks.single_phase[3];
    EXPECT_THROW(kick_sensitivity(kicks.single_phase, kicks.single, repeated, kicks.doubled, q), Failure);
    std::vector<double> outside = kicks.doubled_phase;
    outside[7] = 1.05;
    EXPECT_THROW(kick_sensitivity(kicks.single_phase, kicks.single, outside, kicks.doubled, q), Failure);
    std::vector<double> short_train(kicks.single.begin(), kicks.single.end() - 1);
    EXPECT_THROW(kick_sensitivity(kicks.single_phase, short_train, kicks.doubled_phase, kicks.doubled, q), Failure);
    std::vector<double> not_a_number = kicks.single;
    not_a_number[2] = std::nan("");
    EXPECT_THROW(kick_sensitivity(kicks.single_phase, not_a_number, kicks.doubled_phase, kicks.doubled, q), Failure);
    EXPECT_THROW(kick_sensitivity(kicks.single_phase, kicks.single, kicks.doubled_phase, kicks.doubled, 0), Failure);
    const std::vector<double> still(8, 0);
    EXPECT_THROW(kick_sensitivity(kicks.single_phase, still, kicks.doubled_phase, still, q), Failure);
}

TEST(SensitivityAt, LinearAndWrapping) {
    const Sensitivity isf = {{0.1, 0.5, 0.9}, {1, 3, -1}};
    EXPECT_NEAR(sensitivity_at(isf, 0.3), 2, 1e-12);
    EXPECT_NEAR(sensitivity_at(isf, 0.7), 1, 1e-12);
    EXPECT_NEAR(sensitivity_at(isf, 0.0), 0, 1e-12);     // halfway from 0.9 to 1.1
    EXPECT_NEAR(sensitivity_at(isf, 1.3), 2, 1e-12);
    EXPECT_NEAR(sensitivity_at(isf, -0.7), 2, 1e-12);
    EXPECT_THROW(sensitivity_at({{0.5}, {1}}, 0.2), Failure);
}

// ----------------------------------------------------------------------------
// Phase noise
// ----------------------------------------------------------------------------

DeviceNoise constant_device(const std::string& group, double white, double flicker, int points, size_t frequencies) {
    DeviceNoise device;
    device.group = group;
    device.white.assign(points, std::vector<double>(frequencies, white));
    device.flicker.assign(points, std::vector<double>(frequencies, flicker));
    return device;
}

// A constant sensitivity h and a white current density S give
// S_phi = h^2 S / (2 pi f)^2, the 1/f^2 closed form.
TEST(PhaseNoise, WhiteCurrentClosedForm) {
    const double h = 2e12, current = 1e-22;
    const std::vector<double> frequency = {1e4, 1e6, 1e8};
    const RingPhaseNoise noise = phase_noise(frequency, {constant_device("loads", h * h * current, 0, 20, 3)});
    for (size_t k = 0; k < 3; ++k) {
        const double expected = h * h * current / std::pow(two_pi * frequency[k], 2);
        EXPECT_NEAR(noise.density[k] / expected, 1, 1e-12);
        EXPECT_NEAR(noise.groups.at("loads")[k] / expected, 1, 1e-12);
        EXPECT_EQ(noise.groups.at("tails")[k], 0);
    }
    const RingPhaseNoise doubled = phase_noise(frequency, {constant_device("loads", 2 * h * h * current, 0, 20, 3)});
    EXPECT_NEAR(doubled.density[1] / noise.density[1], 2, 1e-12);
}

// White noise enters by the mean of its square over the cycle, flicker by
// the square of its signed mean, so flicker of opposite signs cancels.
TEST(PhaseNoise, FlickerThroughTheSignedMean) {
    const std::vector<double> frequency = {1e4, 1e6};
    const double omega = two_pi * 1e4;
    DeviceNoise device = constant_device("tails", 0, 4, 4, 2);
    device.white[0] = {8, 8};
    device.sign = {1, 1, -1, -1};
    EXPECT_NEAR(phase_noise(frequency, {device}).density[0] * omega * omega, 2, 1e-12);

    device.sign = {1, 1, 1, -1};
    EXPECT_NEAR(phase_noise(frequency, {device}).density[0] * omega * omega, 2 + 1, 1e-12);

    // no sign: the bound, and stage 1 counted for five stages
    device.sign.clear();
    EXPECT_NEAR(phase_noise(frequency, {device}).density[0] * omega * omega, 2 + 4, 1e-12);
    device.weight = 5;
    EXPECT_NEAR(phase_noise(frequency, {device}).density[0] * omega * omega, 2 + 20, 1e-12);
    device.weight = 0;
    EXPECT_NEAR(phase_noise(frequency, {device}).density[0] * omega * omega, 2, 1e-12);
}

TEST(PhaseNoise, GroupsAddUp) {
    const std::vector<double> frequency = {1e4, 1e5, 1e6};
    const RingPhaseNoise noise = phase_noise(
        frequency, {constant_device("loads", 1, 0, 3, 3), constant_device("tails", 2, 1, 3, 3), constant_device("d2s", 3, 0, 3, 3)});
    for (size_t k = 0; k < frequency.size(); ++k) {
        double sum = 0;
        for (const std::string& group : ring_noise_groups) sum += noise.groups.at(group)[k];
        EXPECT_NEAR(sum, noise.density[k], 1e-12 * noise.density[k]);
    }
}

TEST(PhaseNoise, GarbledInputFails) {
    const std::vector<double> frequency = {1e4, 1e6};
    EXPECT_THROW(phase_noise(frequency, {}), Failure);
    EXPECT_THROW(phase_noise({1e6, 1e4}, {constant_device("loads", 1, 0, 2, 2)}), Failure);
    EXPECT_THROW(phase_noise(frequency, {constant_device("loads", -1, 0, 2, 2)}), Failure);
    EXPECT_THROW(phase_noise(frequency, {constant_device("loads", std::nan(""), 0, 2, 2)}), Failure);
    EXPECT_THROW(phase_noise(frequency, {constant_device("loads", 1, 0, 2, 3)}), Failure);
    EXPECT_THROW(phase_noise(frequency, {constant_device("mystery", 1, 0, 2, 2)}), Failure);
    DeviceNoise device = constant_device("loads", 1, 1, 2, 2);
    device.sign = {1};
    EXPECT_THROW(phase_noise(frequency, {device}), Failure);
}

TEST(PhaseNoise, DecibelsAndMerit) {
    EXPECT_NEAR(phase_noise_dbc(2e-10), -100, 1e-9);
    EXPECT_NEAR(figure_of_merit(-100, 4e9, 1e6, 1e-3), -100 - 20 * std::log10(4000.0), 1e-9);
    EXPECT_NEAR(figure_of_merit(-100, 4e9, 1e6, 2e-3) - figure_of_merit(-100, 4e9, 1e6, 1e-3), 3.0103, 1e-4);
    EXPECT_THROW(phase_noise_dbc(0), Failure);
    EXPECT_THROW(figure_of_merit(-100, 4e9, 1e6, 0), Failure);
}

// ----------------------------------------------------------------------------
// Noise runs
// ----------------------------------------------------------------------------

meas::Table case_table(const std::string& name) {
    return meas::read_wrdata(std::string(KITSPAN_CASES_DIR) + "/" + name);
}

TEST(ReadNoisePoint, DevicesFlickerAndTransfers) {
    const NoisePoint point = read_noise_point(case_table("ring_noise_point.txt"));
    ASSERT_EQ(point.frequency.size(), 3u);
    ASSERT_EQ(point.total.size(), 2u);
    EXPECT_NEAR(point.total.at("n.xring.ntail1")[0], 9, 1e-9);
    EXPECT_NEAR(point.flicker.at("n.xring.ntail1")[0], 4, 1e-9);
    EXPECT_NEAR(point.total.at("n.xring.ndiode1p")[1], 16, 1e-9);
    EXPECT_NEAR(point.flicker.at("n.xring.ndiode1p")[1], 0.25, 1e-9);
    ASSERT_EQ(point.transfer.size(), 6u);
    EXPECT_EQ(point.transfer.at("tail1"), -2.5e12);
    EXPECT_EQ(point.transfer.at("in1p"), 7.5e11);
    EXPECT_EQ(point.transfer.at("in1n"), -1e11);
    EXPECT_EQ(point.transfer.at("tail3"), -2.4e12);
    EXPECT_EQ(point.transfer.at("in3p"), 6e11);
    EXPECT_EQ(point.transfer.at("in3n"), 2e11);
}

TEST(ReadNoisePoint, GarbledRunsFail) {
    EXPECT_THROW(read_noise_point(case_table("ring_noise_unbalanced.txt")), Failure);
    EXPECT_THROW(read_noise_point(case_table("ring_noise_no_transfer.txt")), Failure);
    EXPECT_THROW(read_noise_point(case_table("ring_noise_transfer_moves.txt")), Failure);
    EXPECT_ANY_THROW(read_noise_point(case_table("ring_noise_not_a_number.txt")));
    EXPECT_ANY_THROW(read_noise_point(case_table("empty.txt")));
    EXPECT_THROW(read_noise_point(meas::Table{}), Failure);
}

TEST(DeviceKind, GroupsStagesAndTransfers) {
    EXPECT_EQ(device_kind("n.xring.ntail1").group, "tails");
    EXPECT_EQ(device_kind("n.xring.ntail1").transfer, "tail1");
    EXPECT_EQ(device_kind("n.xring.ntail3").stage, 3);
    EXPECT_EQ(device_kind("n.xring.ntail3").transfer, "tail3");
    EXPECT_EQ(device_kind("n.xring.ntail5").transfer, "");
    EXPECT_EQ(device_kind("n.xring.nin3p").transfer, "in3p");
    EXPECT_EQ(device_kind("n.xring.ndiode3p").transfer, "tapp");
    EXPECT_EQ(device_kind("n.xring.nbias3n").transfer, "tapn");
    EXPECT_EQ(device_kind("n.xring.nin2p").transfer, "");
    EXPECT_EQ(device_kind("n.xring.nin1p").transfer, "in1p");
    EXPECT_EQ(device_kind("n.xring.nin4n").group, "input_pairs");
    EXPECT_EQ(device_kind("n.xring.ndiode1n").transfer, "n1");
    EXPECT_EQ(device_kind("n.xring.nbias1p").transfer, "p1");
    EXPECT_EQ(device_kind("n.xring.nbias5n").group, "loads");
    EXPECT_EQ(device_kind("n.xring.ncapc_tapp").group, "band_segments");
    EXPECT_EQ(device_kind("n.xring.nswa_p1").group, "band_segments");
    EXPECT_EQ(device_kind("n.xout.nain").group, "d2s");
    EXPECT_EQ(device_kind("n.xtap.noutp").group, "d2s");
    EXPECT_EQ(device_kind("n.xring.ndummy_p1").group, "other");
    EXPECT_EQ(device_kind("n.xring.nscp4").group, "other");
    EXPECT_EQ(device_kind("n.xring.ntail1p").group, "other");
    EXPECT_EQ(device_kind("n.xring.ntail1p").stage, 0);
}

}  // namespace
}  // namespace kitspan::bench
