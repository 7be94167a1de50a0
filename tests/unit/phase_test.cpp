// ----------------------------------------------------------------------------
// phase_test.cpp    phase error between reference and feedback edges
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include "meas.h"
#include "signals.h"

namespace kitspan::meas {
namespace {

using test::Clock;

constexpr double ref_period = 4e-9;
constexpr double ref_delay  = 1e-9;
constexpr double lag        = 25e-12;
constexpr double mid        = 0.35;
constexpr double exact      = 1e-15;

struct Pair {
    std::vector<double> ref;
    std::vector<double> fb;
};

// 250 MHz reference and a feedback clock `fb_delay` behind it, over 10 cycles
Pair clock_pair(double fb_delay)
{
    const auto t  = test::uneven_grid(0.0, 40e-9, 2e-12);
    const auto rv = test::clock(t, Clock{0.0, 0.7, ref_period, 0.5, 50e-12, ref_delay});
    const auto fv = test::clock(t, Clock{0.0, 0.7, ref_period, 0.5, 50e-12, ref_delay + fb_delay});
    return {crossings(t, rv, mid, Edge::rising), crossings(t, fv, mid, Edge::rising)};
}

std::vector<double> shifted(std::vector<double> edges, double by)
{
    for (double& edge : edges)
        edge += by;
    return edges;
}

std::vector<double> ref_edges(std::size_t count)
{
    std::vector<double> edges(count);
    for (std::size_t k = 0; k < count; ++k)
        edges[k] = ref_delay + ref_period * static_cast<double>(k);
    return edges;
}

void expect_all(const std::vector<double>& errors, double value, std::size_t count)
{
    ASSERT_EQ(errors.size(), count);
    for (std::size_t k = 0; k < errors.size(); ++k)
        EXPECT_NEAR(errors[k], value, exact) << "edge " << k;
}

// ----------------------------------------------------------------------------
// Clean clock
// ----------------------------------------------------------------------------

TEST(PhaseErrors, AgainstItselfIsZero)
{
    const auto pair = clock_pair(0.0);

    ASSERT_EQ(pair.ref.size(), 10u);
    expect_all(phase_errors(pair.ref, pair.ref), 0.0, 10);
    expect_all(phase_errors(pair.ref, pair.fb), 0.0, 10);
}

TEST(PhaseErrors, LaggingFeedbackIsPositive)
{
    const auto pair = clock_pair(lag);

    expect_all(phase_errors(pair.ref, pair.fb), lag, 10);
}

TEST(PhaseErrors, NearestFeedbackEdgeIsTaken)
{
    const auto ref = ref_edges(10);

    expect_all(phase_errors(ref, shifted(ref, 0.3 * ref_period)), 0.3 * ref_period, 10);

    // the first reference edge has only the first feedback edge to pair with
    const auto errors = phase_errors(ref, shifted(ref, 0.7 * ref_period), ref[1]);
    expect_all(errors, -0.3 * ref_period, 9);
    EXPECT_NEAR(phase_errors(ref, shifted(ref, 0.7 * ref_period)).front(), 0.7 * ref_period, exact);
}

// ----------------------------------------------------------------------------
// Swapped edge
// ----------------------------------------------------------------------------

TEST(PhaseErrors, SwappedInputsFlipSign)
{
    const auto pair = clock_pair(lag);

    expect_all(phase_errors(pair.fb, pair.ref), -lag, 10);
    expect_all(phase_errors(pair.ref, pair.fb), lag, 10);
}

// ----------------------------------------------------------------------------
// Halved gain
// ----------------------------------------------------------------------------

TEST(PhaseErrors, HalvedDelayHalvesError)
{
    const auto full = clock_pair(lag);
    const auto half = clock_pair(0.5 * lag);

    const double full_mean = stats(phase_errors(full.ref, full.fb)).mean;
    const double half_mean = stats(phase_errors(half.ref, half.fb)).mean;
    EXPECT_NEAR(full_mean, lag, exact);
    EXPECT_NEAR(half_mean, 0.5 * lag, exact);
}

// ----------------------------------------------------------------------------
// Window and record ends
// ----------------------------------------------------------------------------

TEST(PhaseErrors, FromSkipsEarlierReferenceEdges)
{
    const auto ref = ref_edges(10);
    auto       fb  = shifted(ref, 10e-12);
    for (std::size_t k = 0; k < 4; ++k)
        fb[k] += 90e-12;

    expect_all(phase_errors(ref, fb, ref[4]), 10e-12, 6);
    EXPECT_NEAR(stats(phase_errors(ref, fb)).max, 100e-12, exact);
}

TEST(PhaseErrors, RecordEnds)
{
    const auto ref = ref_edges(10);

    // fb lags and the run stops before its last edge
    auto late = shifted(ref, lag);
    late.pop_back();
    expect_all(phase_errors(ref, late), lag, 9);
    expect_all(phase_errors(ref, late, ref[1]), lag, 8);

    // fb leads and its first edge came before the record, so values stay
    // aligned with the reference edges and the first one is a cycle out
    auto early = shifted(ref, -lag);
    early.erase(early.begin());
    const auto errors = phase_errors(ref, early);
    ASSERT_EQ(errors.size(), 10u);
    EXPECT_NEAR(errors.front(), ref_period - lag, exact);
    expect_all(std::vector<double>(errors.begin() + 1, errors.end()), -lag, 9);
}

// ----------------------------------------------------------------------------
// Missing or garbled input
// ----------------------------------------------------------------------------

TEST(PhaseErrors, NoPairThrows)
{
    const auto ref = ref_edges(10);

    EXPECT_THROW(phase_errors(ref, {}), Error);
    EXPECT_THROW(phase_errors({}, ref), Error);
    EXPECT_THROW(phase_errors(ref, ref, ref.back() + 1e-12), Error);

    test::expect_error([&] { phase_errors(ref, {}); }, "no reference edge");
}

TEST(PhaseErrors, UnsortedEdgesThrow)
{
    const std::vector<double> ref{1e-9, 5e-9, 3e-9};

    EXPECT_THROW(phase_errors(ref, ref_edges(3)), Error);
    EXPECT_THROW(phase_errors(ref_edges(3), ref), Error);
}

}  // namespace
}  // namespace kitspan::meas
