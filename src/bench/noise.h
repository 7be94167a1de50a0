// ----------------------------------------------------------------------------
// noise.h    bias noise shaped by the loop into jitter
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <functional>
#include <map>
#include <string>
#include <vector>

#include "meas.h"
#include "session.h"

namespace kitspan::bench {

// Device groups that bench/jitter.sp writes, in the order they are printed
extern const std::vector<std::string> noise_groups;

// One run of bench/jitter.sp: densities referred to vctrl (V/sqrt(Hz)) on
// the noise run's points, and the small-signal figures on the same points
struct BiasNoise {
    std::vector<double> frequency;                         // Hz
    std::vector<double> total;
    std::map<std::string, std::vector<double>> groups;     // every entry of noise_groups, and "other"
    std::vector<double> loop_gain;     // vctrl to the ring through the replica loop, 1 at the first point
    std::vector<double> impedance;     // ohm, the vbp node to pump 2's current
    double c1 = 0;                     // F at vctrl
    double gain_vbn = 0;               // dvbn/dvctrl at the first point
    double gain_vbp = 0;               // dvbp/dvctrl
    double pump1 = 0;                  // A, mean of up and down
    double pump2 = 0;                  // A
    double pump1_middle = 0;           // A, the same with vctrl at vdd/2
    double pump2_middle = 0;           // A
    double bias_current = 0;           // A from the bias generator's supply
};

// Fails on a missing column, a point that is not a number, a negative
// density, a scalar that changes along the table, a pump that gives no
// current, or a referral whose gain from vctrl is not 1.
BiasNoise read_noise(const meas::Table& data);

// Slope of charge per cycle against phase error (C/s), a least-squares line
// through every point. Fewer than three points, or all at one error, fail.
double charge_slope(const std::vector<double>& error, const std::vector<double>& charge);

// Open-loop gain at a frequency in Hz
using OpenLoop = std::function<std::complex<double>(double)>;

// Phase variance (rad^2) at the output from a density referred to vctrl
// (V/sqrt(Hz)), through the gain from vctrl (Hz/V) and the loop's 1 - H,
// from low to high (Hz). The density is interpolated log-log between its
// points, which must cover the band.
double phase_variance(const std::vector<double>& frequency, const std::vector<double>& density, double gain,
                      const OpenLoop& open_loop, double low, double high);

// rms jitter (s) at the carrier (Hz) for a phase variance
double rms_jitter(double variance, double carrier);

// Density at one frequency, log-log between the points around it
double density_at(const std::vector<double>& frequency, const std::vector<double>& density, double at);

}  // namespace kitspan::bench
