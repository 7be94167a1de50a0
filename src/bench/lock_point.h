// ----------------------------------------------------------------------------
// lock_point.h    band and vctrl of one output frequency
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "session.h"

namespace kitspan::bench {

struct LockPoint {
    int band = -1;
    double vctrl = 0;     // V where the band runs at the target
};

// Gains of the ring about a lock point, signed (both negative: the ring
// slows as vctrl or vbp rises)
struct RingGains {
    double kvco = 0;      // Hz/V from vctrl, central difference
    double kvbp = 0;      // Hz/V from the ring's load gates alone, central difference
};

// The band that the search picks for the target from the bands at vdd/2,
// then vctrl at the target by secant steps, to within 0.2%. Run labels
// start with prefix, so one session can hold several targets.
LockPoint find_lock_point(Session& session, double target, const std::string& prefix = "");

// Four oscillator runs, at most width at a time: vctrl 10 mV either side of
// the lock point, and the ring's load gates 10 mV either side of vbp
RingGains ring_gains(Session& session, const LockPoint& point, int width, const std::string& prefix = "");

}  // namespace kitspan::bench
