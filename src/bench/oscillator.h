// ----------------------------------------------------------------------------
// oscillator.h    control window and tuning curves
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <functional>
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
    double frequency = 0;   // Hz at the clk_out buffer
    double swing = 0;       // V, peak-to-peak of one ring output
};

// band bits as deck parameters
Params band_params(int band);

// Window of vctrl around vdd/2 in which both pumps' up and down currents
// match within the given share
Window control_window(Session& session, double tolerance);

// One point of a band's tuning curve, from its own transient. vbp_shift
// moves the ring's load gates alone, away from the bias generator's vbp.
TuningPoint tune(Session& session, int band, double vctrl, const std::string& label, double vbp_shift = 0);

// Band search as the sequencer does it: from the top bit, keep a bit while
// the band runs slow at vdd/2, then compare the pick with its upper neighbour.
int search_band(const std::function<double(int)>& frequency, double target);

}  // namespace kitspan::bench
