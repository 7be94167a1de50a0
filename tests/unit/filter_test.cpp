// ----------------------------------------------------------------------------
// filter_test.cpp    C1 deck's output and the vbp node's gain
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "filter.h"
#include "meas.h"

namespace kitspan::bench {
namespace {

// one row as bench/c1.sp writes it, C1 falling by 5 pF a band
meas::Table deck_row() {
    meas::Table table;
    auto add = [&table](const std::string& name, double value) {
        table.names.push_back(name);
        table.columns.push_back({value});
    };
    for (int band = 0; band < model::bands; ++band) add("c1_" + std::to_string(band), (50 - 5 * band) * 1e-12);
    for (int band = 0; band < model::bands; ++band) add("g" + std::to_string(band), 40e-9);
    for (int band = 0; band < model::bands; ++band) add("leak" + std::to_string(band), -4.9e-9 - 0.01e-9 * band);
    add("counted", -2.1e-9);
    return table;
}

void set(meas::Table& table, const std::string& name, double value) {
    for (size_t k = 0; k < table.names.size(); ++k)
        if (table.names[k] == name) table.columns[k].assign(1, value);
}

TEST(ReadC1, EveryBandAndLeakageLessCounted) {
    Filter filter = read_c1(deck_row());
    EXPECT_DOUBLE_EQ(filter.c1[0], 50e-12);
    EXPECT_DOUBLE_EQ(filter.c1[7], 15e-12);
    EXPECT_NEAR(filter.leak[0], -2.8e-9, 1e-18);
    EXPECT_NEAR(filter.leak[7], -2.87e-9, 1e-18);
    EXPECT_DOUBLE_EQ(filter.counted, -2.1e-9);
}

TEST(ReadC1, BandWithoutCapacitanceFails) {
    meas::Table table = deck_row();
    set(table, "c1_7", -1e-15);
    EXPECT_THROW(read_c1(table), Failure);
    set(table, "c1_7", 2e-9);
    EXPECT_THROW(read_c1(table), Failure);
}

TEST(ReadC1, MissingLeakageFails) {
    meas::Table table = deck_row();
    set(table, "counted", std::numeric_limits<double>::quiet_NaN());
    EXPECT_THROW(read_c1(table), Failure);
    table = deck_row();
    set(table, "leak3", std::numeric_limits<double>::quiet_NaN());
    EXPECT_THROW(read_c1(table), Failure);
}

TEST(ReadC1, OneRowOnly) {
    meas::Table table = deck_row();
    for (auto& column : table.columns) column.push_back(column.front());
    EXPECT_THROW(read_c1(table), Failure);
}

TEST(ReadC1, MissingColumnFails) {
    meas::Table table = deck_row();
    table.names.pop_back();
    table.columns.pop_back();
    EXPECT_ANY_THROW(read_c1(table));
}

// ----------------------------------------------------------------------------
// vbp node against a charge pulse
// ----------------------------------------------------------------------------

// A 4 GHz ring whose frequency rises by kvbp times vbp's dip, and vbp that
// dips after the pulse at 4 ns with a 5 ps rise and a 165 ps fall, the
// dip's area being charge R
RingTrace ring_trace(double charge, double resistance, double kvbp, double shift_before = 0) {
    const double f0 = 4e9, tau = 165e-12, rise = 5e-12, at = 4e-9, step = 1e-12;
    RingTrace trace;
    double phase = 0;
    for (int k = 0; k <= 7000; ++k) {
        const double t = k * step, after = t - at;
        const double dip = after < 0 ? 0 : charge * resistance / (tau - rise) * (std::exp(-after / tau) - std::exp(-after / rise));
        trace.time.push_back(t);
        trace.vbp.push_back(0.358 - dip);
        trace.ring.push_back(std::sin(2 * 3.141592653589793 * (phase + f0 * shift_before)));
        phase += (f0 + kvbp * dip) * step;
    }
    return trace;
}

TEST(PulseGain, KnownResistanceAndGain) {
    const RingTrace plain = ring_trace(0, 1000, 11e9), pulsed = ring_trace(1e-15, 1000, 11e9);
    const PulseGain gain = pulse_gain(plain, pulsed, 1e-15, 4e-9, 3e-9, 1.2e-9);
    EXPECT_NEAR(gain.resistance, 1000, 5);
    EXPECT_NEAR(gain.kvbp, 11e9, 0.03e9);
    EXPECT_NEAR(gain.advance, 11e9 * 1000 * 1e-15, 2e-4);
}

TEST(PulseGain, HalvedChargeAndGainShow) {
    const RingTrace plain = ring_trace(0, 1000, 11e9);
    const PulseGain full = pulse_gain(plain, ring_trace(1e-15, 1000, 11e9), 1e-15, 4e-9, 3e-9, 1.2e-9);
    const PulseGain half_r = pulse_gain(plain, ring_trace(1e-15, 500, 11e9), 1e-15, 4e-9, 3e-9, 1.2e-9);
    const PulseGain half_k = pulse_gain(plain, ring_trace(1e-15, 1000, 5.5e9), 1e-15, 4e-9, 3e-9, 1.2e-9);
    EXPECT_NEAR(half_r.resistance / full.resistance, 0.5, 0.01);
    EXPECT_NEAR(half_r.kvbp / full.kvbp, 1.0, 0.01);
    EXPECT_NEAR(half_k.kvbp / full.kvbp, 0.5, 0.01);
    EXPECT_NEAR(half_k.resistance / full.resistance, 1.0, 0.01);
}

TEST(PulseGain, SwappedRunsFail) {
    const RingTrace plain = ring_trace(0, 1000, 11e9), pulsed = ring_trace(1e-15, 1000, 11e9);
    EXPECT_THROW(pulse_gain(pulsed, plain, 1e-15, 4e-9, 3e-9, 1.2e-9), Failure);
}

TEST(PulseGain, RunsThatDifferBeforeThePulseFail) {
    const RingTrace plain = ring_trace(0, 1000, 11e9), pulsed = ring_trace(1e-15, 1000, 11e9, 1e-12);
    EXPECT_THROW(pulse_gain(plain, pulsed, 1e-15, 4e-9, 3e-9, 1.2e-9), Failure);
}

TEST(PulseGain, ShortOrGarbledRunsFail) {
    const RingTrace plain = ring_trace(0, 1000, 11e9);
    RingTrace pulsed = ring_trace(1e-15, 1000, 11e9);
    EXPECT_THROW(pulse_gain(plain, pulsed, 1e-15, 4e-9, 3e-9, 2.9e-9), Failure);
    EXPECT_THROW(pulse_gain(plain, pulsed, 0, 4e-9, 3e-9, 1.2e-9), Failure);
    pulsed.vbp.pop_back();
    EXPECT_THROW(pulse_gain(plain, pulsed, 1e-15, 4e-9, 3e-9, 1.2e-9), Failure);
    pulsed = ring_trace(1e-15, 1000, 11e9);
    pulsed.ring[5000] = std::numeric_limits<double>::quiet_NaN();
    EXPECT_THROW(pulse_gain(plain, pulsed, 1e-15, 4e-9, 3e-9, 1.2e-9), Failure);
}

TEST(CentralKvbp, KnownSlopeAndSign) {
    EXPECT_NEAR(central_kvbp(4.05738e9, 3.94731e9, 0.005), 11.007e9, 1e6);
    EXPECT_LT(central_kvbp(3.94731e9, 4.05738e9, 0.005), 0);
    EXPECT_THROW(central_kvbp(4.05e9, 3.95e9, 0), Failure);
    EXPECT_THROW(central_kvbp(0, 3.95e9, 0.005), Failure);
    EXPECT_THROW(central_kvbp(4.05e9, std::numeric_limits<double>::quiet_NaN(), 0.005), Failure);
}

}  // namespace
}  // namespace kitspan::bench
