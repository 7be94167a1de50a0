// ----------------------------------------------------------------------------
// divider.h    divider count and delay, start-up pull
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <string>
#include <vector>

#include "session.h"

namespace kitspan::bench {

// C1 segment k is connected while the band code is below k, so band 0
// carries the whole of C1.
constexpr int largest_c1_band = 0;

struct DividerCount {
    double ratio = 0;             // ring periods in the fb period farthest from N
    double ring = 0;              // Hz, mean over the counted fb periods
    double vctrl = 0;             // V, mean over the run
    double steps_per_cycle = 0;   // time points per ring period
};

struct StartupPull {
    double level = 0;             // V, where hold leaves vctrl, the one farther from vdd/2
    double settle = 0;            // s from the rise of hold to within 2 mV of vdd/2, slower start
    double settle_from_low = 0;   // s, vctrl starting at 0
    double settle_from_high = 0;  // s, vctrl starting at vdd
};

// ----------------------------------------------------------------------------
// Run plans
// ----------------------------------------------------------------------------

namespace divider {

constexpr int    ratio          = 16;
constexpr double start_up       = 1e-9;     // ring start and bias settling
constexpr int    least_periods  = 4;        // fb periods counted at least
constexpr double least_steps    = 50;       // time points a ring period at least
constexpr double planned_steps  = 72;

// Stop times are rounded up to a whole picosecond, so that the deck's
// printed value and the end of the record agree.
inline double whole_picoseconds(double time) {
    return std::ceil(time * 1e12 - 1e-6) * 1e-12;
}

struct CountPlan {
    double step = 0;   // s
    double stop = 0;   // s
};

// Step and length of a count run from an estimate of the ring period. The
// step gives about 72 points a period, because gear slows the ring by about
// 0.2% from 72 to 60 points. The run holds least_periods + 1 fb edges after
// start-up from any phase of the divider, with 10% to spare on the estimate.
inline CountPlan count_plan(double ring_period) {
    if (!(ring_period > 0) || !std::isfinite(ring_period)) throw Failure("count plan: no ring period to plan from");
    CountPlan plan;
    plan.step = ring_period / planned_steps;
    plan.stop = whole_picoseconds(start_up + 1.1 * (least_periods + 1) * ratio * ring_period);
    return plan;
}

// Length of a delay run at vdd/2: the divider leaves its operating point
// with a short count, so the first fb edge comes within one fb period and
// the second within 1.6. A run that holds fewer than two fb edges after
// start-up is repeated to two fb periods.
inline double delay_stop(double ring_hz, bool longer) {
    if (!(ring_hz > 0) || !std::isfinite(ring_hz)) throw Failure("delay plan: no ring frequency to plan from");
    return whole_picoseconds(start_up + (longer ? 2.2 : 1.6) * ratio / ring_hz);
}

}  // namespace divider

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

// The analog top with the pumps off, vctrl preset, and the divider at
// N = 16, counting the ring through its own buffer. A short run at a coarse
// step gives the ring period, from which the count run's step and length are
// planned. A count run with fewer than 50 time points a ring period is
// repeated with a finer step.
DividerCount divider_count(Session& session, int band, double vctrl, const std::string& label);

// Delay from a rising edge of the divider's clock (the second d2s output) to
// the rising fb edge that it launches, at N = 16 with vctrl at vdd/2, in s.
// ring_hz is the band's frequency at vdd/2 where it is known, and sets the
// run's length; without it the run is planned for the slowest band that the
// search can pick for N = 16, taken as a fifth under 4 GHz.
double divider_delay(Session& session, int band, double ring_hz);
double divider_delay(Session& session, int band);

// hold high from 1 ns, vctrl from 0 and from vdd, with the pump's largest C1
StartupPull startup_pull(Session& session);

// ----------------------------------------------------------------------------
// Measurements
// ----------------------------------------------------------------------------

// Clock edges in each interval between successive output edges; the count
// farthest from the expected ratio, the first one on a tie
inline double worst_count(const std::vector<double>& clock_edges, const std::vector<double>& output_edges, int expected) {
    if (output_edges.size() < 2) throw Failure("fewer than two output edges, so no output period to count");
    if (!std::is_sorted(clock_edges.begin(), clock_edges.end()) || !std::is_sorted(output_edges.begin(), output_edges.end()))
        throw Failure("edge lists out of order");
    double worst = -1;
    for (size_t k = 1; k < output_edges.size(); ++k) {
        auto first = std::lower_bound(clock_edges.begin(), clock_edges.end(), output_edges[k - 1]);
        auto last = std::lower_bound(clock_edges.begin(), clock_edges.end(), output_edges[k]);
        double count = double(last - first);
        if (worst < 0 || std::fabs(count - expected) > std::fabs(worst - expected)) worst = count;
    }
    return worst;
}

// Median of output edge less the last clock edge at or before it; fails when
// that is over 0.6 of the clock period, where the pairing is in doubt
inline double launch_delay(const std::vector<double>& clock_edges, const std::vector<double>& output_edges) {
    if (clock_edges.size() < 2 || output_edges.empty()) throw Failure("too few edges for a delay");
    std::vector<double> delays;
    for (double edge : output_edges) {
        auto after = std::upper_bound(clock_edges.begin(), clock_edges.end(), edge);
        if (after == clock_edges.begin()) continue;
        delays.push_back(edge - *(after - 1));
    }
    if (delays.empty()) throw Failure("no output edge follows a clock edge");
    std::sort(delays.begin(), delays.end());
    double delay = delays[delays.size() / 2];
    double clock_period = (clock_edges.back() - clock_edges.front()) / (clock_edges.size() - 1);
    if (delay > 0.6 * clock_period) {
        char text[160];
        std::snprintf(text, sizeof text, "delay %.1f ps is over 0.6 of the %.1f ps clock period, so its edge is in doubt",
                      1e12 * delay, 1e12 * clock_period);
        throw Failure(text);
    }
    return delay;
}

// Time after `from` at which v last enters target +/- tolerance and stays;
// fails when the trace ends outside the band
inline double settle_time(const std::vector<double>& time, const std::vector<double>& value, double target,
                          double tolerance, double from) {
    if (time.size() != value.size() || time.empty()) throw Failure("settle: empty or uneven trace");
    if (time.back() <= from) throw Failure("settle: the trace ends before its start time");
    auto outside = [&](size_t k) { return std::fabs(value[k] - target) > tolerance; };
    if (outside(time.size() - 1)) throw Failure("settle: the trace ends outside its band");
    size_t k = time.size() - 1;
    while (k > 0 && time[k - 1] >= from && !outside(k - 1)) --k;
    if (k == 0 || time[k - 1] < from) return 0;

    // entry into the band between samples k - 1 and k
    double edge = value[k - 1] > target ? target + tolerance : target - tolerance;
    double share = (edge - value[k - 1]) / (value[k] - value[k - 1]);
    return time[k - 1] + share * (time[k] - time[k - 1]) - from;
}

}  // namespace kitspan::bench
