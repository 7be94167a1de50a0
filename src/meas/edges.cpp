// ----------------------------------------------------------------------------
// edges.cpp    threshold crossings, periods, phase error and duty
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>

#include "meas.h"
#include "trace.h"

namespace kitspan::meas {

using detail::number;

// ----------------------------------------------------------------------------
// Crossings and periods
// ----------------------------------------------------------------------------

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double from)
{
    detail::check_trace(t, v, "crossings");

    // A sample sitting exactly on the level closes the crossing, so the
    // segment that leaves it does not count the same edge again.
    std::vector<double> edges;
    for (std::size_t k = 1; k < t.size(); ++k) {
        const double before = v[k - 1];
        const double after  = v[k];
        const bool   hit    = edge == Edge::rising ? (before < level && after >= level)
                                                   : (before > level && after <= level);
        if (!hit)
            continue;

        const double when = t[k - 1] + (level - before) * (t[k] - t[k - 1]) / (after - before);
        if (when >= from)
            edges.push_back(when);
    }
    return edges;
}

std::vector<double> periods(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw Error("periods: " + std::to_string(edges.size()) + " edges, at least 2 needed");

    std::vector<double> result;
    for (std::size_t k = 1; k < edges.size(); ++k)
        result.push_back(edges[k] - edges[k - 1]);
    return result;
}

double mean_frequency(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw Error("mean_frequency: " + std::to_string(edges.size()) + " edges, at least 2 needed");

    const double span = edges.back() - edges.front();
    if (!(span > 0.0))
        throw Error("mean_frequency: edges do not advance in time");
    return static_cast<double>(edges.size() - 1) / span;
}

// ----------------------------------------------------------------------------
// Phase error
// ----------------------------------------------------------------------------

std::vector<double> phase_errors(const std::vector<double>& ref_edges, const std::vector<double>& fb_edges,
                                 double from)
{
    if (!std::is_sorted(ref_edges.begin(), ref_edges.end()) || !std::is_sorted(fb_edges.begin(), fb_edges.end()))
        throw Error("phase_errors: edge times must be in ascending order");

    std::vector<double> errors;
    for (std::size_t k = 0; k < ref_edges.size() && !fb_edges.empty(); ++k) {
        const double ref = ref_edges[k];
        if (ref < from)
            continue;

        const auto   after = std::lower_bound(fb_edges.begin(), fb_edges.end(), ref);
        const double late  = after == fb_edges.end() ? fb_edges.back() : *after;
        const double early = after == fb_edges.begin() ? late : *(after - 1);
        const double error = late - ref <= ref - early ? late - ref : early - ref;

        // Stop at a reference edge whose partner fell after the end of the run
        if (ref > fb_edges.back() && k > 0 && std::abs(error) > 0.5 * (ref - ref_edges[k - 1]))
            break;
        errors.push_back(error);
    }

    if (errors.empty())
        throw Error("phase_errors: no reference edge at or after " + number(from) + " s pairs with a feedback edge (" +
                    std::to_string(ref_edges.size()) + " ref, " + std::to_string(fb_edges.size()) + " fb)");
    return errors;
}

// ----------------------------------------------------------------------------
// Duty cycle
// ----------------------------------------------------------------------------

double duty_cycle_pct(const std::vector<double>& t, const std::vector<double>& v, double level,
                      double from, double to)
{
    detail::check_trace(t, v, "duty_cycle_pct");
    if (!(from < to))
        throw Error("duty_cycle_pct: empty window [" + number(from) + ", " + number(to) + "] s");

    auto rising  = crossings(t, v, level, Edge::rising, from);
    auto falling = crossings(t, v, level, Edge::falling, from);
    rising.erase(std::upper_bound(rising.begin(), rising.end(), to), rising.end());
    falling.erase(std::upper_bound(falling.begin(), falling.end(), to), falling.end());

    if (rising.size() < 3)
        throw Error("duty_cycle_pct: " + std::to_string(rising.empty() ? 0 : rising.size() - 1) +
                    " whole periods at level " + number(level) + " in [" + number(from) + ", " + number(to) +
                    "] s, at least 2 needed");

    double high = 0.0;
    for (std::size_t k = 0; k + 1 < rising.size(); ++k) {
        const auto fall = std::upper_bound(falling.begin(), falling.end(), rising[k]);
        if (fall == falling.end() || *fall >= rising[k + 1])
            throw Error("duty_cycle_pct: no falling edge between rising edges at " + number(rising[k]) +
                        " and " + number(rising[k + 1]) + " s");
        high += *fall - rising[k];
    }
    return 100.0 * high / (rising.back() - rising.front());
}

}  // namespace kitspan::meas
