// ----------------------------------------------------------------------------
// ring_noise.h    free-running ring's phase noise at a lock point
// ----------------------------------------------------------------------------
#pragma once

#include <map>
#include <string>
#include <vector>

#include "lock_point.h"
#include "meas.h"
#include "session.h"

namespace kitspan::bench {

// Phase noise of the free-running ring at the clk_out buffer, from the
// impulse sensitivity of its nodes and its devices' noise at the cycle's
// bias points. An estimate: ngspice has no periodic noise analysis.
struct RingPhaseNoise {
    std::vector<double> frequency;      // Hz offset from the carrier, rising, 10 kHz to 125 MHz at least
    std::vector<double> density;        // rad^2/Hz, single-sided phase noise S_phi of the free ring
    std::map<std::string, std::vector<double>> groups;  // the same by device group, summing to density

    double period = 0;                  // s, the kicked run's, at the middle of its edges
    double ring_power = 0;              // W from the ring's own supply
    double isf_rms = 0;                 // rad/C, p1's impulse sensitivity over the cycle
    double isf_mean = 0;                // rad/C, its mean, which upconverts flicker
    double linearity = 0;               // rms sensitivity from -2q kicks over that from q, less 1
    double correlation = 0;             // of the -2q kicks' sensitivity with the q kicks' at the same phases
    double second_order = 0;            // response of either sign at q, over the rms linear response
    double floor = 0;                   // largest unkicked shift over the rms shift of the q kicks
    double symmetry = 0;                // cycles, worst node offset from its place in the ring
    double l_1mhz = 0;                  // dBc/Hz at 1 MHz offset
    double merit = 0;                   // dBc/Hz, L(1 MHz) - 20 log(f0/1 MHz) + 10 log(P/1 mW)
    double cpu_seconds = 0;             // ngspice CPU of every run above
};

RingPhaseNoise measure_ring_noise(Session& session, const LockPoint& point, double carrier);

// The figures above, and each group's L(1 MHz), as signoff reads them
void print_ring_noise(const RingPhaseNoise& noise);

// Device groups of the result, in the order they are printed
extern const std::vector<std::string> ring_noise_groups;

// ----------------------------------------------------------------------------
// Kicks
// ----------------------------------------------------------------------------

// One least-squares fit over every clk_out edge of the kicked run: a
// polynomial in the cycle count for the slow settling of the period, an
// offset for the falling edges, and one step in time at each kick. Edges
// within settle of a kick are left out while the ring's amplitude recovers.
struct ShiftFit {
    std::vector<double> shift;      // rad at each kick, positive when the edges come early
    double period = 0;              // s, at the middle of the fitted edges
    double residual = 0;            // s, rms of the fit's residuals
};

ShiftFit fit_shifts(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::vector<double>& kicks, double settle);

// Phase of a time in cycles from the last rising edge before it, 0 to 1
double cycle_phase(const std::vector<double>& rising, double time, double period);

// p1's sensitivity (rad/C) at rising phases of the cycle, periodic
struct Sensitivity {
    std::vector<double> phase;      // cycles, 0 to 1, rising
    std::vector<double> value;      // rad/C
};

// Linear between the measured phases, wrapping over the cycle's end
double sensitivity_at(const Sensitivity& isf, double phase);

// The sensitivity from two interleaved trains, kicks of q and of -2q, each
// spread evenly over the cycle. A response that grows as the charge squared
// shows as a difference of the trains' means, and is removed, taken as the
// same at every phase. The trains' rms values then give the linearity, and
// the -2q kicks against the q train at the same phases give the
// correlation, which a swapped sign turns negative.
struct KickSensitivity {
    Sensitivity isf;                // both trains, each kick over its own charge
    double linearity = 0;
    double correlation = 0;
    double second_order = 0;        // at q, over the rms sensitivity times q
};

KickSensitivity kick_sensitivity(const std::vector<double>& single_phase, const std::vector<double>& single,
                                 const std::vector<double>& doubled_phase, const std::vector<double>& doubled,
                                 double charge);

// ----------------------------------------------------------------------------
// Device noise
// ----------------------------------------------------------------------------

// One device's rate-of-phase noise at every bias point, (rad/s)^2/Hz, split
// into its channel flicker and the rest. sign holds the sign of the
// channel's transfer at each point. Its flicker counts weight times, since
// stage 1 stands for stages 1, 2 and 4 and stage 3 for stages 3 and 5;
// devices without a known sign are taken at the same sign over the cycle,
// which bounds their flicker from above.
struct DeviceNoise {
    std::string group;
    std::vector<std::vector<double>> white;     // [point][frequency]
    std::vector<std::vector<double>> flicker;   // [point][frequency]
    std::vector<double> sign;                   // [point], empty when not known
    double weight = 1;
};

// S_phi (rad^2/Hz) by group from the devices' noise at the bias points: the
// white part through its mean over the cycle, the flicker through the square
// of the mean of its signed root
RingPhaseNoise phase_noise(const std::vector<double>& frequency, const std::vector<DeviceNoise>& devices);

// One noise run of bench/ring_noise.sp: every device's output noise and its
// flicker part (V^2/Hz, the output being in rad/s), and the channel
// transfers of the tail and input devices of stages 1 and 3
struct NoisePoint {
    std::vector<double> frequency;
    std::map<std::string, std::vector<double>> total;     // by device, as ngspice names it
    std::map<std::string, std::vector<double>> flicker;
    std::map<std::string, double> transfer;               // tail1, in1p, in1n, tail3, in3p, in3n
};

// Fails on a missing column, a point that is not a number, falling
// frequencies, no devices, or devices that do not add up to the output.
NoisePoint read_noise_point(const meas::Table& data);

// Group of a device by its ngspice name, and for the tail, input and load
// devices of stages 1 and 3 the transfer that gives its sign ("" for others)
struct DeviceKind {
    std::string group;
    int stage = 0;                  // 1 to 5 for the delay stages' own devices
    std::string transfer;           // a noise run's transfer, or the held node of a load
};

DeviceKind device_kind(const std::string& name);

// L (dBc/Hz) from S_phi at one offset, and the figure of merit
double phase_noise_dbc(double density);
double figure_of_merit(double dbc, double carrier, double offset, double power);

}  // namespace kitspan::bench
