// ----------------------------------------------------------------------------
// lock_point.h    band and vctrl of one output frequency
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <future>
#include <map>
#include <mutex>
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

// Bands at vdd/2, each run once for every lock point that shares them,
// however many ask for it and from whichever thread. The first caller of a
// band measures it, and the others wait for its frequency or its failure.
class BandMiddles {
public:
    double frequency(int band, const std::function<double()>& measure);

private:
    std::mutex lock_;
    std::map<int, std::shared_future<double>> runs_;
};

// The band that the search picks for the target from the bands at vdd/2,
// then vctrl at the target by secant steps, to within 0.2%. Run labels
// start with prefix, so one session can hold several targets. Lock points
// of one session can share their bands at vdd/2 through middles, whose
// runs carry no prefix.
LockPoint find_lock_point(Session& session, double target, const std::string& prefix = "",
                          BandMiddles* middles = nullptr);

// Four oscillator runs, at most width at a time: vctrl 10 mV either side of
// the lock point, and the ring's load gates 10 mV either side of vbp
RingGains ring_gains(Session& session, const LockPoint& point, int width, const std::string& prefix = "");

}  // namespace kitspan::bench
