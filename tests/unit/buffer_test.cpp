// ----------------------------------------------------------------------------
// buffer_test.cpp    duty, warm start and ratio pieces of the buffer bench
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <algorithm>
#include <atomic>
#include <chrono>
#include <cmath>
#include <functional>
#include <future>
#include <string>
#include <vector>

#include "buffer.h"
#include "lock_point.h"
#include "signals.h"
#include "failure.h"

namespace kitspan::bench {
namespace {

// Clock rising at a quarter period and every period after, high for
// first_duty of the first cycle and duty of every later one, with 20 ps
// linear edges
std::vector<double> settling_clock(const std::vector<double>& t, double period, double first_duty, double duty) {
    const double edge = 20e-12, high = 0.7;
    std::vector<double> v(t.size());
    for (size_t k = 0; k < t.size(); ++k) {
        const double shifted = t[k] - 0.25 * period;
        const double cycle = std::floor(shifted / period);
        const double phase = shifted - cycle * period;
        const double fall = (cycle <= 0 ? first_duty : duty) * period;
        double level;
        if (phase < edge / 2)
            level = 0.5 + phase / edge;
        else if (phase < fall - edge / 2)
            level = 1;
        else if (phase < fall + edge / 2)
            level = 0.5 - (phase - fall) / edge;
        else if (phase < period - edge / 2)
            level = 0;
        else
            level = 0.5 - (period - phase) / edge;
        v[k] = high * level;
    }
    return v;
}

// ----------------------------------------------------------------------------
// Ratio bits
// ----------------------------------------------------------------------------

TEST(BufferRatio, BitsOfTheRatio) {
    Params sixteen = ratio_params(16);
    EXPECT_EQ(sixteen.at("r4"), 1);
    for (const char* bit : {"r0", "r1", "r2", "r3"}) EXPECT_EQ(sixteen.at(bit), 0) << bit;
    Params ten = ratio_params(10);
    EXPECT_EQ(ten.at("r0"), 0);
    EXPECT_EQ(ten.at("r1"), 1);
    EXPECT_EQ(ten.at("r2"), 0);
    EXPECT_EQ(ten.at("r3"), 1);
    EXPECT_EQ(ten.at("r4"), 0);
    expect_failure([] { ratio_params(9); }, "out of range");
    expect_failure([] { ratio_params(17); }, "out of range");
}

// ----------------------------------------------------------------------------
// Warm start
// ----------------------------------------------------------------------------

TEST(BufferWarmStart, HeldNetsAreTheSourcesPositiveNodes) {
    const std::string deck =
        "* title\n.param vdd_set = 0.7\nvsup  vdd  0  {vdd}\nVctl  VCTRL 0  0.3\n"
        "xring vbn vbp outp outn vdd 0 kitspan_ring\ncout clk_out 0 20f\n";
    EXPECT_EQ(held_nets(deck), (std::vector<std::string>{"vdd", "vctrl"}));
    expect_failure([] { held_nets("* title\ncout clk_out 0 20f\n"); }, "no voltage sources");
}

TEST(BufferWarmStart, StateLinesSkipInternalAndHeldNodes) {
    meas::Table state;
    state.names = {"time", "clk_out", "xring.p1", "n.xring.nin1p#di", "vdd", "time", "i(vbuf)"};
    state.columns = {{0, 1e-12, 2e-12}, {0.1, 0.2, 0.3}, {0.4, 0.5, 0.6}, {1, 1, 1}, {0.7, 0.7, 0.7},
                     {0, 1e-12, 2e-12}, {1e-4, 1e-4, 1e-4}};
    EXPECT_EQ(state_lines(state, 1, {"vdd"}), ".ic v(clk_out)=0.2\n.ic v(xring.p1)=0.5\n");
    EXPECT_EQ(state_lines(state, 2, {"vdd"}), ".ic v(clk_out)=0.3\n.ic v(xring.p1)=0.6\n");
    expect_failure([&] { state_lines(state, 3, {"vdd"}); }, "no such row");
    expect_failure([&] { state_lines(state, 0, {"vdd", "clk_out", "xring.p1"}); }, "no nets");
    state.columns[2][0] = NAN;
    expect_failure([&] { state_lines(state, 0, {"vdd"}); }, "not a number");
}

TEST(BufferWarmStart, RowBefore) {
    meas::Table table;
    table.names = {"time", "v"};
    table.columns = {{0, 1, 2, 3}, {0, 0, 0, 0}};
    EXPECT_EQ(row_before(table, 2.5), 2u);
    EXPECT_EQ(row_before(table, 2.0), 2u);
    EXPECT_EQ(row_before(table, 9.0), 3u);
    expect_failure([&] { row_before(table, -1); }, "starts after");
}

TEST(BufferWarmStart, DeckTakesTheState) {
    const std::string deck =
        "* title\n.ic v(outp)={vdd} v(outn)={vctrl_set}\n.nodeset v(vbn)=0.4\n.tran 3p 1n\n"
        ".control\nrun\nwrdata out.txt v(clk_out)\nwrdata state.txt all\n.endc\n.end\n";
    EXPECT_EQ(warm_deck(deck, ".ic v(a)=0.1\n"),
              "* title\n.ic v(a)=0.1\n.tran 3p 1n\n.control\nrun\nwrdata out.txt v(clk_out)\n.endc\n.end\n");
    expect_failure([] { warm_deck("* title\n.nodeset v(vbn)=0.4\nwrdata state.txt all\n", ""); }, "one .ic");
    expect_failure([&] { warm_deck(deck + "wrdata state.txt all\n", ""); }, "one .ic");
}

TEST(BufferWarmStart, CommittedDeckTakesTheState) {
    std::string deck = read_text(fs::path(KITSPAN_CASES_DIR) / "../../bench/buffer.sp");
    std::string warm = warm_deck(deck, ".ic v(xring.p1)=0.5\n");
    EXPECT_NE(warm.find(".ic v(xring.p1)=0.5\n"), std::string::npos);
    EXPECT_EQ(warm.find(".nodeset"), std::string::npos);
    EXPECT_EQ(warm.find("state.txt"), std::string::npos);
    auto held = held_nets(deck);
    for (const char* net : {"vdd", "vddbuf", "vctrl", "band0", "ratio4"})
        EXPECT_NE(std::find(held.begin(), held.end(), net), held.end()) << net;
}

// ----------------------------------------------------------------------------
// Duty and swing
// ----------------------------------------------------------------------------

TEST(BufferDuty, KnownDutyAfterTheSettlingCycle) {
    const double period = 250e-12;
    auto t = test::uneven_grid(0, 5.2 * period, period / 60);
    EXPECT_NEAR(duty_after(t, settling_clock(t, period, 0.30, 0.47), 0.35, 1, 2), 47.0, 0.05);
    EXPECT_NEAR(duty_after(t, settling_clock(t, period, 0.30, 0.53), 0.35, 1, 2), 53.0, 0.05);
    // the settling cycle is left out, and with it counted the duty moves
    EXPECT_NEAR(duty_after(t, settling_clock(t, period, 0.30, 0.50), 0.35, 1, 3), 50.0, 0.05);
    EXPECT_LT(duty_after(t, settling_clock(t, period, 0.30, 0.50), 0.35, 0, 3), 49.0);
}

TEST(BufferDuty, InvertedClockGivesTheComplement) {
    const double period = 250e-12;
    auto t = test::uneven_grid(0, 5.2 * period, period / 60);
    auto clock = settling_clock(t, period, 0.47, 0.47);
    for (double& value : clock) value = 0.7 - value;
    EXPECT_NEAR(duty_after(t, clock, 0.35, 1, 2), 53.0, 0.05);
}

TEST(BufferDuty, TooFewEdgesFail) {
    const double period = 250e-12;
    auto t = test::uniform_grid(0, 2.5 * period, period / 60);
    auto clock = settling_clock(t, period, 0.5, 0.5);
    expect_failure([&] { duty_after(t, clock, 0.35, 1, 2); }, "rising edges");
    expect_failure([&] { duty_after(t, clock, 0.35, 0, 1); }, "two whole cycles");
    std::vector<double> flat(t.size(), 0.7);
    expect_failure([&] { duty_after(t, flat, 0.35, 0, 2); }, "0 rising edges");
}

TEST(BufferDuty, RailsChecked) {
    const double period = 250e-12;
    auto t = test::uniform_grid(0, 3 * period, period / 60);
    auto clock = settling_clock(t, period, 0.5, 0.5);
    EXPECT_NO_THROW(check_rails(t, clock, 0.7, 0, "clk_out"));
    std::vector<double> narrow(clock);
    for (double& value : narrow) value = 0.1 + value * 0.7;
    expect_failure([&] { check_rails(t, narrow, 0.7, 0, "clk_out"); }, "short of the rails");
    expect_failure([&] { check_rails(t, clock, 0.7, 1, "clk_out"); }, "short of the rails");
}

TEST(BufferDuty, WorstIsFarthestFromHalf) {
    EXPECT_EQ(worst_duty({49.0, 52.5, 48.0}), 52.5);
    EXPECT_EQ(worst_duty({52.5, 49.0, 48.0}), 52.5);
    EXPECT_EQ(worst_duty({48.0, 51.5}), 48.0);
    EXPECT_EQ(worst_duty({51.5, 48.0}), 48.0);
    EXPECT_EQ(worst_duty({47.0, 53.0}), 47.0);
    expect_failure([] { worst_duty({}); }, "no duty");
    expect_failure([] { worst_duty({50.0, NAN}); }, "not a number");
}

// ----------------------------------------------------------------------------
// Bands at vdd/2 shared by the lock points
// ----------------------------------------------------------------------------

TEST(BandMiddles, EachBandMeasuredOnce) {
    BandMiddles middles;
    int measured = 0;
    auto band4 = [&measured] {
        ++measured;
        return 3.5e9;
    };
    EXPECT_DOUBLE_EQ(middles.frequency(4, band4), 3.5e9);
    EXPECT_DOUBLE_EQ(middles.frequency(4, [] { return 9.9e9; }), 3.5e9);
    EXPECT_DOUBLE_EQ(middles.frequency(2, [] { return 2.5e9; }), 2.5e9);
    EXPECT_DOUBLE_EQ(middles.frequency(4, band4), 3.5e9);
    EXPECT_EQ(measured, 1);
}

// A caller that asks while the first still measures waits for its figure.
TEST(BandMiddles, SecondThreadWaitsForTheFirst) {
    BandMiddles middles;
    std::promise<void> started, release;
    std::atomic<int> measured{0};
    auto slow = [&] {
        ++measured;
        started.set_value();
        release.get_future().wait();
        return 4.0e9;
    };
    auto first = std::async(std::launch::async, [&] { return middles.frequency(6, slow); });
    started.get_future().wait();
    auto second = std::async(std::launch::async, [&] { return middles.frequency(6, [&] { ++measured; return 1.0; }); });
    EXPECT_EQ(second.wait_for(std::chrono::milliseconds(50)), std::future_status::timeout);
    release.set_value();
    EXPECT_DOUBLE_EQ(first.get(), 4.0e9);
    EXPECT_DOUBLE_EQ(second.get(), 4.0e9);
    EXPECT_EQ(measured.load(), 1);
}

// A failed run fails every caller of its band, and is not run again.
TEST(BandMiddles, FailureReachesEveryCaller) {
    BandMiddles middles;
    int measured = 0;
    auto failing = [&measured]() -> double {
        ++measured;
        throw Failure("band 7 at vctrl 0.350 V: the ring does not run with full swing");
    };
    expect_failure([&] { middles.frequency(7, failing); }, "full swing");
    expect_failure([&] { middles.frequency(7, [] { return 5e9; }); }, "full swing");
    EXPECT_EQ(measured, 1);
    EXPECT_DOUBLE_EQ(middles.frequency(0, [] { return 1.9e9; }), 1.9e9);
}

}  // namespace
}  // namespace kitspan::bench
