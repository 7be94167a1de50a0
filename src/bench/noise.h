// ----------------------------------------------------------------------------
// noise.h    block noise shaped by the loop into jitter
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

// One run of bench/pump_noise.sp: each pump's output current noise with up
// and dn asserted, and the same with both idle (A/sqrt(Hz))
struct PumpNoise {
    std::vector<double> frequency;     // Hz
    std::vector<double> pump1;
    std::vector<double> pump2;
    std::vector<double> idle1;         // into vctrl, with C1's band switches and the start-up pull
    std::vector<double> idle2;         // into vbp
};

PumpNoise read_pump_noise(const meas::Table& data);

// Stages that bench/edge_noise.sp holds at their switching point, by the
// name of the node each one drives
extern const std::vector<std::string> edge_stages;

struct StageNoise {
    std::vector<double> density;       // A/sqrt(Hz) into the held output
    double current = 0;                // A at the hold
};

struct EdgeNoise {
    std::vector<double> frequency;     // Hz
    std::map<std::string, StageNoise> stages;
};

// Fails on a missing stage, a negative density or a stage without current
EdgeNoise read_edge_noise(const meas::Table& data);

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

// ----------------------------------------------------------------------------
// Output phase noise by source
// ----------------------------------------------------------------------------

// S_phi (rad^2/Hz, single-sided) that one source puts on clk_out at an
// offset in Hz
using PhaseDensity = std::function<double(double)>;

// Transfer from a source to the output, at a frequency in Hz
using Transfer = std::function<std::complex<double>(double)>;

// Integral of a density from low to high (Hz), trapezoids in log frequency
double band_variance(const PhaseDensity& density, double low, double high);

// Noise at vctrl (V/sqrt(Hz)) through the gain from vctrl (Hz/V) and 1 - H
PhaseDensity vctrl_phase(const std::vector<double>& frequency, const std::vector<double>& density, double gain,
                         const OpenLoop& open_loop);

// The free ring's S_phi (rad^2/Hz) through 1 - H
PhaseDensity ring_phase(const std::vector<double>& frequency, const std::vector<double>& density,
                        const OpenLoop& open_loop);

// A timing noise density (s^2/Hz) through a transfer, as phase at the carrier
PhaseDensity timing_phase(const std::vector<double>& frequency, const std::vector<double>& density,
                          const Transfer& transfer, double carrier);

// rms sum of the shares, each in s
double rms_sum(const std::vector<double>& shares);

// ----------------------------------------------------------------------------
// Pumps and edges
// ----------------------------------------------------------------------------

// Floor of a noise density between from and to (Hz), taken as its white
// level: above the flicker and below the nodes' own poles
double white_level(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to);

// The part of a noise density (A/sqrt(Hz)) that another, contained in it,
// leaves. A part over 2% above the whole at any point fails.
std::vector<double> less_density(const std::vector<double>& whole, const std::vector<double>& part);

// Mean over the cycle of a current noise (A/sqrt(Hz) in, A^2/Hz out) that
// flows for a share of every cycle. The white part scales with the share and
// the flicker above it, slow against the cycle, with its square.
std::vector<double> gated_density(const std::vector<double>& density, double white, double share);

// Time within [from, to] that a waveform spends above a level (or below it),
// crossings interpolated
double time_beyond(const std::vector<double>& time, const std::vector<double>& value, double level, bool above,
                   double from, double to);

// Timing noise (s^2/Hz) of an edge from its stage's current noise (A/sqrt(Hz)
// at the hold), the stage's current and the edge's slew at vdd/2. The white
// part is the charge gathered over the ramp to vdd/2, once per period. The
// flicker part moves the stage's delay with its current.
std::vector<double> edge_density(const std::vector<double>& density, double white, double current, double slew,
                                 double vdd, double period);

// Mean slew (V/s) of the edges of one direction through a level from `from`
// on, each from the two points around its crossing
double edge_slew(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                 double from);

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

// Peak-to-peak period jitter (s) at the carrier (Hz) for a sinusoidal supply
// of the given amplitude (V) at offset (Hz): the free ring's deviation
// (sensitivity in Hz/V) left by the loop's 1 - H
double ripple_period_pp(double sensitivity, double amplitude, double offset, const OpenLoop& open_loop,
                        double carrier);

}  // namespace kitspan::bench
