// ----------------------------------------------------------------------------
// response.h    linear loop analysis and step-response fit
// ----------------------------------------------------------------------------
#pragma once

#include <complex>
#include <vector>

#include "model/parameters.h"

namespace kitspan::model {

// Small-signal loop at lock, from the same figures that the event model runs on
struct Gains {
    int band = 0;
    int ratio = 16;
    double lock_error = 0;          // s, phase error where C1's charge per cycle cancels the leakage
    double vctrl = 0;               // V at lock
    double charge_slope_c1 = 0;     // C/s, charge per cycle into C1 against phase error
    double charge_slope_vbp = 0;    // C/s, the same into the vbp node
    double tuning_slope = 0;        // Hz/V, band's curve at vctrl
    double kvbp = 0;                // Hz/V
    double resistance = 0;          // Ohm, the vbp node's 1/gm at vctrl
    double c1 = 0;                  // F
    double proportional = 0;        // 1/s, K = -kvbp R dQvbp/de / N, R at vctrl
    double integral = 0;            // 1/s^2, Ki = (df/dv) (dQc1/de) / (N C1)
    double natural_frequency = 0;   // Hz, sqrt(Ki) / 2 pi
    double damping = 0;             // K / (2 sqrt(Ki))
};

// Charge slopes are least-squares lines through the samples this far either
// side of the lock error.
constexpr double charge_span = 10e-12;

Gains loop_gains(const Parameters& parameters, int band, int ratio);

// Open-loop gain at frequency (Hz), with the replica loop, the vbp pole, the
// detector's sampling delay of half a reference period and the divider delay
std::complex<double> open_loop(const Parameters& parameters, const Gains& gains, double frequency);

struct Response {
    Gains gains;
    double bandwidth = 0;           // Hz, -3 dB of reference phase to output phase
    double ref_over_bw = 0;
    double peaking_db = 0;
    double peak_frequency = 0;      // Hz
};

Response closed_loop(const Parameters& parameters, int band, int ratio);

// ----------------------------------------------------------------------------
// Second-order loop with a zero, in closed form
// ----------------------------------------------------------------------------

double second_order_bandwidth(double natural_frequency, double damping);
double second_order_peaking_db(double damping);

// Phase error left at time after a unit phase step
double second_order_step(double natural_frequency, double damping, double time);

// Phase error (s) at time after a unit step of the reference's frequency
// share, which is also the response to a preset offset of the integral path
double second_order_ramp(double natural_frequency, double damping, double time);

// Least-squares fit of step * second_order_step(k T) + offset to a per-cycle
// phase error list, the first entry taken at the step
struct StepFit {
    double natural_frequency = 0;   // Hz
    double damping = 0;
    double bandwidth = 0;           // Hz
    double step = 0;                // s
    double frequency_step = 0;      // share of the frequency, fb slow positive
    double offset = 0;              // s
    double rms_residual = 0;        // s
};

StepFit fit_step(const std::vector<double>& errors, double period);

// The same with frequency_step * second_order_ramp(k T) added, for a run
// that starts with both a phase and a frequency error
StepFit fit_frequency_step(const std::vector<double>& errors, double period);

// ----------------------------------------------------------------------------
// Gains of a short run, transistors or model alike
// ----------------------------------------------------------------------------

// Share of the phase error taken out in one reference cycle, 1 - a for the
// least-squares line e[k+1] = a e[k] + b through the run
double decay_gain(const std::vector<double>& errors);

// Least-squares slope of C1's step per cycle, vctrl[k+1] - vctrl[k], against
// the phase error e[k] of the pair in between (V per s of error); vctrl is
// taken at the reference edges
double integral_slope(const std::vector<double>& errors, const std::vector<double>& vctrl);

// Integral gain (1/s^2) from that slope and the oscillator's gain (Hz/V)
double integral_gain(double slope, double oscillator_gain, int ratio);

}  // namespace kitspan::model
