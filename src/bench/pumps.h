// ----------------------------------------------------------------------------
// pumps.h    detector and pumps over mismatch seeds
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <string>

#include "meas.h"
#include "session.h"

namespace kitspan::bench {

// One run of bench/pumps.sp, read over the reference period that starts a
// quarter period after the first reference edge and so holds the second
struct CycleCharge {
    double phase_error = 0;     // s, t_fb - t_ref at the detector's inputs, second edge
    double c1          = 0;     // C into vctrl over the period, leakage included
    double vbp         = 0;     // C into pump 2's held output over the period
    std::complex<double> vbp_at_reference;   // C, the same current's component at fref, phase from the second edge
    double leakage     = 0;     // A into vctrl at the operating point, pumps idle
};

// Fails unless the record holds exactly two rising edges of each input,
// reaches the end of the period, and carries i_c1 and i_vbp.
CycleCharge read_cycle(const meas::Table& data, double vdd);

// .nodeset lines from the .ic lines that ngspice's wrnodev writes. Text with
// no such line fails.
std::string nodeset_from(const std::string& node_voltages);

}  // namespace kitspan::bench
