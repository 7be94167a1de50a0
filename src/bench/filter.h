// ----------------------------------------------------------------------------
// filter.h    C1 and its leakage in every band
// ----------------------------------------------------------------------------
#pragma once

#include <array>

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

}  // namespace kitspan::bench
