// ----------------------------------------------------------------------------
// filter.h    C1, its leakage and the vbp node's gain
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <vector>

#include "meas.h"
#include "model/parameters.h"
#include "session.h"

namespace kitspan::bench {

struct Filter {
    std::array<double, model::bands> c1{};     // F at vctrl, 1 MHz
    std::array<double, model::bands> leak{};   // A into vctrl, less counted
    double counted = 0;    // A, the leakage that the charge per cycle already holds
};

// One row of bench/c1.sp's output. A copy whose C1 is not between 0 and
// 1 nF, or whose leakage is not a number, is a failed run.
Filter read_c1(const meas::Table& data);

// One run of bench/c1.sp with vctrl at vdd/2
Filter measure_c1(Session& session);

// ----------------------------------------------------------------------------
// Proportional path: vbp node and ring against a charge pulse
// ----------------------------------------------------------------------------

// One open run of the ring with its bias: time, the ring's differential tap
// and vbp
struct RingTrace {
    std::vector<double> time;
    std::vector<double> ring;
    std::vector<double> vbp;
};

struct PulseGain {
    double resistance = 0;  // Ohm, vbp's area over the charge drawn
    double kvbp = 0;        // Hz/V, the ring's advance over vbp's area (vbp up slows the ring)
    double advance = 0;     // ring cycles gained after the pulse
};

// Two runs that differ only by `charge` drawn from vbp at `at`. Ring edges
// from `from` must agree before `at`; the advance is the mean shift of the
// last four common edges, which must lie `settle` or more past `at`.
PulseGain pulse_gain(const RingTrace& plain, const RingTrace& pulsed, double charge, double at, double from,
                     double settle);

// Gain from vbp alone by the central difference of two shifts either side
// of the working point (Hz/V), since the ring's frequency bends strongly
// with vbp and a one-sided step misses the slope there
double central_kvbp(double frequency_below, double frequency_above, double shift);

}  // namespace kitspan::bench
