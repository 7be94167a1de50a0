// ----------------------------------------------------------------------------
// detector.h    detector driving the pumps: charge per cycle
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <vector>

#include "session.h"

namespace kitspan::bench {

// Phase error is t_fb - t_ref at the detector's inputs, so fb late is
// positive. Both pumps sink while fb is late, so both gains come out negative.
struct Charge {
    std::vector<double> phase_error;   // s, one entry per reference cycle
    std::vector<double> c1;            // C into C1 (pump 1) in that cycle
    std::vector<double> vbp;           // C into vbp (pump 2) in that cycle
    double gain_c1    = 0;             // C/s, slope around zero error
    double gain_vbp   = 0;             // C/s
    double zero_c1    = 0;             // C at zero error, from the fit
    double zero_vbp   = 0;             // C
    double gate_swing = 0;             // share of vdd, lowest pulse peak at zero error
};

// One run of bench/detector.sp at the session's corner: fb slips from 60 ps
// early to 56 ps late in 4 ps steps, the pumps hold vctrl at vdd/2 and vbp
// where the bias generator puts it for that vctrl.
Charge measure_charge(Session& session);

// A run of bench/detector.sp that slips fb across zero error by 4 ps a
// cycle, as the charge run does: two cycles settle, then `near` cycles
// either side of zero are compared. Too few compared cycles is a failure.
struct NearZeroRun {
    Run run;
    std::vector<double> edges;         // s, the compared reference edges
    std::vector<double> phase_error;   // s, one for each compared edge
};
NearZeroRun slip_near_zero(Session& session, const std::string& name, int near);

// The charge run's cycles around zero error alone, on the same deck, slip
// and step limit: fb starts 12 ps early, two cycles settle and the three
// within 5 ps of zero are compared. Gives the lowest pulse peak at the
// switch gates as a share of vdd, as measure_charge does.
double measure_gate_swing(Session& session);

struct Slipping {
    int wrong = 0;
    double window = -1;
    double reset_pulse = -1;
};

// One slipping run of bench/detector.sp: fb_late and fb_early slip the pulse
// from 0 to 360 ps in 20 ps steps and then to 440 and 520 ps, fb_absent holds
// fb for five cycles. Only fb_late gives the reset pulse.
Slipping slipping_run(Session& session, const std::string& which);

// Median width of the dn pulses that rise under 100 ps after a reference
// edge, which with fb lagging are the reset pulse alone
double reset_pulse(const std::vector<double>& time, const std::vector<double>& dn, const std::vector<double>& ref,
                   double vdd);

// ----------------------------------------------------------------------------
// Pieces of the measurement
// ----------------------------------------------------------------------------

namespace detector {

// Linear interpolation of a sampled waveform inside its record
inline double value_at(const std::vector<double>& time, const std::vector<double>& value, double when) {
    auto after = std::lower_bound(time.begin(), time.end(), when);
    if (after == time.begin() || after == time.end()) throw Failure("no sample around the requested time");
    size_t k = after - time.begin();
    double share = (when - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// narrow is sampled at the next rising reference edge, as the logic does. A
// verdict is wrong when it is high for a pulse over 400 ps (beyond any corner's
// window) or with no feedback, or low for a pulse under 100 ps.
struct Verdicts {
    double window = -1;
    int wrong = 0;
};

inline Verdicts judge(const std::vector<double>& time, const std::vector<double>& narrow, const std::vector<double>& ref,
               const std::vector<double>& offsets, double vdd) {
    Verdicts verdicts;
    double widest_narrow = -1, narrowest_wide = -1;
    for (size_t k = 1; k + 1 < ref.size(); ++k) {
        bool high = value_at(time, narrow, ref[k + 1] - 5e-12) > vdd / 2;
        if (offsets.empty()) {
            verdicts.wrong += high;
            continue;
        }
        if (k >= offsets.size()) break;
        double pulse = std::fabs(offsets[k]);
        if ((high && pulse > 400e-12) || (!high && pulse < 100e-12)) ++verdicts.wrong;
        if (high) widest_narrow = std::max(widest_narrow, pulse);
        else if (narrowest_wide < 0 && widest_narrow >= 0) narrowest_wide = pulse;
    }
    if (!offsets.empty()) {
        if (widest_narrow < 0 || narrowest_wide < 0) throw Failure("detector: narrow never changed its verdict over a slipping run");
        verdicts.window = 0.5 * (widest_narrow + narrowest_wide);
    }
    return verdicts;
}

// Integral of current over [edge - period/2, edge + period/2] for each edge,
// trapezoid rule with the window ends interpolated. Every window must lie
// inside the record.
inline std::vector<double> cycle_charges(const std::vector<double>& time, const std::vector<double>& current,
                                  const std::vector<double>& edges, double period) {
    if (time.size() != current.size() || time.size() < 2) throw Failure("charge: time and current differ in length");
    std::vector<double> charges;
    for (double edge : edges) {
        const double from = edge - period / 2, to = edge + period / 2;
        if (from < time.front() || to > time.back()) throw Failure("charge: a cycle's window runs past the record");
        double sum = 0;
        size_t k = std::upper_bound(time.begin(), time.end(), from) - time.begin();
        double last_time = from, last_value = value_at(time, current, from);
        for (; k < time.size() && time[k] < to; ++k) {
            sum += 0.5 * (current[k] + last_value) * (time[k] - last_time);
            last_time = time[k];
            last_value = current[k];
        }
        sum += 0.5 * (value_at(time, current, to) + last_value) * (to - last_time);
        charges.push_back(sum);
    }
    return charges;
}

struct Line {
    double slope   = 0;
    double at_zero = 0;
};

// Least-squares line through the points with |x| <= half_span. Fewer than
// three such points, or all at one x, is a failure.
inline Line fit_line(const std::vector<double>& x, const std::vector<double>& y, double half_span) {
    if (x.size() != y.size()) throw Failure("fit: x and y differ in length");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t k = 0; k < x.size(); ++k) {
        if (std::fabs(x[k]) > half_span) continue;
        n += 1;
        sx += x[k];
        sy += y[k];
        sxx += x[k] * x[k];
        sxy += x[k] * y[k];
    }
    if (n < 3) throw Failure("fit: fewer than three points around zero");
    const double spread = n * sxx - sx * sx;
    if (!(spread > 0)) throw Failure("fit: every point at one phase error");
    Line line;
    line.slope = (n * sxy - sx * sy) / spread;
    line.at_zero = (sy - line.slope * sx) / n;
    return line;
}

// Height of the pulse in [from, to] as a share of vdd: the highest level of a
// high-going pulse, or for a low-going one how far it falls below vdd.
inline double pulse_height(const std::vector<double>& time, const std::vector<double>& level, double from, double to,
                    bool high_going, double vdd) {
    if (time.size() != level.size()) throw Failure("pulse: time and level differ in length");
    double highest = -1e30, lowest = 1e30;
    for (size_t k = 0; k < time.size(); ++k) {
        if (time[k] < from || time[k] > to) continue;
        highest = std::max(highest, level[k]);
        lowest = std::min(lowest, level[k]);
    }
    if (highest < lowest) throw Failure("pulse: no sample inside the window");
    return high_going ? highest / vdd : (vdd - lowest) / vdd;
}

// Lowest pulse height at the switch gates, up and dn going high and upb and
// dnb low, over the cycles whose phase error lies within span of zero, each
// read a quarter period either side of its edge. No such cycle is a failure.
struct Gates {
    const std::vector<double>& up;
    const std::vector<double>& dn;
    const std::vector<double>& upb;
    const std::vector<double>& dnb;
};

inline double lowest_swing(const std::vector<double>& time, const Gates& gates, const std::vector<double>& edges,
                           const std::vector<double>& errors, double period, double span, double vdd) {
    if (edges.size() != errors.size()) throw Failure("swing: edges and phase errors differ in count");
    double lowest = 1e30;
    for (size_t k = 0; k < edges.size(); ++k) {
        if (std::fabs(errors[k]) > span) continue;
        const double from = edges[k] - period / 4, to = edges[k] + period / 4;
        for (const auto* high : {&gates.up, &gates.dn})
            lowest = std::min(lowest, pulse_height(time, *high, from, to, true, vdd));
        for (const auto* low : {&gates.upb, &gates.dnb})
            lowest = std::min(lowest, pulse_height(time, *low, from, to, false, vdd));
    }
    if (lowest > 1e29) throw Failure("swing: no cycle near zero phase error");
    return lowest;
}

}  // namespace detector

}  // namespace kitspan::bench
