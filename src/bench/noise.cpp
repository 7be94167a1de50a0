// ----------------------------------------------------------------------------
// noise.cpp    block noise shaped by the loop into jitter
// ----------------------------------------------------------------------------
#include "noise.h"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace kitspan::bench {

const std::vector<std::string> noise_groups = {"replica", "amplifier", "buffer", "startup", "pump2"};

const std::vector<std::string> edge_stages = {"refin", "upbint", "up",    "dnbint", "dnint",  "dnb",
                                              "fbn",   "fb",     "ampa",  "resta",  "drivea", "out"};

namespace {

constexpr double two_pi = 6.283185307179586;
constexpr int fine_points = 200;   // a decade, for the integration

const std::vector<double>& column(const meas::Table& data, const std::string& name) {
    if (!data.has(name)) throw Failure("jitter: the noise run wrote no " + name);
    const auto& values = data.column(name);
    for (double value : values)
        if (!std::isfinite(value)) throw Failure("jitter: " + name + " holds a point that is not a number");
    return values;
}

double scalar(const meas::Table& data, const std::string& name) {
    const auto& values = column(data, name);
    for (double value : values)
        if (value != values.front()) throw Failure("jitter: " + name + " changes along the table");
    return values.front();
}

std::vector<double> densities(const meas::Table& data, const std::string& name) {
    const auto& values = column(data, name);
    for (double value : values)
        if (value < 0) throw Failure("jitter: " + name + " has a negative density");
    return values;
}

std::vector<double> rising_frequency(const meas::Table& data) {
    if (data.columns.empty() || data.rows() < 3) throw Failure("jitter: the noise run wrote fewer than three points");
    const auto& frequency = data.columns.at(0);
    for (size_t k = 0; k < frequency.size(); ++k)
        if (!(frequency[k] > 0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            throw Failure("jitter: the noise run's frequencies do not rise");
    return frequency;
}

// A density on rising frequencies, checked once where it is shaped
void check_density(const std::vector<double>& frequency, const std::vector<double>& density) {
    if (frequency.size() != density.size() || frequency.size() < 2)
        throw Failure("jitter: density and frequency differ in length");
    for (size_t k = 0; k < frequency.size(); ++k) {
        if (!(frequency[k] > 0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            throw Failure("jitter: the density's frequencies do not rise");
        if (!(density[k] >= 0) || !std::isfinite(density[k])) throw Failure("jitter: a density is negative or not a number");
    }
}

}  // namespace

BiasNoise read_noise(const meas::Table& data) {
    BiasNoise noise;
    noise.frequency = rising_frequency(data);

    noise.total = densities(data, "total");
    std::vector<double> rest(noise.total.size());
    for (size_t k = 0; k < rest.size(); ++k) rest[k] = noise.total[k] * noise.total[k];
    for (const std::string& group : noise_groups) {
        noise.groups[group] = densities(data, group);
        for (size_t k = 0; k < rest.size(); ++k) rest[k] -= noise.groups[group][k] * noise.groups[group][k];
    }

    // what the groups leave out, rounding below zero held at zero
    auto& other = noise.groups["other"];
    for (size_t k = 0; k < rest.size(); ++k) {
        if (rest[k] < -1e-6 * noise.total[k] * noise.total[k])
            throw Failure("jitter: the groups hold more noise than the total");
        other.push_back(std::sqrt(std::max(0.0, rest[k])));
    }

    noise.loop_gain = column(data, "loop_gain");
    noise.impedance = column(data, "impedance");
    if (std::fabs(noise.loop_gain.front() - 1) > 0.01) {
        char text[120];
        std::snprintf(text, sizeof text, "jitter: vctrl reaches the referred output at %.4g, not 1",
                      noise.loop_gain.front());
        throw Failure(text);
    }
    noise.c1 = scalar(data, "c1");
    noise.gain_vbn = scalar(data, "gain_vbn");
    noise.gain_vbp = scalar(data, "gain_vbp");
    noise.bias_current = scalar(data, "bias_current");
    const double up1 = scalar(data, "up1"), dn1 = scalar(data, "dn1");
    const double up2 = scalar(data, "up2"), dn2 = scalar(data, "dn2");
    if (!(up1 > 0 && dn1 > 0 && up2 > 0 && dn2 > 0)) throw Failure("jitter: a pump gives no current at the lock point");
    noise.pump1 = 0.5 * (up1 + dn1);
    noise.pump2 = 0.5 * (up2 + dn2);
    const double up1m = scalar(data, "up1m"), dn1m = scalar(data, "dn1m");
    const double up2m = scalar(data, "up2m"), dn2m = scalar(data, "dn2m");
    if (!(up1m > 0 && dn1m > 0 && up2m > 0 && dn2m > 0)) throw Failure("jitter: a pump gives no current at vdd/2");
    noise.pump1_middle = 0.5 * (up1m + dn1m);
    noise.pump2_middle = 0.5 * (up2m + dn2m);
    if (!(noise.c1 > 0 && noise.c1 < 1e-9)) throw Failure("jitter: C1 is not between 0 and 1 nF");
    if (!(noise.impedance.front() > 0)) throw Failure("jitter: the vbp node shows no impedance");
    if (!(noise.bias_current > 0)) throw Failure("jitter: the bias generator draws no current");
    return noise;
}

double density_at(const std::vector<double>& frequency, const std::vector<double>& density, double at) {
    if (frequency.size() < 2 || frequency.size() != density.size()) throw Failure("jitter: no density to read");
    if (!(at >= frequency.front() * (1 - 1e-9) && at <= frequency.back() * (1 + 1e-9)))
        throw Failure("jitter: the density does not reach " + std::to_string(at) + " Hz");
    size_t k = std::upper_bound(frequency.begin(), frequency.end(), at) - frequency.begin();
    k = std::clamp<size_t>(k, 1, frequency.size() - 1);
    const double low = density[k - 1], high = density[k];
    const double share = std::log(at / frequency[k - 1]) / std::log(frequency[k] / frequency[k - 1]);
    if (low <= 0 || high <= 0) return low + share * (high - low);
    return low * std::pow(high / low, share);
}

double charge_slope(const std::vector<double>& error, const std::vector<double>& charge) {
    if (error.size() != charge.size() || error.size() < 3) throw Failure("jitter: fewer than three charges to fit");
    double n = 0, sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (size_t k = 0; k < error.size(); ++k) {
        if (!std::isfinite(error[k]) || !std::isfinite(charge[k])) throw Failure("jitter: a charge or error is not a number");
        n += 1;
        sx += error[k];
        sy += charge[k];
        sxx += error[k] * error[k];
        sxy += error[k] * charge[k];
    }
    const double spread = n * sxx - sx * sx;
    if (!(spread > 0)) throw Failure("jitter: every charge at one phase error");
    return (n * sxy - sx * sy) / spread;
}

double phase_variance(const std::vector<double>& frequency, const std::vector<double>& density, double gain,
                      const OpenLoop& open_loop, double low, double high) {
    return band_variance(vctrl_phase(frequency, density, gain, open_loop), low, high);
}

double rms_jitter(double variance, double carrier) {
    if (!(variance >= 0) || !(carrier > 0)) throw Failure("jitter: no phase variance or carrier");
    return std::sqrt(variance) / (two_pi * carrier);
}

PumpNoise read_pump_noise(const meas::Table& data) {
    PumpNoise noise;
    noise.frequency = rising_frequency(data);
    noise.pump1 = densities(data, "pump1");
    noise.pump2 = densities(data, "pump2");
    noise.idle1 = densities(data, "idle1");
    noise.idle2 = densities(data, "idle2");
    return noise;
}

EdgeNoise read_edge_noise(const meas::Table& data) {
    EdgeNoise noise;
    noise.frequency = rising_frequency(data);
    for (const std::string& stage : edge_stages) {
        StageNoise& entry = noise.stages[stage];
        entry.density = densities(data, stage);
        entry.current = scalar(data, "i_" + stage);
        if (!(entry.current > 0)) throw Failure("jitter: the " + stage + " stage carries no current at its hold");
    }
    return noise;
}

// ----------------------------------------------------------------------------
// Output phase noise by source
// ----------------------------------------------------------------------------

// Trapezoids in log frequency on a fine grid
double band_variance(const PhaseDensity& density, double low, double high) {
    if (!(low > 0 && high > low)) throw Failure("jitter: no band to integrate");
    const int steps = std::max(2, int(std::ceil(fine_points * std::log10(high / low))));
    double sum = 0, previous = 0;
    for (int k = 0; k <= steps; ++k) {
        const double f = low * std::pow(high / low, double(k) / steps);
        const double value = density(f);
        if (!(value >= 0) || !std::isfinite(value)) throw Failure("jitter: a phase density is negative or not a number");
        const double point = value * f;
        if (k > 0) sum += 0.5 * (point + previous);
        previous = point;
    }
    return sum * std::log(high / low) / steps;
}

// The output phase moves as gain times the density over f, and the loop
// leaves 1/(1 + G) of it.
PhaseDensity vctrl_phase(const std::vector<double>& frequency, const std::vector<double>& density, double gain,
                         const OpenLoop& open_loop) {
    check_density(frequency, density);
    if (!(gain > 0) || !std::isfinite(gain)) throw Failure("jitter: the gain from vctrl is not a positive number");
    return [=](double f) {
        const double referred = gain * density_at(frequency, density, f) / f;
        const double rejection = std::norm(1.0 / (1.0 + open_loop(f)));
        if (!std::isfinite(rejection)) throw Failure("jitter: the loop's 1 - H is not a number");
        return referred * referred * rejection;
    };
}

PhaseDensity ring_phase(const std::vector<double>& frequency, const std::vector<double>& density,
                        const OpenLoop& open_loop) {
    check_density(frequency, density);
    return [=](double f) {
        const double rejection = std::norm(1.0 / (1.0 + open_loop(f)));
        if (!std::isfinite(rejection)) throw Failure("jitter: the loop's 1 - H is not a number");
        return density_at(frequency, density, f) * rejection;
    };
}

PhaseDensity timing_phase(const std::vector<double>& frequency, const std::vector<double>& density,
                          const Transfer& transfer, double carrier) {
    check_density(frequency, density);
    if (!(carrier > 0)) throw Failure("jitter: no carrier");
    return [=](double f) {
        const double gain = std::norm(transfer(f));
        if (!std::isfinite(gain)) throw Failure("jitter: a transfer to the output is not a number");
        const double omega = two_pi * carrier;
        return omega * omega * density_at(frequency, density, f) * gain;
    };
}

double rms_sum(const std::vector<double>& shares) {
    if (shares.empty()) throw Failure("jitter: no shares to sum");
    double sum = 0;
    for (double share : shares) {
        if (!(share >= 0) || !std::isfinite(share)) throw Failure("jitter: a share is negative or not a number");
        sum += share * share;
    }
    return std::sqrt(sum);
}

// ----------------------------------------------------------------------------
// Pumps and edges
// ----------------------------------------------------------------------------

double white_level(const std::vector<double>& frequency, const std::vector<double>& density, double from, double to) {
    check_density(frequency, density);
    double floor = HUGE_VAL;
    for (size_t k = 0; k < frequency.size(); ++k)
        if (frequency[k] >= from && frequency[k] <= to) floor = std::min(floor, density[k]);
    if (!std::isfinite(floor) || !(floor > 0)) throw Failure("jitter: no white level between the given frequencies");
    return floor;
}

std::vector<double> less_density(const std::vector<double>& whole, const std::vector<double>& part) {
    if (whole.size() != part.size() || whole.empty()) throw Failure("jitter: two densities differ in length");
    std::vector<double> result;
    for (size_t k = 0; k < whole.size(); ++k) {
        if (!(whole[k] >= 0 && part[k] >= 0) || !std::isfinite(whole[k]) || !std::isfinite(part[k]))
            throw Failure("jitter: a density is negative or not a number");
        if (part[k] > 1.02 * whole[k]) throw Failure("jitter: a part of a noise density exceeds the whole");
        result.push_back(std::sqrt(std::max(0.0, whole[k] * whole[k] - part[k] * part[k])));
    }
    return result;
}

std::vector<double> gated_density(const std::vector<double>& density, double white, double share) {
    if (!(share > 0 && share <= 1)) throw Failure("jitter: a conduction share outside 0 to 1");
    if (!(white > 0) || !std::isfinite(white)) throw Failure("jitter: no white level");
    std::vector<double> result;
    for (double value : density) {
        if (!(value >= 0) || !std::isfinite(value)) throw Failure("jitter: a density is negative or not a number");
        const double flicker = std::max(0.0, value * value - white * white);
        result.push_back(share * white * white + share * share * flicker);
    }
    return result;
}

double time_beyond(const std::vector<double>& time, const std::vector<double>& value, double level, bool above,
                   double from, double to) {
    if (time.size() != value.size() || time.size() < 2) throw Failure("jitter: a waveform and its time differ in length");
    if (!(from >= time.front() && to <= time.back() && to > from))
        throw Failure("jitter: the interval lies outside the waveform");
    auto beyond = [&](double v) { return above ? v - level : level - v; };
    double sum = 0;
    for (size_t k = 1; k < time.size(); ++k) {
        const double t0 = std::max(time[k - 1], from), t1 = std::min(time[k], to);
        if (!(t1 > t0)) continue;
        if (!std::isfinite(value[k - 1]) || !std::isfinite(value[k])) throw Failure("jitter: a waveform point is not a number");

        // both ends of the piece inside the interval, on the straight line
        const double span = time[k] - time[k - 1];
        const double a = beyond(value[k - 1] + (value[k] - value[k - 1]) * (t0 - time[k - 1]) / span);
        const double b = beyond(value[k - 1] + (value[k] - value[k - 1]) * (t1 - time[k - 1]) / span);
        if (a >= 0 && b >= 0) sum += t1 - t0;
        else if (a > 0 || b > 0) sum += (t1 - t0) * std::max(a, b) / std::fabs(b - a);
    }
    return sum;
}

std::vector<double> edge_density(const std::vector<double>& density, double white, double current, double slew,
                                 double vdd, double period) {
    if (!(current > 0) || !(slew > 0) || !(vdd > 0) || !(period > 0))
        throw Failure("jitter: an edge needs a current, a slew, a supply and a period");
    if (!(white > 0) || !std::isfinite(white)) throw Failure("jitter: no white level");
    const double ramp = 0.5 * vdd / slew;
    std::vector<double> result;
    for (double value : density) {
        if (!(value >= 0) || !std::isfinite(value)) throw Failure("jitter: a density is negative or not a number");
        const double flicker = std::max(0.0, value * value - white * white);
        result.push_back((white * white * ramp * period + flicker * ramp * ramp) / (current * current));
    }
    return result;
}

double edge_slew(const std::vector<double>& time, const std::vector<double>& value, double level, bool rising,
                 double from) {
    if (time.size() != value.size() || time.size() < 2) throw Failure("jitter: a waveform and its time differ in length");
    double sum = 0;
    int count = 0;
    for (size_t k = 1; k < time.size(); ++k) {
        if (time[k] < from) continue;
        const bool crossed = rising ? value[k - 1] < level && value[k] >= level : value[k - 1] > level && value[k] <= level;
        if (!crossed) continue;
        const double slope = (value[k] - value[k - 1]) / (time[k] - time[k - 1]);
        if (!std::isfinite(slope)) throw Failure("jitter: a waveform point is not a number");
        sum += std::fabs(slope);
        ++count;
    }
    if (count == 0) throw Failure("jitter: no edge of the expected direction in the run");
    return sum / count;
}

// ----------------------------------------------------------------------------
// Supply ripple
// ----------------------------------------------------------------------------

double ripple_period_pp(double sensitivity, double amplitude, double offset, const OpenLoop& open_loop,
                        double carrier) {
    if (!std::isfinite(sensitivity) || !(amplitude > 0) || !(offset > 0) || !(carrier > 0))
        throw Failure("jitter: the ripple needs a sensitivity, an amplitude, an offset and a carrier");
    const double rejection = std::abs(1.0 / (1.0 + open_loop(offset)));
    if (!std::isfinite(rejection)) throw Failure("jitter: the loop's 1 - H is not a number");
    const double deviation = std::fabs(sensitivity) * amplitude * rejection;
    return 2 * deviation / (carrier * carrier);
}

}  // namespace kitspan::bench
