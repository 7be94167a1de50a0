// ----------------------------------------------------------------------------
// filter.cpp    C1 and its leakage in every band
// ----------------------------------------------------------------------------
#include "filter.h"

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

}  // namespace kitspan::bench
