// ----------------------------------------------------------------------------
// blocks_test.cpp    model bench figures on known answers
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <vector>

#include "bench/blocks.h"

using namespace kitspan::bench::blocks;

namespace {

// single pole at pole_hz, 40 points a decade from 100 kHz
void single_pole(double pole_hz, double gain, std::vector<double>& frequency, std::vector<double>& magnitude) {
    frequency.clear();
    magnitude.clear();
    for (int k = 0; k <= 240; ++k) {
        double f = 1e5 * std::pow(10.0, k / 40.0);
        frequency.push_back(f);
        magnitude.push_back(gain / std::sqrt(1 + (f / pole_hz) * (f / pole_hz)));
    }
}

}  // namespace

// ----------------------------------------------------------------------------
// Corner frequency
// ----------------------------------------------------------------------------

TEST(CornerFrequency, SinglePole) {
    std::vector<double> frequency, magnitude;
    single_pole(300e6, 950, frequency, magnitude);
    EXPECT_NEAR(corner_frequency(frequency, magnitude), 300e6, 3e6);
}

TEST(CornerFrequency, HalvedPole) {
    std::vector<double> frequency, magnitude;
    single_pole(150e6, 1, frequency, magnitude);
    EXPECT_NEAR(corner_frequency(frequency, magnitude), 150e6, 1.5e6);
}

TEST(CornerFrequency, GarbledSweepFails) {
    std::vector<double> frequency, magnitude;
    EXPECT_THROW(corner_frequency(frequency, magnitude), Error);

    single_pole(1e12, 1, frequency, magnitude);
    EXPECT_THROW(corner_frequency(frequency, magnitude), Error);

    single_pole(300e6, 1, frequency, magnitude);
    std::swap(frequency[10], frequency[11]);
    EXPECT_THROW(corner_frequency(frequency, magnitude), Error);

    single_pole(300e6, 1, frequency, magnitude);
    magnitude[5] = std::nan("");
    EXPECT_THROW(corner_frequency(frequency, magnitude), Error);

    single_pole(300e6, 1, frequency, magnitude);
    magnitude.pop_back();
    EXPECT_THROW(corner_frequency(frequency, magnitude), Error);
}

// ----------------------------------------------------------------------------
// Worst cases
// ----------------------------------------------------------------------------

TEST(WindowSpread, NearerEdgeIsWorstInBothOrders) {
    std::vector<Case> cases = {{10, 0.8, 20}, {16, 1.2, 38}};
    for (int order = 0; order < 2; ++order) {
        Spread spread = window_spread(cases);
        EXPECT_EQ(spread.worst.ratio, 16);
        EXPECT_DOUBLE_EQ(spread.worst.value, 38);
        EXPECT_DOUBLE_EQ(spread.least.value, 20);
        EXPECT_DOUBLE_EQ(spread.greatest.value, 38);
        std::swap(cases[0], cases[1]);
    }
}

TEST(WindowSpread, OutsideIsWorstInBothOrders) {
    std::vector<Case> cases = {{10, 0.8, 14}, {16, 1.2, 39.5}};
    for (int order = 0; order < 2; ++order) {
        Spread spread = window_spread(cases);
        EXPECT_EQ(spread.worst.ratio, 10);
        EXPECT_DOUBLE_EQ(spread.worst.cap_scale, 0.8);
        std::swap(cases[0], cases[1]);
    }
    cases = {{10, 0.8, 16}, {13, 1.2, 45}};
    for (int order = 0; order < 2; ++order) {
        EXPECT_DOUBLE_EQ(window_spread(cases).worst.value, 45);
        std::swap(cases[0], cases[1]);
    }
}

TEST(WindowSpread, MissingOrGarbledFails) {
    EXPECT_THROW(window_spread({}), Error);
    EXPECT_THROW(window_spread({{10, 0.8, 20}, {11, 0.8, std::nan("")}}), Error);
    EXPECT_LT(window_margin(0), -1e200);
}

TEST(Greatest, InBothOrders) {
    std::vector<Case> cases = {{10, 0.8, 0.4}, {16, 1.2, 1.1}};
    for (int order = 0; order < 2; ++order) {
        EXPECT_EQ(greatest(cases).ratio, 16);
        std::swap(cases[0], cases[1]);
    }
    EXPECT_THROW(greatest({}), Error);
    EXPECT_THROW(greatest({{10, 0.8, std::nan("")}}), Error);
}

// ----------------------------------------------------------------------------
// Tuning at the other extreme
// ----------------------------------------------------------------------------

TEST(MiddleRatio, BothOrders) {
    EXPECT_NEAR(middle_ratio(6.07e9, 5.716e9), 0.94168, 1e-5);
    EXPECT_NEAR(middle_ratio(5.716e9, 6.07e9), 1.06193, 1e-5);
}

TEST(MiddleRatio, GarbledOrFarApartFails) {
    EXPECT_THROW(middle_ratio(0, 5e9), Error);
    EXPECT_THROW(middle_ratio(5e9, -1), Error);
    EXPECT_THROW(middle_ratio(std::nan(""), 5e9), Error);
    EXPECT_THROW(middle_ratio(5e9, 2.5e9), Error);
    EXPECT_THROW(middle_ratio(2.5e9, 5e9), Error);
}

TEST(Scaled, EveryPoint) {
    std::vector<double> curve = scaled({2.6e9, 1.9e9, 1.2e9}, 0.9);
    ASSERT_EQ(curve.size(), 3u);
    EXPECT_DOUBLE_EQ(curve[0], 2.34e9);
    EXPECT_DOUBLE_EQ(curve[1], 1.71e9);
    EXPECT_DOUBLE_EQ(curve[2], 1.08e9);
    EXPECT_THROW(scaled({}, 0.9), Error);
    EXPECT_THROW(scaled({1e9, std::nan("")}, 0.9), Error);
}

// period change 1 ps + 1.2 ps a band + 0.01 ps a band squared
TEST(OtherMiddles, QuadraticChangeOfPeriod) {
    std::vector<double> measured, other;
    for (int band = 0; band < 8; ++band) {
        measured.push_back(1.86e9 * std::pow(1.18, band));
        other.push_back(1 / (1 / measured.back() + (1.0 + 1.2 * band + 0.01 * band * band) * 1e-12));
    }
    std::vector<double> result = other_middles(measured, {{0, other[0]}, {4, other[4]}, {7, other[7]}});
    ASSERT_EQ(result.size(), 8u);
    for (int band = 0; band < 8; ++band) EXPECT_NEAR(result[band] / other[band], 1, 1e-12) << "band " << band;
    EXPECT_DOUBLE_EQ(result[4], other[4]);
}

TEST(OtherMiddles, WrongCountOrGarbledFails) {
    std::vector<double> measured = {2e9, 2.4e9, 2.8e9, 3.3e9, 3.9e9, 4.6e9, 5.4e9, 6.4e9};
    EXPECT_THROW(other_middles(measured, {{0, 2e9}, {7, 6e9}}), Error);
    EXPECT_THROW(other_middles(measured, {{0, 2e9}, {4, 3.8e9}, {9, 6e9}}), Error);
    EXPECT_THROW(other_middles(measured, {{0, 2e9}, {4, 3.8e9}, {7, std::nan("")}}), Error);
    EXPECT_THROW(other_middles(measured, {{0, 2e9}, {4, 3.8e9}, {7, 3e9}}), Error);
    measured[2] = 0;
    EXPECT_THROW(other_middles(measured, {{0, 2e9}, {4, 3.8e9}, {7, 6e9}}), Error);
}

// ----------------------------------------------------------------------------
// Charge per cycle at the other extreme
// ----------------------------------------------------------------------------

TEST(SplicedCharge, OwnPointsInsideShiftedCurveOutside) {
    std::vector<double> whole_x, whole_y, own_x, own_y;
    for (int k = -13; k <= 14; ++k) {
        whole_x.push_back(4e-12 * k);
        whole_y.push_back(-3.8e-18 * 4 * k);
    }
    for (int k = -3; k <= 3; ++k) {
        own_x.push_back(4e-12 * k + 1e-16);
        own_y.push_back(-3.7e-18 * 4 * k - 0.1e-18);
    }
    Spliced curve = spliced_charge(whole_x, whole_y, own_x, own_y);
    ASSERT_EQ(curve.x.size(), whole_x.size());
    for (size_t k = 1; k < curve.x.size(); ++k) EXPECT_GT(curve.x[k], curve.x[k - 1]);
    EXPECT_NEAR(curve.shift_low, own_y.front() - (-3.8e-18 * -12), 1e-21);
    EXPECT_NEAR(curve.shift_high, own_y.back() - (-3.8e-18 * 12), 1e-21);
    EXPECT_DOUBLE_EQ(curve.x[10], own_x[0]);
    EXPECT_DOUBLE_EQ(curve.y[13], own_y[3]);
    EXPECT_DOUBLE_EQ(curve.y[0], whole_y[0] + curve.shift_low);
    EXPECT_DOUBLE_EQ(curve.y.back(), whole_y.back() + curve.shift_high);
}

TEST(SplicedCharge, GarbledOrOffsideFails) {
    std::vector<double> whole_x = {-8e-12, -4e-12, 0, 4e-12, 8e-12}, whole_y = {3, 1.5, 0, -1.5, -3};
    EXPECT_THROW(spliced_charge(whole_x, whole_y, {-4e-12, 0}, {1.5, 0}), Error);
    EXPECT_THROW(spliced_charge(whole_x, whole_y, {0, 2e-12, 4e-12}, {0, -1, -1.5}), Error);
    EXPECT_THROW(spliced_charge(whole_x, whole_y, {-12e-12, 0, 4e-12}, {4, 0, -1.5}), Error);
    EXPECT_THROW(spliced_charge(whole_x, whole_y, {-4e-12, 4e-12, 0}, {1.5, -1.5, 0}), Error);
    EXPECT_THROW(spliced_charge(whole_x, whole_y, {-4e-12, 0, 4e-12}, {1.5, std::nan(""), -1.5}), Error);
    whole_y.pop_back();
    EXPECT_THROW(spliced_charge(whole_x, whole_y, {-4e-12, 0, 4e-12}, {1.5, 0, -1.5}), Error);
}

// ----------------------------------------------------------------------------
// Area estimate
// ----------------------------------------------------------------------------

TEST(SpiceNumber, Suffixes) {
    EXPECT_DOUBLE_EQ(spice_number("9.000p"), 9e-12);
    EXPECT_DOUBLE_EQ(spice_number("2e-08"), 2e-8);
    EXPECT_DOUBLE_EQ(spice_number("40n"), 40e-9);
    EXPECT_DOUBLE_EQ(spice_number("1meg"), 1e6);
    EXPECT_DOUBLE_EQ(spice_number("2m"), 2e-3);
    EXPECT_DOUBLE_EQ(spice_number("500fF"), 500e-15);
    EXPECT_THROW(spice_number("abc"), Error);
    EXPECT_THROW(spice_number("5x"), Error);
    EXPECT_THROW(spice_number(""), Error);
}

TEST(Area, FinsAndCapacitors) {
    const std::string netlist =
        ".subckt leaf a b vdd vss\n"
        "Nn1 a b vss vss nmos_rvt l=20n nfin=3 $ comment nfin=99\n"
        "Nn2 a b vss vss nmos_rvt l=40n\n+ nfin=2\n"
        "Cdrawn a vdd {2.5p*cap_scale}\n"
        "Cwire a vss {0.15f*wire_scale*cap_scale}\n"
        ".ends leaf\n"
        ".subckt kitcell A Y\n"
        "NM0 Y A 0 0 nmos_rvt l=2e-08 nfin=3\n"
        "c1 Y 0 0.01f\n"
        ".ends\n"
        ".subckt top a b\n"
        "x1 a b vdd vss leaf\n"
        "x2 a b vdd vss leaf\n"
        "x3 a b kitcell\n"
        ".ends top\n";
    Area area = estimate_area(read_cells(netlist), "top", 0.5, 1e-15);
    EXPECT_DOUBLE_EQ(area.fin_pitches, 2 * (3 + 2 * 2) + 3);
    EXPECT_NEAR(area.capacitance, 5e-12, 1e-18);
    EXPECT_DOUBLE_EQ(area.devices_um2, 0.5 * 17);
    EXPECT_NEAR(area.capacitors_um2, 5000, 1e-6);
    EXPECT_NEAR(area.total_um2(), 5008.5, 1e-6);
}

TEST(Area, GarbledNetlistFails) {
    EXPECT_THROW(estimate_area(read_cells(".subckt top a\nNn1 a a 0 0 nmos_rvt l=20n\n.ends\n"), "top", 1, 1), Error);
    EXPECT_THROW(estimate_area(read_cells(".subckt top a\nC1 a 0 {2p}\n.ends\n"), "top", 1, 1), Error);
    EXPECT_THROW(estimate_area(read_cells(".subckt top a\nx1 a missing\n.ends\n"), "top", 1, 1), Error);
    EXPECT_THROW(estimate_area(read_cells(".subckt top a\nx1 a top\n.ends\n"), "top", 1, 1), Error);
    EXPECT_THROW(estimate_area(read_cells(""), "top", 1, 1), Error);
}
