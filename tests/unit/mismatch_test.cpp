// ----------------------------------------------------------------------------
// mismatch_test.cpp    normal draws and netlists with threshold offsets
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <string>
#include <vector>

#include "mismatch.h"
#include "failure.h"

namespace kitspan::bench {
namespace {

constexpr double sigma = 0.020;

std::string cells_text() {
    return read_text(fs::path(KITSPAN_CASES_DIR) / "mismatch_cells.spice");
}

std::map<std::string, DeviceOffset> by_device(const MismatchNetlist& netlist) {
    std::map<std::string, DeviceOffset> devices;
    for (const auto& device : netlist.offsets) devices[device.cell + "." + device.device] = device;
    return devices;
}

// the lines of one subcircuit as written, .subckt to .ends
std::vector<std::string> block_lines(const std::string& text, const std::string& name) {
    std::istringstream in(text);
    std::vector<std::string> lines;
    std::string line;
    bool inside = false;
    while (std::getline(in, line)) {
        if (line.rfind(".subckt " + name + " ", 0) == 0) inside = true;
        if (inside) lines.push_back(line);
        if (inside && line.rfind(".ends", 0) == 0) break;
    }
    return lines;
}

// ----------------------------------------------------------------------------
// Normal draws
// ----------------------------------------------------------------------------

// Pinned values guard the draws against a change of engine, seeding or
// transform, which would move every recorded seed.
TEST(NormalDraws, FirstDrawsArePinned) {
    NormalDraws draws(1);
    EXPECT_NEAR(draws.next(), -0.49569840328911519, 1e-12);
    EXPECT_NEAR(draws.next(), 0.91495436306899458, 1e-12);
    EXPECT_NEAR(draws.next(), 0.31366190818203882, 1e-12);
    NormalDraws stream(1, "kitspan_d2s_out");
    EXPECT_NEAR(stream.next(), -0.3352425964617145, 1e-12);
    NormalDraws other(2);
    EXPECT_GT(std::fabs(other.next() + 0.49569840328911519), 1e-6);
}

TEST(NormalDraws, StandardNormal) {
    NormalDraws draws(7);
    const int count = 200000;
    double sum = 0, squares = 0;
    int beyond_two = 0;
    for (int index = 0; index < count; ++index) {
        double value = draws.next();
        sum += value;
        squares += value * value;
        if (std::fabs(value) > 2) ++beyond_two;
    }
    double mean = sum / count;
    double deviation = std::sqrt(squares / count - mean * mean);
    EXPECT_NEAR(mean, 0.0, 0.01);
    EXPECT_NEAR(deviation, 1.0, 0.01);
    // 4.55% of a normal lies beyond two sigma, 0% of a uniform of unit sigma
    EXPECT_NEAR(double(beyond_two) / count, 0.0455, 0.003);
}

TEST(NormalDraws, StreamNameIgnoresCase) {
    NormalDraws upper(3, "KITSPAN_D2S_OUT");
    NormalDraws lower(3, "kitspan_d2s_out");
    EXPECT_EQ(upper.next(), lower.next());
}

// ----------------------------------------------------------------------------
// Offsets on named cells
// ----------------------------------------------------------------------------

TEST(MismatchNetlist, EveryDeviceOfTheCellCarriesItsDraw) {
    MismatchNetlist netlist = mismatch_netlist(cells_text(), {{"kitspan_pair", {}}}, sigma, 5);
    ASSERT_EQ(netlist.offsets.size(), 3u);
    auto devices = by_device(netlist);

    // sigma over the root of the fins, times multiplier, in the order of the file
    NormalDraws draws(5, "kitspan_pair");
    double left = draws.next(), right = draws.next(), load = draws.next();
    EXPECT_DOUBLE_EQ(devices.at("kitspan_pair.Nleft").nfin, 16);
    EXPECT_DOUBLE_EQ(devices.at("kitspan_pair.Nright").nfin, 4);
    EXPECT_DOUBLE_EQ(devices.at("kitspan_pair.Nloadp").nfin, 16);
    EXPECT_NEAR(devices.at("kitspan_pair.Nleft").offset, sigma / 4 * left, 1e-8);
    EXPECT_NEAR(devices.at("kitspan_pair.Nright").offset, sigma / 2 * right, 1e-8);
    EXPECT_NEAR(devices.at("kitspan_pair.Nloadp").offset, sigma / 4 * load, 1e-8);

    // the offset follows the device's last continuation line
    auto lines = block_lines(netlist.text, "kitspan_pair");
    std::vector<std::string> expected = {
        ".subckt kitspan_pair inp inn outp outn tail vdd vss",
        "Nleft    outp     inp      tail     vss  nmos_rvt l=20n nfin=16   $ input device",
        "+ delvtrand=",
        "Nright   outn     inn      tail     vss  nmos_rvt l=20n",
        "* fins on a continuation line",
        "+ nfin=4",
        "+ delvtrand=",
        "Nloadp   outp     outp     vdd      vdd  pmos_rvt l=20n nfin=4 m=4",
        "+ delvtrand=",
        "Cwire    outp     vss  {0.15f*wire_scale*cap_scale}",
        ".ends kitspan_pair"};
    ASSERT_EQ(lines.size(), expected.size());
    for (size_t index = 0; index < lines.size(); ++index)
        EXPECT_EQ(lines[index].substr(0, expected[index].size()), expected[index]) << "line " << index;
    EXPECT_DOUBLE_EQ(std::stod(lines[2].substr(12)), devices.at("kitspan_pair.Nleft").offset);
}

TEST(MismatchNetlist, FingersCountInTheSigma) {
    MismatchNetlist netlist = mismatch_netlist(cells_text(), {{"kitspan_fingers", {}}}, sigma, 5);
    ASSERT_EQ(netlist.offsets.size(), 1u);
    auto devices = by_device(netlist);
    NormalDraws draws(5, "kitspan_fingers");
    EXPECT_DOUBLE_EQ(devices.at("kitspan_fingers.Nfolded").nfin, 16);
    EXPECT_NEAR(devices.at("kitspan_fingers.Nfolded").offset, sigma / 4 * draws.next(), 1e-8);
}

TEST(MismatchNetlist, OtherCellsAreLeftAlone) {
    std::string text = cells_text();
    MismatchNetlist netlist = mismatch_netlist(text, {{"kitspan_pair", {}}}, sigma, 5);
    auto before = block_lines(text, "kitspan_buffer");
    auto after = block_lines(netlist.text, "kitspan_buffer");
    EXPECT_EQ(before, after);
    EXPECT_EQ(block_lines(text, "kitspan_untouched"), block_lines(netlist.text, "kitspan_untouched"));
}

TEST(MismatchNetlist, CopiesDrawApartAndKeepTheOriginal) {
    std::string text = cells_text();
    MismatchNetlist netlist = mismatch_netlist(text, {{"kitspan_buffer", {"out", "tap"}}}, sigma, 9);
    ASSERT_EQ(netlist.offsets.size(), 4u);
    EXPECT_EQ(block_lines(text, "kitspan_buffer"), block_lines(netlist.text, "kitspan_buffer"));

    auto out = block_lines(netlist.text, "kitspan_buffer_out");
    auto tap = block_lines(netlist.text, "kitspan_buffer_tap");
    ASSERT_EQ(out.size(), 7u);
    ASSERT_EQ(tap.size(), 7u);
    EXPECT_EQ(out[0], ".subckt kitspan_buffer_out in out vdd vss");
    EXPECT_EQ(out[1], "+ extra");
    EXPECT_EQ(out.back(), ".ends kitspan_buffer_out");
    EXPECT_EQ(tap.back(), ".ends kitspan_buffer_tap");

    auto devices = by_device(netlist);
    double out_n = devices.at("kitspan_buffer_out.Nbn").offset;
    double tap_n = devices.at("kitspan_buffer_tap.Nbn").offset;
    EXPECT_NE(out_n, tap_n);
    NormalDraws draws(9, "kitspan_buffer_tap");
    EXPECT_NEAR(tap_n, sigma / std::sqrt(2.0) * draws.next(), 1e-8);
}

TEST(MismatchNetlist, DrawsDoNotDependOnTheOtherCells) {
    std::string text = cells_text();
    auto alone = by_device(mismatch_netlist(text, {{"kitspan_pair", {}}}, sigma, 11));
    auto both = by_device(mismatch_netlist(text, {{"kitspan_buffer", {"out"}}, {"kitspan_pair", {}}}, sigma, 11));
    EXPECT_EQ(alone.at("kitspan_pair.Nleft").offset, both.at("kitspan_pair.Nleft").offset);
    EXPECT_EQ(alone.at("kitspan_pair.Nloadp").offset, both.at("kitspan_pair.Nloadp").offset);
}

TEST(MismatchNetlist, SeedsDifferAndRepeat) {
    std::string text = cells_text();
    auto first = by_device(mismatch_netlist(text, {{"kitspan_pair", {}}}, sigma, 1));
    auto again = by_device(mismatch_netlist(text, {{"kitspan_pair", {}}}, sigma, 1));
    auto second = by_device(mismatch_netlist(text, {{"kitspan_pair", {}}}, sigma, 2));
    EXPECT_EQ(first.at("kitspan_pair.Nleft").offset, again.at("kitspan_pair.Nleft").offset);
    EXPECT_NE(first.at("kitspan_pair.Nleft").offset, second.at("kitspan_pair.Nleft").offset);
}

TEST(MismatchNetlist, NominalKeepsTheCopiesWithZeroOffsets) {
    MismatchNetlist netlist = mismatch_netlist(cells_text(), {{"kitspan_buffer", {"out", "tap"}}}, 0, 3);
    ASSERT_EQ(netlist.offsets.size(), 4u);
    for (const auto& device : netlist.offsets) EXPECT_EQ(device.offset, 0.0) << device.device;
    auto tap = block_lines(netlist.text, "kitspan_buffer_tap");
    ASSERT_EQ(tap.size(), 7u);
    EXPECT_EQ(tap[3], "+ delvtrand=0.000000e+00");
}

TEST(MismatchNetlist, BadInputsFail) {
    std::string text = cells_text();
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_no_fins", {}}}, sigma, 1); }, "has no nfin");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_garbled_fins", {}}}, sigma, 1); }, "nfin of device Ngarbled");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_already", {}}}, sigma, 1); }, "already carries delvtrand");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_empty", {}}}, sigma, 1); }, "no device lines");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_missing", {}}}, sigma, 1); }, "no subcircuit kitspan_missing");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_pair", {}}, {"kitspan_pair", {}}}, sigma, 1); }, "named twice");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_pair", {"a", "a"}}}, sigma, 1); }, "clashes");
    expect_failure([&] { mismatch_netlist(text + ".subckt kitspan_pair_out a\n.ends\n", {{"kitspan_pair", {"out"}}}, sigma, 1); },
                   "clashes");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_pair", {}}}, -sigma, 1); }, "vt_sigma");
    expect_failure([&] { mismatch_netlist(text, {{"kitspan_pair", {}}}, NAN, 1); }, "vt_sigma");
    expect_failure([&] { mismatch_netlist(text, {}, sigma, 1); }, "no cells");
    expect_failure([&] { mismatch_netlist(".subckt kitspan_pair a\nNx a a a a nmos_rvt nfin=1\n", {{"kitspan_pair", {}}}, sigma, 1); },
                   "no .ends");
    expect_failure([&] { mismatch_netlist(text + "\n.subckt kitspan_pair a\n.ends\n", {{"kitspan_pair", {}}}, sigma, 1); },
                   "defined twice");
}

// ----------------------------------------------------------------------------
// Corner and run folders
// ----------------------------------------------------------------------------

class MismatchEnvironment : public ::testing::Test {
protected:
    void SetUp() override {
        scratch = fs::path(KITSPAN_SCRATCH_DIR) / "mismatch";
        fs::create_directories(scratch);
        std::ofstream(scratch / "header.spice") << "* header\n";
        std::ofstream(scratch / "cells.spice") << cells_text();
        setenv("SIGNOFF_DIR", scratch.c_str(), 1);
        setenv("SIGNOFF_HEADER", (scratch / "header.spice").c_str(), 1);
        setenv("SIGNOFF_NETLIST", (scratch / "cells.spice").c_str(), 1);
        setenv("SIGNOFF_CORNER", "tt", 1);
        setenv("SIGNOFF_VDD", "0.7", 1);
        setenv("SIGNOFF_TEMP", "25", 1);
        setenv("SIGNOFF_CAP_SCALE", "1.0", 1);
        setenv("SIGNOFF_WIRE_SCALE", "1.0", 1);
    }
    fs::path scratch;
};

TEST_F(MismatchEnvironment, SessionRunsOnTheWrittenNetlist) {
    Session session;
    Session seeded = mismatch_session(session, "seed_4", {{"kitspan_pair", {}}}, sigma, 4);
    fs::path folder = scratch / "seed_4";
    EXPECT_EQ(run_folder("seed_4"), folder);
    EXPECT_EQ(seeded.netlist(), folder / "cells.spice");
    EXPECT_EQ(read_text(folder / "cells.spice"), mismatch_netlist(cells_text(), {{"kitspan_pair", {}}}, sigma, 4).text);

    std::istringstream table(read_text(folder / "offsets.csv"));
    std::string line;
    std::getline(table, line);
    EXPECT_EQ(line, "cell,device,nfin,offset_v");
    std::getline(table, line);
    EXPECT_EQ(line.rfind("kitspan_pair,Nleft,16,", 0), 0u) << line;
    auto devices = by_device(mismatch_netlist(cells_text(), {{"kitspan_pair", {}}}, sigma, 4));
    EXPECT_EQ(std::stod(line.substr(22)), devices.at("kitspan_pair.Nleft").offset);
    int rows = 1;
    while (std::getline(table, line)) ++rows;
    EXPECT_EQ(rows, 3);
}

TEST_F(MismatchEnvironment, CornerParameters) {
    setenv("SIGNOFF_VT_SIGMA", "0.020", 1);
    setenv("SIGNOFF_MISMATCH_SAMPLES", "20", 1);
    EXPECT_DOUBLE_EQ(corner_vt_sigma(), 0.020);
    EXPECT_EQ(corner_mismatch_samples(), 20);

    for (const char* bad : {"", "x", "-0.02", "0", "20"}) {
        setenv("SIGNOFF_VT_SIGMA", bad, 1);
        expect_failure([] { corner_vt_sigma(); }, "SIGNOFF_VT_SIGMA");
    }
    for (const char* bad : {"", "twenty", "2.5", "-3", "0"}) {
        setenv("SIGNOFF_MISMATCH_SAMPLES", bad, 1);
        expect_failure([] { corner_mismatch_samples(); }, "SIGNOFF_MISMATCH_SAMPLES");
    }
    unsetenv("SIGNOFF_VT_SIGMA");
    expect_failure([] { corner_vt_sigma(); }, "SIGNOFF_VT_SIGMA");
}

TEST_F(MismatchEnvironment, BadRunNamesFail) {
    expect_failure([] { run_folder(""); }, "bad run name");
    expect_failure([] { run_folder("a/b"); }, "bad run name");
}

}  // namespace
}  // namespace kitspan::bench
