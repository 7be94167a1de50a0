// ----------------------------------------------------------------------------
// pumps_test.cpp    pump mismatch equations and the pumps bench's reading
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>
#include <stdexcept>
#include <vector>

#include "bench/pumps.h"
#include "meas.h"
#include "model/pump_match.h"
#include "signals.h"

using namespace kitspan;
using model::ChargeLine;
using model::SeedFigures;

namespace {

constexpr double period = 4e-9;
constexpr double not_a_number = std::numeric_limits<double>::quiet_NaN();

}  // namespace

// ----------------------------------------------------------------------------
// Static phase error
// ----------------------------------------------------------------------------

// -0.05 fC of pulses and -2.5 nA over 4 ns (-0.01 fC) against -5 fC/ns
TEST(StaticPhaseError, PulsesAndLeakageCancelAtTheError) {
    const ChargeLine pump1 = {-0.05e-15, -5e-6};
    EXPECT_NEAR(model::static_phase_error(pump1, -2.5e-9, period), -12e-12, 1e-15);
    EXPECT_NEAR(model::static_phase_error(pump1, -5e-9, period), -14e-12, 1e-15);
    EXPECT_NEAR(model::static_phase_error(pump1, 0, period), -10e-12, 1e-15);
}

// Net charge up at zero error pushes the loop to fb late
TEST(StaticPhaseError, SignFollowsTheCharge) {
    EXPECT_NEAR(model::static_phase_error({0.05e-15, -5e-6}, 0, period), 10e-12, 1e-15);
    EXPECT_NEAR(model::static_phase_error({0, -5e-6}, 2.5e-9, period), 2e-12, 1e-15);
    EXPECT_NEAR(model::static_phase_error({0.05e-15, -10e-6}, 0, period), 5e-12, 1e-15);
}

TEST(StaticPhaseError, GarbledInputsFail) {
    EXPECT_THROW(model::static_phase_error({0.05e-15, 5e-6}, 0, period), std::runtime_error);
    EXPECT_THROW(model::static_phase_error({0.05e-15, 0}, 0, period), std::runtime_error);
    EXPECT_THROW(model::static_phase_error({not_a_number, -5e-6}, 0, period), std::runtime_error);
    EXPECT_THROW(model::static_phase_error({0.05e-15, -5e-6}, not_a_number, period), std::runtime_error);
    EXPECT_THROW(model::static_phase_error({0.05e-15, -5e-6}, 0, 0), std::runtime_error);
}

TEST(ChargeLine, ThroughTwoPointsInEitherOrder) {
    const ChargeLine line = model::charge_line(-10e-12, -0.01e-15, 0, -0.06e-15);
    EXPECT_NEAR(line.slope, -5e-6, 1e-12);
    EXPECT_NEAR(line.at_zero, -0.06e-15, 1e-21);
    const ChargeLine swapped = model::charge_line(0, -0.06e-15, -10e-12, -0.01e-15);
    EXPECT_NEAR(swapped.slope, -5e-6, 1e-12);
    EXPECT_NEAR(swapped.at_zero, -0.06e-15, 1e-21);
}

TEST(ChargeLine, OnePointOrGarbledFails) {
    EXPECT_THROW(model::charge_line(0, 1e-15, 0.5e-12, 2e-15), std::runtime_error);
    EXPECT_THROW(model::charge_line(0, not_a_number, 10e-12, 2e-15), std::runtime_error);
}

TEST(ChargeAt, MovesAlongTheGain) {
    EXPECT_NEAR(model::charge_at({-1e-15, -0.1e-3}, -12e-12), 0.2e-15, 1e-21);
    EXPECT_NEAR(model::charge_at({-1e-15, -0.1e-3}, 12e-12), -2.2e-15, 1e-21);
}

// ----------------------------------------------------------------------------
// Reference spur
// ----------------------------------------------------------------------------

// 1 fC a cycle, 900 Ohm, 10 GHz/V: sidebands at kvbp |Z| Q = 9e-3
TEST(ReferenceSpur, KnownAnswer) {
    EXPECT_NEAR(model::reference_spur_dbc(1e-15, 900, 10e9), 20 * std::log10(9e-3), 1e-9);
    EXPECT_NEAR(model::reference_spur_dbc(1e-15, 900, 10e9), -40.92, 0.01);
    EXPECT_NEAR(model::reference_spur_dbc(-1e-15, 900, 10e9), -40.92, 0.01);
    EXPECT_NEAR(model::reference_spur_dbc(2e-15, 900, 10e9) - model::reference_spur_dbc(1e-15, 900, 10e9),
                20 * std::log10(2.0), 1e-9);
    EXPECT_NEAR(model::reference_spur_dbc(1e-15, 450, 10e9), -46.94, 0.01);
}

// The charge train's fundamental, 2 Q / T, through |Z| and kvbp gives a
// frequency deviation whose FM index over fref is 2 kvbp |Z| Q. A clock
// phase-modulated by that index must show the same sideband.
TEST(ReferenceSpur, AgreesWithTheSidebandOfAModulatedClock) {
    const double carrier = 4e9, offset = 250e6;
    const double charge = 1.5e-15, impedance = 900, kvbp = 10e9;
    const double beta = 2 * kvbp * impedance * charge;
    const auto t = test::uniform_grid(0, 40e-9, 1e-12);
    const auto v = test::phase_modulated(t, carrier, offset, beta, test::Shape::sine);
    EXPECT_NEAR(meas::spur_dbc(t, v, 4e-9, 36e-9, carrier, offset),
                model::reference_spur_dbc(charge, impedance, kvbp), 0.2);
}

TEST(ReferenceSpur, GarbledInputsFail) {
    EXPECT_THROW(model::reference_spur_dbc(not_a_number, 900, 10e9), std::runtime_error);
    EXPECT_THROW(model::reference_spur_dbc(1e-15, 0, 10e9), std::runtime_error);
    EXPECT_THROW(model::reference_spur_dbc(1e-15, 900, -10e9), std::runtime_error);
    EXPECT_THROW(model::reference_spur_dbc(1e-15, not_a_number, 10e9), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Gain from vbp at the carrier
// ----------------------------------------------------------------------------

// 3.8 GHz and 3.6 GHz 10 mV either side: 10 GHz/V at 3.7 GHz
TEST(KvbpAt, ScaledToTheCarrier) {
    EXPECT_NEAR(model::kvbp_at(3.8e9, 3.6e9, 0.01, 3.7e9), 10e9, 1e3);
    EXPECT_NEAR(model::kvbp_at(3.8e9, 3.6e9, 0.01, 7.4e9), 20e9, 1e3);
    EXPECT_NEAR(model::kvbp_at(3.8e9, 3.6e9, 0.02, 3.7e9), 5e9, 1e3);
}

TEST(KvbpAt, SwappedOrGarbledFails) {
    EXPECT_THROW(model::kvbp_at(3.6e9, 3.8e9, 0.01, 4e9), std::runtime_error);
    EXPECT_THROW(model::kvbp_at(3.8e9, 0, 0.01, 4e9), std::runtime_error);
    EXPECT_THROW(model::kvbp_at(3.8e9, 3.6e9, 0, 4e9), std::runtime_error);
    EXPECT_THROW(model::kvbp_at(not_a_number, 3.6e9, 0.01, 4e9), std::runtime_error);
}

// ----------------------------------------------------------------------------
// Worst seed
// ----------------------------------------------------------------------------

TEST(WorstSeed, LargestErrorInMagnitudeInBothOrders) {
    std::vector<SeedFigures> seeds = {{1, 12e-12, -50}, {2, -30e-12, -45}, {3, 25e-12, -40}};
    EXPECT_EQ(model::worst_phase_error(seeds), 1u);
    std::vector<SeedFigures> reversed(seeds.rbegin(), seeds.rend());
    EXPECT_EQ(model::worst_phase_error(reversed), 1u);
}

TEST(WorstSeed, HighestSpurInBothOrders) {
    std::vector<SeedFigures> seeds = {{1, 12e-12, -50}, {2, -30e-12, -45}, {3, 25e-12, -40}};
    EXPECT_EQ(model::worst_spur(seeds), 2u);
    std::vector<SeedFigures> reversed(seeds.rbegin(), seeds.rend());
    EXPECT_EQ(model::worst_spur(reversed), 0u);
}

TEST(WorstSeed, EmptyOrGarbledFails) {
    EXPECT_THROW(model::worst_spur({}), std::runtime_error);
    EXPECT_THROW(model::worst_phase_error({}), std::runtime_error);
    EXPECT_THROW(model::worst_spur({{1, 0, -50}, {2, 0, not_a_number}}), std::runtime_error);
    EXPECT_THROW(model::worst_phase_error({{1, not_a_number, -50}, {2, 0, -40}}), std::runtime_error);
}

// ----------------------------------------------------------------------------
// One period of the deck's record
// ----------------------------------------------------------------------------

namespace {

// Two reference edges at 0.32 and 4.32 ns, fb 10 ps behind, 1 ps samples.
// C1 takes a 50 ps pulse of 10 uA at each edge (20 uA at the first, which
// must stay out of the period) on top of -2 nA, with -3 nA at the operating
// point, and vbp a 20 ps pulse of -100 uA at the second.
meas::Table record(double stop = 5.4e-9) {
    const auto t = test::uniform_grid(0, stop, 1e-12);
    test::Clock ref;
    ref.period = period;
    ref.delay = 0.32e-9;
    test::Clock fb = ref;
    fb.delay += 10e-12;
    std::vector<double> c1(t.size()), vbp(t.size());
    for (size_t k = 0; k < t.size(); ++k) {
        c1[k] = k == 0 ? -3e-9 : -2e-9;
        if (std::fabs(t[k] - 0.36e-9) < 25e-12) c1[k] += 20e-6;
        if (std::fabs(t[k] - 4.36e-9) < 25e-12) c1[k] += 10e-6;
        if (std::fabs(t[k] - 4.35e-9) < 10e-12) vbp[k] = -100e-6;
    }
    meas::Table table;
    table.names = {"time", "v(refin)", "v(fbin)", "i_c1", "i_vbp"};
    table.columns = {t, test::clock(t, ref), test::clock(t, fb), c1, vbp};
    return table;
}

}  // namespace

TEST(ReadCycle, ChargesErrorAndLeakage) {
    const bench::CycleCharge cycle = bench::read_cycle(record(), 0.7);
    EXPECT_NEAR(cycle.phase_error, 10e-12, 0.1e-12);
    EXPECT_NEAR(cycle.c1, 0.5e-15 - 8e-18, 0.02e-15);
    EXPECT_NEAR(cycle.vbp, -2e-15, 0.1e-15);
    EXPECT_NEAR(cycle.leakage, -3e-9, 1e-12);
    EXPECT_NEAR(std::abs(cycle.vbp_at_reference), 2e-15, 0.1e-15);
    EXPECT_LT(cycle.vbp_at_reference.real(), -1.9e-15);
}

// A steady current carries net charge but nothing at fref
TEST(ReadCycle, SteadyCurrentHasNoReferenceComponent) {
    meas::Table table = record();
    for (double& value : table.columns[4]) value = 1e-6;
    const bench::CycleCharge cycle = bench::read_cycle(table, 0.7);
    EXPECT_NEAR(cycle.vbp, 4e-15, 0.01e-15);
    EXPECT_LT(std::abs(cycle.vbp_at_reference), 0.01e-15);
}

TEST(ReadCycle, FbAheadGivesANegativeError) {
    meas::Table table = record();
    std::swap(table.columns[1], table.columns[2]);
    EXPECT_NEAR(bench::read_cycle(table, 0.7).phase_error, -10e-12, 0.1e-12);
}

TEST(ReadCycle, MissingOrShortRecordsFail) {
    meas::Table table = record();
    table.names[3] = "i_other";
    EXPECT_THROW(bench::read_cycle(table, 0.7), bench::Failure);
    EXPECT_THROW(bench::read_cycle(record(5.0e-9), 0.7), bench::Failure);
    EXPECT_THROW(bench::read_cycle(record(9.0e-9), 0.7), bench::Failure);
    EXPECT_THROW(bench::read_cycle(meas::Table{}, 0.7), bench::Failure);
}

// ----------------------------------------------------------------------------
// First guess from the nominal operating point
// ----------------------------------------------------------------------------

TEST(NodesetFrom, IcLinesBecomeNodesets) {
    const std::string written = "* Intermediate Transient Solution\n* Recorded at simulation time: 0\n"
                                ".ic v(vdd) = 0.735\n.ic v(xpump.pbias) = 0.214\n";
    EXPECT_EQ(bench::nodeset_from(written), ".nodeset v(vdd) = 0.735\n.nodeset v(xpump.pbias) = 0.214\n");
}

TEST(NodesetFrom, EmptyOrGarbledFails) {
    EXPECT_THROW(bench::nodeset_from(""), bench::Failure);
    EXPECT_THROW(bench::nodeset_from("* only a comment\n"), bench::Failure);
    EXPECT_THROW(bench::nodeset_from(".ic v(vdd)\n"), bench::Failure);
}
