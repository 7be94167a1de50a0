// ----------------------------------------------------------------------------
// pump_match.h    static phase error and reference spur of pump mismatch
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <vector>

namespace kitspan::model {

// Charge per reference cycle about zero phase error (fb late positive)
struct ChargeLine {
    double at_zero = 0;     // C at zero phase error
    double slope   = 0;     // C/s, negative: the pumps sink while fb is late
};

inline double charge_at(const ChargeLine& line, double error) { return line.at_zero + line.slope * error; }

// The line through two (error, charge) points. Errors less than 1 ps apart,
// or any input that is not a number, fail.
ChargeLine charge_line(double error_a, double charge_a, double error_b, double charge_b);

// In lock C1 takes no net charge over a reference cycle, so the loop settles
// at the error where pump 1's charge and the leakage over one period cancel:
//
//     Q1(0) + G1 phase_error + I_leak T = 0
//
// pump1.at_zero holds the pumps' pulses alone. A gain that is not negative
// or any input that is not a number fails.
double static_phase_error(const ChargeLine& pump1, double leakage, double period);

// Pump 2's current reaches vbp with a fundamental of 2 Q2 / T, where Q2 is
// the current's component at fref over one period (its net charge per cycle
// when the pulse and its tail are short against T). Through the vbp node's
// impedance Z at fref and the ring's gain from vbp it moves the output by
// kvbp |Z| 2 Q2 / T, and the FM index over fref has first sidebands at half
// of it:
//
//     spur = 20 log10(kvbp |Z(fref)| |Q2|)        (fref T = 1)
//
// charge in C, impedance in ohm at fref, kvbp in Hz/V at the output. No
// charge at all gives minus infinity. A negative impedance or gain, or any
// input that is not a number, fails.
double reference_spur_dbc(double charge, double impedance, double kvbp);

// The ring runs at about 1 / (R C), R set by vbp through the loads and C by
// the band, so the gain from vbp in proportion to the frequency is the same
// in every band. The gain at the carrier (Hz/V) then follows from any band's
// frequencies with vbp shifted either side (central difference over their
// mean). Frequencies that do not fall as vbp rises, or a shift that is not
// positive, fail.
double kvbp_at(double frequency_below, double frequency_above, double shift, double carrier);

// One mismatch seed's figures
struct SeedFigures {
    int seed = 0;
    double phase_error = 0;     // s
    double spur_dbc = 0;
};

// The seed with the largest static phase error in magnitude, and the seed
// with the highest spur; the first of equals. No seeds, or a figure that is
// not a number, fails.
std::size_t worst_phase_error(const std::vector<SeedFigures>& seeds);
std::size_t worst_spur(const std::vector<SeedFigures>& seeds);

}  // namespace kitspan::model
