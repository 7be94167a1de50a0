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

// The span lies inside the control window when both ends lie inside the
// pumps' match window and bands 0 and 7 run with full swing at both ends.
// Full swing is lost once on the way out from vdd/2, so nothing between
// the ends needs a run.
inline bool span_inside(const LevelSpan& span, const Window& pumps,
                        const std::function<bool(int band, double level)>& full_swing) {
    if (!(span.lowest <= span.highest)) throw Failure("control window: the trim span is reversed");
    if (span.lowest < pumps.low || span.highest > pumps.high) return false;
    for (double level : {span.lowest, span.highest})
        for (int band : edge_bands)
            if (!full_swing(band, level)) return false;
    return true;
}

}  // namespace kitspan::bench
