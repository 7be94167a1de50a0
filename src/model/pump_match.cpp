// ----------------------------------------------------------------------------
// pump_match.cpp    static phase error and reference spur of pump mismatch
// ----------------------------------------------------------------------------
#include "model/pump_match.h"

#include <cmath>
#include <stdexcept>
#include <string>

namespace kitspan::model {

namespace {

void finite(double value, const char* what) {
    if (!std::isfinite(value)) throw std::runtime_error(std::string("pump match: ") + what + " is not a number");
}

template <typename Key>
std::size_t worst(const std::vector<SeedFigures>& seeds, Key key) {
    if (seeds.empty()) throw std::runtime_error("pump match: no seeds to pick from");
    std::size_t pick = 0;
    for (std::size_t k = 0; k < seeds.size(); ++k) {
        if (std::isnan(key(seeds[k]))) throw std::runtime_error("pump match: a seed's figure is not a number");
        if (key(seeds[k]) > key(seeds[pick])) pick = k;
    }
    return pick;
}

}  // namespace

ChargeLine charge_line(double error_a, double charge_a, double error_b, double charge_b) {
    for (double value : {error_a, charge_a, error_b, charge_b}) finite(value, "a point of the charge line");
    if (!(std::fabs(error_b - error_a) >= 1e-12)) throw std::runtime_error("pump match: the two points lie at one error");
    ChargeLine line;
    line.slope = (charge_b - charge_a) / (error_b - error_a);
    line.at_zero = charge_a - line.slope * error_a;
    return line;
}

double kvbp_at(double frequency_below, double frequency_above, double shift, double carrier) {
    for (double value : {frequency_below, frequency_above, shift, carrier}) finite(value, "a ring figure");
    if (!(shift > 0) || !(carrier > 0)) throw std::runtime_error("pump match: no shift or carrier for the gain from vbp");
    if (!(frequency_above > 0) || !(frequency_below > frequency_above))
        throw std::runtime_error("pump match: the ring does not slow as vbp rises");
    const double mean = (frequency_below + frequency_above) / 2;
    return carrier * (frequency_below - frequency_above) / (2 * shift) / mean;
}

double static_phase_error(const ChargeLine& pump1, double leakage, double period) {
    finite(pump1.at_zero, "pump 1's charge");
    finite(pump1.slope, "pump 1's gain");
    finite(leakage, "the leakage");
    if (!(pump1.slope < 0)) throw std::runtime_error("pump match: pump 1 does not sink while fb is late");
    if (!(period > 0)) throw std::runtime_error("pump match: no reference period");
    return -(pump1.at_zero + leakage * period) / pump1.slope;
}

double reference_spur_dbc(double charge, double impedance, double kvbp) {
    finite(charge, "pump 2's charge");
    finite(impedance, "the vbp node's impedance");
    finite(kvbp, "the gain from vbp");
    if (!(impedance > 0)) throw std::runtime_error("pump match: the vbp node has no impedance");
    if (!(kvbp > 0)) throw std::runtime_error("pump match: no gain from vbp");
    return 20 * std::log10(kvbp * impedance * std::fabs(charge));
}

std::size_t worst_phase_error(const std::vector<SeedFigures>& seeds) {
    return worst(seeds, [](const SeedFigures& seed) { return std::fabs(seed.phase_error); });
}

std::size_t worst_spur(const std::vector<SeedFigures>& seeds) {
    return worst(seeds, [](const SeedFigures& seed) { return seed.spur_dbc; });
}

}  // namespace kitspan::model
