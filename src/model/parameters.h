// ----------------------------------------------------------------------------
// parameters.h    loop model parameters measured by block benches
// ----------------------------------------------------------------------------
#pragma once

#include <array>
#include <map>
#include <string>
#include <vector>

namespace kitspan::model {

constexpr int bands = 8;

// A curve sampled at rising x; the model interpolates between samples and
// refuses to extrapolate far outside them.
struct Curve {
    std::vector<double> x;
    std::vector<double> y;
};

// One band of the ring at one capacitor extreme
struct Band {
    Curve frequency;            // Hz against vctrl (V), at least 3 points
    double kvbp = 0;            // Hz/V from vbp alone, vbn held (positive: vbp up slows the ring)
    double c1 = 0;              // F, C1 with this band's segments on
};

// Everything the loop model takes from the block benches at one corner and
// one capacitor scale. Text form: one "name = value [value ...]" a line,
// '#' starts a comment; every key below must be present exactly once.
struct Parameters {
    std::string corner;         // corner = tt
    double cap_scale = 1;       // cap_scale = 1.2
    double vdd = 0.7;           // vdd = 0.665

    // detector driving the real pumps: charge per reference cycle against
    // phase error (fb late positive), into C1 and into the vbp node
    Curve charge_c1;            // charge_c1_phase_s, charge_c1_c
    Curve charge_vbp;           // charge_vbp_phase_s, charge_vbp_c

    // pump DC currents against vctrl, up held on and dn held on
    Curve pump1_up;             // pump_vctrl_v, pump1_up_a
    Curve pump1_dn;             // pump_vctrl_v, pump1_dn_a
    Curve pump2_up;             // pump_vctrl_v, pump2_up_a
    Curve pump2_dn;             // pump_vctrl_v, pump2_dn_a

    // filter and bias generator
    std::array<Band, bands> band;   // band0_vctrl_v, band0_frequency_hz, band0_kvbp_hz_per_v, band0_c1_f, ...
    double c1_leak = 0;         // c1_leak_a: net current from switched-off segments at vdd/2
    Curve vbp_resistance;       // vbp_resistance_vctrl_v, vbp_resistance_ohm: the vbp node's 1/gm against vctrl
    double vbp_pole = 0;        // vbp_pole_hz: pole of the vbp node with its load
    double replica_bw = 0;      // replica_bw_hz: vctrl to vbp through the replica loop

    // detector and divider timing
    double reset_pulse = 0;     // reset_pulse_s
    double narrow_window = 0;   // narrow_window_s: pulses shorter than this set narrow
    double divider_delay = 0;   // divider_delay_s: clock edge to fb edge

    // start-up pull
    double startup_level = 0;   // startup_level_v: vctrl after 64 cycles of hold, largest C1
    double startup_time = 0;    // startup_time_s: time to within 2 mV of that level
};

// Reads the text form; throws std::runtime_error naming the file and key on a
// missing, repeated, unknown or garbled entry.
Parameters read_parameters(const std::string& path);
void write_parameters(const Parameters& parameters, const std::string& path);

}  // namespace kitspan::model
