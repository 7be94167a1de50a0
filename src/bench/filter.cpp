// ----------------------------------------------------------------------------
// filter.cpp    C1, its leakage and the vbp node's gain
// ----------------------------------------------------------------------------
#include "filter.h"

#include <algorithm>
#include <cmath>
#include <string>

namespace kitspan::bench {

Filter read_c1(const meas::Table& data) {
    if (data.rows() != 1) throw Failure("c1: expected one row of admittance");
    Filter filter;
    filter.counted = data.column("counted").at(0);
    if (!std::isfinite(filter.counted)) throw Failure("c1: the pump as the detector bench holds it gave no leakage");
    for (int band = 0; band < model::bands; ++band) {
        filter.c1[band] = data.column("c1_" + std::to_string(band)).at(0);
        filter.leak[band] = data.column("leak" + std::to_string(band)).at(0) - filter.counted;
        if (!(filter.c1[band] > 0 && filter.c1[band] < 1e-9) || !std::isfinite(filter.leak[band]))
            throw Failure("c1: band " + std::to_string(band) + " gave no capacitance or no leakage");
    }
    return filter;
}

Filter measure_c1(Session& session) {
    Run run = session.run("c1", "bench/c1.sp", {{"vctrl_set", session.corner().vdd / 2}}, 0);
    return read_c1(run.data);
}

// ----------------------------------------------------------------------------
// Proportional path
// ----------------------------------------------------------------------------

namespace {

constexpr int compared_edges = 4;
constexpr double same_edge = 0.05e-12;     // s, the two runs before the pulse

void check_trace(const RingTrace& trace, const std::string& name) {
    const size_t n = trace.time.size();
    if (n < 2 || trace.ring.size() != n || trace.vbp.size() != n) throw Failure("pulse gain: the " + name + " run is incomplete");
    for (size_t k = 0; k < n; ++k)
        if (!std::isfinite(trace.time[k]) || !std::isfinite(trace.ring[k]) || !std::isfinite(trace.vbp[k]))
            throw Failure("pulse gain: the " + name + " run holds a value that is not a number");
}

}  // namespace

PulseGain pulse_gain(const RingTrace& plain, const RingTrace& pulsed, double charge, double at, double from,
                     double settle) {
    check_trace(plain, "plain");
    check_trace(pulsed, "pulsed");
    if (!(charge > 0)) throw Failure("pulse gain: the charge drawn must be positive");

    auto plain_edges = meas::crossings(plain.time, plain.ring, 0.0, meas::Edge::rising, from);
    auto pulsed_edges = meas::crossings(pulsed.time, pulsed.ring, 0.0, meas::Edge::rising, from);
    const size_t common = std::min(plain_edges.size(), pulsed_edges.size());
    std::vector<double> shifts;
    for (size_t k = 0; k < common; ++k) {
        if (plain_edges[k] < at) {
            if (std::fabs(pulsed_edges[k] - plain_edges[k]) > same_edge)
                throw Failure("pulse gain: the runs differ before the pulse");
        } else if (plain_edges[k] >= at + settle) {
            shifts.push_back(pulsed_edges[k] - plain_edges[k]);
        }
    }
    if (plain_edges.empty() || plain_edges.front() >= at) throw Failure("pulse gain: no ring edge before the pulse");
    if (shifts.size() < compared_edges) throw Failure("pulse gain: too few ring edges after the pulse has settled");
    shifts.erase(shifts.begin(), shifts.end() - compared_edges);

    std::vector<double> before;
    for (double edge : plain_edges)
        if (edge < at) before.push_back(edge);
    if (before.size() < 2) throw Failure("pulse gain: too few ring edges before the pulse for its period");
    const double period = (before.back() - before.front()) / double(before.size() - 1);

    // vbp's difference on the plain run's time points, trapezoids from the
    // last point before the pulse to the end
    const double end = std::min(plain.time.back(), pulsed.time.back());
    const size_t first = std::lower_bound(plain.time.begin(), plain.time.end(), at) - plain.time.begin();
    double area = 0, previous_time = 0, previous_value = 0;
    bool started = false;
    for (size_t k = first > 0 ? first - 1 : 0; k < plain.time.size() && plain.time[k] <= end; ++k) {
        const double t = plain.time[k];
        auto later = std::lower_bound(pulsed.time.begin(), pulsed.time.end(), t);
        const size_t j = std::min<size_t>(later - pulsed.time.begin(), pulsed.time.size() - 1);
        double value = pulsed.vbp[j];
        if (j > 0 && pulsed.time[j] > t) {
            const double share = (t - pulsed.time[j - 1]) / (pulsed.time[j] - pulsed.time[j - 1]);
            value = pulsed.vbp[j - 1] + share * (pulsed.vbp[j] - pulsed.vbp[j - 1]);
        }
        value -= plain.vbp[k];
        if (started) area += 0.5 * (value + previous_value) * (t - previous_time);
        previous_time = t, previous_value = value, started = true;
    }

    PulseGain gain;
    double shift = 0;
    for (double s : shifts) shift += s;
    shift /= double(shifts.size());
    gain.advance = -shift / period;
    gain.resistance = -area / charge;
    if (!(gain.resistance > 0)) throw Failure("pulse gain: vbp did not fall when charge was drawn from it");
    gain.kvbp = -gain.advance / area;
    return gain;
}

double central_kvbp(double frequency_below, double frequency_above, double shift) {
    if (!(shift > 0)) throw Failure("kvbp: the shift must be positive");
    if (!(frequency_below > 0) || !(frequency_above > 0)) throw Failure("kvbp: the ring stopped at a shifted vbp");
    return (frequency_below - frequency_above) / (2 * shift);
}

}  // namespace kitspan::bench
