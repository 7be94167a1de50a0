// ----------------------------------------------------------------------------
// trim_window.h    trim levels against the control window
// ----------------------------------------------------------------------------
#pragma once

#include <algorithm>
#include <cmath>
#include <functional>
#include <vector>

#include "oscillator.h"

namespace kitspan::bench {

// Lowest and highest trim level, each rounded to 0.1 mV as the control
// window keys its edge runs
struct LevelSpan {
    double lowest = 0;    // V
    double highest = 0;   // V
};

inline LevelSpan level_span(const std::vector<double>& levels) {
    if (levels.empty()) throw Failure("control window: no trim levels to check");
    for (double level : levels)
        if (!std::isfinite(level)) throw Failure("control window: a trim level is not a number");
    const auto [lowest, highest] = std::minmax_element(levels.begin(), levels.end());
    return {std::round(*lowest * 1e4) / 1e4, std::round(*highest * 1e4) / 1e4};
}

// Bands at the window's edges, which the check runs at both ends of the span
constexpr int edge_bands[] = {0, bands - 1};

// Full swing is lost once on the way out from vdd/2, so nothing between
// vdd/2 and a level with full swing needs a run. A span on one side of
// vdd/2 is checked at its end farther out alone, and a span across vdd/2
// at both ends.
inline std::vector<double> checked_levels(const LevelSpan& span, double middle) {
    if (!(span.lowest <= span.highest)) throw Failure("control window: the trim span is reversed");
    if (!std::isfinite(middle)) throw Failure("control window: vdd/2 is not a number");
    if (span.highest <= middle) return {span.lowest};
    if (span.lowest >= middle) return {span.highest};
    return {span.lowest, span.highest};
}

// The span lies inside the control window when both ends lie inside the
// pumps' match window and bands 0 and 7 run with full swing at its checked
// levels.
inline bool span_inside(const LevelSpan& span, double middle, const Window& pumps,
                        const std::function<bool(int band, double level)>& full_swing) {
    const std::vector<double> levels = checked_levels(span, middle);
    if (span.lowest < pumps.low || span.highest > pumps.high) return false;
    for (double level : levels)
        for (int band : edge_bands)
            if (!full_swing(band, level)) return false;
    return true;
}

}  // namespace kitspan::bench
