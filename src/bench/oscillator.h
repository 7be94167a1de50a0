// ----------------------------------------------------------------------------
// oscillator.h    control window and tuning curves
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <functional>
#include <map>
#include <set>
#include <utility>
#include <vector>

#include "session.h"

namespace kitspan::bench {

constexpr int bands = 8;

struct Window {
    double low = 0;     // V
    double high = 0;    // V
    double floor = 0;   // V, where pump 1's up current has fallen to a tenth
};

struct TuningPoint {
    double vctrl = 0;       // V
    double frequency = 0;   // Hz at the clk_out buffer, 0 when it does not run
    double swing = 0;       // V, peak-to-peak of one ring output
    double lowest = 0;      // V, low level of the same output
    bool full_swing = false;
};

// band bits as deck parameters
Params band_params(int band);

// A run of a deck that takes vbn_guess, tried again from two other guesses on
// vbn when its operating point fails
Run run_guessed(Session& session, const std::string& label, const std::string& deck, Params params, double stop);

// Window of vctrl around vdd/2 in which both pumps' up and down currents
// match within the given share
Window pump_window(Session& session, double tolerance);

// One point of a band's tuning curve, from its own transient. vbp_shift
// moves the ring's load gates alone, away from the bias generator's vbp.
TuningPoint tune(Session& session, int band, double vctrl, const std::string& label, double vbp_shift = 0);

// The same, failing unless the ring runs with full swing
TuningPoint tune_running(Session& session, int band, double vctrl, const std::string& label, double vbp_shift = 0);

// The control window: the pumps' match window, narrowed until bands 0 and 7
// run with full swing at both edges. The edge runs are returned for reuse.
Window control_window(Session& session, std::map<std::pair<int, double>, TuningPoint>& runs);

// Levels of a tuning curve: the window's edges alone for two points, or
// vdd/2 and an odd count spread evenly over both halves of the window
std::vector<double> tuning_levels(const Window& window, double vdd, int points);

// ----------------------------------------------------------------------------
// Edge search of the control window
// ----------------------------------------------------------------------------

// Levels that bisecting from inside towards outside at the given resolution
// can reach, from inside out, both ends included
std::vector<double> bisection_levels(double inside, double outside, double resolution);

// Volts by which a point passes the full-swing test, negative when it fails
// and NaN when the ring gave fewer than three edges
double swing_margin(const TuningPoint& point, double vdd);

// Index of the last level with full swing between a level that has it and
// one further out that has not, by halving the span of indices. Where full
// swing is lost once along the levels, this is the level that bisecting
// between the two ends' levels ends on.
size_t last_full_swing(const std::vector<double>& levels, size_t pass, size_t fail,
                       const std::function<bool(size_t)>& full_swing);

// Band search as the sequencer does it: from the top bit, keep a bit while
// the band runs slow at vdd/2, then compare the pick with its upper neighbour.
int search_band(const std::function<double(int)>& frequency, double target);

// ----------------------------------------------------------------------------
// Step and length of a clocked run
// ----------------------------------------------------------------------------

struct KnownPoint {
    int band = 0;
    double vctrl = 0;       // V
    double frequency = 0;   // Hz at clk_out
};

struct Estimate {
    double frequency = 0;   // Hz
    double spread = 0;      // share by which the ring may run faster or slower
};

// Speed of the ring at vctrl up to a factor: pump 1's up current per volt of
// headroom, since the pump's current follows the ring's bias current
using RingSpeed = std::function<double(double)>;

// A band's frequency at vctrl from the points already measured on the same
// deck: the same level of the neighbouring bands, the band's own other
// levels, or a wide first guess when nothing is known. Given the ring's
// speed, levels are bridged by it instead of by a fixed slope.
Estimate estimate_frequency(const std::vector<KnownPoint>& known, int band, double vctrl, double vdd,
                            const RingSpeed& speed = {});

struct RunPlan {
    double step = 0;   // s, step limit
    double stop = 0;   // s
};

// Step limit for 60 time points a cycle and a stop time that leaves three
// rising edges after the settling time, both for the fastest and slowest ring
// that the estimate allows
RunPlan plan_run(const Estimate& estimate, double settle, double step_limit);

// Change between the first and the last period of the measured edges, as a
// share of the mean period
double period_drift(const std::vector<double>& edges);

// ----------------------------------------------------------------------------
// Band search counts
// ----------------------------------------------------------------------------

constexpr double reference_hz = 250e6;
constexpr int count_cycles = 64;
constexpr int lowest_ratio = 10;
constexpr int highest_ratio = 16;

struct SearchCount {
    int ratio = 0;
    int band = -1;
    double count = 0;   // fb edges over 64 reference cycles
};

// The band that the search picks for one ratio and the count it ends on
SearchCount search_count(const std::function<double(int)>& frequency, int ratio);

// The count farthest from 64, the first of equals
const SearchCount& worst_count(const std::vector<SearchCount>& counts);

// Bands that the search of some ratio from 10 to 16 reads and that are not
// known yet. An unknown band is guessed from its known neighbours by their
// own step, or by the band plan's step beyond them, and a guess within
// `margin` (a share) of the target at a comparison asks for the bands of
// both outcomes. Empty once every ratio's search reads known bands alone.
std::set<int> bands_to_run(const std::map<int, double>& known, double margin);

// One band with hold high: vctrl is left to the start-up pull and C1
struct HoldPoint {
    double frequency = 0;   // Hz at clk_out
    double vctrl = 0;       // V, mean over the measured cycles
    double cpu_seconds = 0;
};

HoldPoint hold_point(Session& session, int band, const std::string& label);

// ----------------------------------------------------------------------------
// Runs side by side
// ----------------------------------------------------------------------------

// Runs every job, at most width at a time, and rethrows the first failure
// once all of them have ended.
void side_by_side(const std::vector<std::function<void()>>& jobs, int width);

// Runs at a time for a bench, from the given variable or the default
int bench_width(const char* variable, int fallback);

// Whether the given variable asks for a bench's design runs: 1 does, unset,
// empty or 0 does not, anything else fails
bool design_runs(const char* variable);


}  // namespace kitspan::bench
