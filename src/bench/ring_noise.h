// ----------------------------------------------------------------------------
// ring_noise.h    free-running ring's phase noise at a lock point
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "lock_point.h"
#include "session.h"

namespace kitspan::bench {

// Phase noise of the free-running ring at the clk_out buffer, from the
// impulse sensitivity of its nodes and its devices' noise at the cycle's
// bias points. An estimate: ngspice has no periodic noise analysis.
struct RingPhaseNoise {
    std::vector<double> frequency;      // Hz offset from the carrier, rising, 10 kHz to 125 MHz at least
    std::vector<double> density;        // rad^2/Hz, single-sided phase noise S_phi of the free ring
    std::map<std::string, std::vector<double>> groups;  // the same by device group, summing to density
};

RingPhaseNoise measure_ring_noise(Session& session, const LockPoint& point, double carrier);

}  // namespace kitspan::bench
