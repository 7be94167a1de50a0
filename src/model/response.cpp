// ----------------------------------------------------------------------------
// response.cpp    linear loop analysis and step-response fit
// ----------------------------------------------------------------------------
#include "model/response.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

#include "model/curve.h"
#include "model/loop.h"

namespace kitspan::model {

namespace {

constexpr double two_pi = 6.283185307179586;
const double half_power = 1 / std::sqrt(2.0);

// Phase error at which C1's charge per cycle cancels the leakage, the one
// nearest zero
double lock_error(const Parameters& p, double vctrl) {
    const double period = 1 / reference_frequency;
    auto net = [&](double e) { return charge_c1(p, e, vctrl) + p.c1_leak * period; };
    const int points = 4000;
    const double reach = period / 4;
    double best = std::numeric_limits<double>::infinity();
    for (int k = 0; k < points; ++k) {
        double low = -reach + 2 * reach * k / points, high = low + 2 * reach / points;
        double at_low = net(low), at_high = net(high);
        if (at_low == 0) high = low;
        else if ((at_low > 0) == (at_high > 0)) continue;
        for (int step = 0; step < 100 && high - low > 1e-18; ++step) {
            const double middle = 0.5 * (low + high), at_middle = net(middle);
            if ((at_middle > 0) == (at_low > 0)) low = middle, at_low = at_middle;
            else high = middle;
        }
        const double root = 0.5 * (low + high);
        if (std::fabs(root) < std::fabs(best)) best = root;
    }
    if (!std::isfinite(best)) throw std::domain_error("loop gains: pump 1 never cancels the C1 leakage within a quarter period");
    return best;
}

}  // namespace

// ----------------------------------------------------------------------------
// Gains at lock
// ----------------------------------------------------------------------------

Gains loop_gains(const Parameters& p, int band, int ratio) {
    if (band < 0 || band >= bands) throw std::invalid_argument("loop gains: band " + std::to_string(band));
    if (ratio < 2) throw std::invalid_argument("loop gains: ratio " + std::to_string(ratio));

    Gains g;
    g.band = band;
    g.ratio = ratio;
    g.kvbp = p.band[band].kvbp;

    // the lock error sets the vbp node's mean deviation, which moves the
    // vctrl that gives N fref, which scales the pumps
    g.vctrl = vctrl_for(p, band, ratio * reference_frequency);
    for (int pass = 0; pass < 4; ++pass) {
        g.lock_error = lock_error(p, g.vctrl);
        const double vbp_mean = vbp_resistance(p, g.vctrl) * charge_vbp(p, g.lock_error, g.vctrl) * reference_frequency;
        g.vctrl = vctrl_for(p, band, ratio * reference_frequency + g.kvbp * vbp_mean);
    }
    const double before = g.lock_error - charge_span, after = g.lock_error + charge_span;
    g.charge_slope_c1 = fitted_slope(p.charge_c1, before, after) * pump1_scale(p, g.vctrl);
    g.charge_slope_vbp = fitted_slope(p.charge_vbp, before, after) * pump2_scale(p, g.vctrl);
    g.tuning_slope = Spline(p.band[band].frequency).derivative(g.vctrl);
    g.c1 = p.band[band].c1;

    g.resistance = vbp_resistance(p, g.vctrl);
    g.proportional = -g.kvbp * g.resistance * g.charge_slope_vbp / ratio;
    g.integral = g.tuning_slope * g.charge_slope_c1 / (ratio * g.c1);
    if (!(g.integral > 0) || g.proportional < 0)
        throw std::domain_error("loop gains: the loop's feedback has the wrong sign in band " + std::to_string(band));
    g.natural_frequency = std::sqrt(g.integral) / two_pi;
    g.damping = g.proportional / (2 * std::sqrt(g.integral));
    return g;
}

// ----------------------------------------------------------------------------
// Transfer
// ----------------------------------------------------------------------------

std::complex<double> open_loop(const Parameters& p, const Gains& g, double frequency) {
    const std::complex<double> s(0, two_pi * frequency);
    const double replica = two_pi * p.replica_bw, vbp = two_pi * p.vbp_pole;
    const double delay = 0.5 / reference_frequency + p.divider_delay;
    const std::complex<double> integral_path = g.integral / (s * s) * replica / (s + replica);
    const std::complex<double> proportional_path = g.proportional / s * vbp / (s + vbp);
    return (integral_path + proportional_path) * std::exp(-s * delay);
}

Response closed_loop(const Parameters& p, int band, int ratio) {
    Response r;
    r.gains = loop_gains(p, band, ratio);
    auto closed = [&](double f) {
        const std::complex<double> g = open_loop(p, r.gains, f);
        return std::abs(g / (1.0 + g));
    };

    const double lowest = reference_frequency * 1e-5, highest = reference_frequency / 2;
    const int points = 6000;
    double peak = 0, previous = lowest;
    bool found = false;
    for (int k = 0; k <= points; ++k) {
        const double f = lowest * std::pow(highest / lowest, double(k) / points);
        const double magnitude = closed(f);
        if (magnitude > peak) peak = magnitude, r.peak_frequency = f;
        if (magnitude < half_power) {
            double low = previous, high = f;
            for (int step = 0; step < 100; ++step) {
                const double middle = std::sqrt(low * high);
                (closed(middle) < half_power ? high : low) = middle;
            }
            r.bandwidth = std::sqrt(low * high);
            found = true;
            break;
        }
        previous = f;
    }
    if (!found) throw std::domain_error("closed loop: no -3 dB point below half the reference frequency");
    r.ref_over_bw = reference_frequency / r.bandwidth;
    r.peaking_db = 20 * std::log10(std::max(peak, 1.0));
    return r;
}

// ----------------------------------------------------------------------------
// Second-order closed forms
// ----------------------------------------------------------------------------

double second_order_bandwidth(double natural_frequency, double damping) {
    const double a = 1 + 2 * damping * damping;
    return natural_frequency * std::sqrt(a + std::sqrt(a * a + 1));
}

// |H|^2 = (1 + 4 z^2 u^2) / ((1 - u^2)^2 + 4 z^2 u^2), u = w / wn, largest at
// u^2 = (sqrt(1 + 8 z^2) - 1) / (4 z^2)
double second_order_peaking_db(double damping) {
    const double z2 = damping * damping;
    const double u2 = (std::sqrt(1 + 8 * z2) - 1) / (4 * z2);
    const double top = 1 + 4 * z2 * u2, bottom = (1 - u2) * (1 - u2) + 4 * z2 * u2;
    return 10 * std::log10(top / bottom);
}

// E(s) / phase = s / (s^2 + 2 z wn s + wn^2), poles r1 and r2
double second_order_step(double natural_frequency, double damping, double time) {
    const double wn = two_pi * natural_frequency;
    if (std::fabs(damping - 1) < 1e-6) return (1 - wn * time) * std::exp(-wn * time);
    const std::complex<double> root = std::sqrt(std::complex<double>(damping * damping - 1, 0));
    const std::complex<double> r1 = wn * (-damping + root), r2 = wn * (-damping - root);
    return std::real((r1 * std::exp(r1 * time) - r2 * std::exp(r2 * time)) / (r1 - r2));
}

// E(s) / frequency share = 1 / (s^2 + 2 z wn s + wn^2)
double second_order_ramp(double natural_frequency, double damping, double time) {
    const double wn = two_pi * natural_frequency;
    if (std::fabs(damping - 1) < 1e-6) return time * std::exp(-wn * time);
    const std::complex<double> root = std::sqrt(std::complex<double>(damping * damping - 1, 0));
    const std::complex<double> r1 = wn * (-damping + root), r2 = wn * (-damping - root);
    return std::real((std::exp(r1 * time) - std::exp(r2 * time)) / (r1 - r2));
}

// ----------------------------------------------------------------------------
// Step fit
// ----------------------------------------------------------------------------

namespace {

// Least squares of the amplitudes for given shapes, by the normal equations
// (two or three unknowns, solved by Gaussian elimination)
bool amplitudes(const std::vector<std::vector<double>>& shapes, const std::vector<double>& errors,
                std::vector<double>& solved) {
    const std::size_t m = shapes.size();
    std::vector<std::vector<double>> a(m, std::vector<double>(m + 1, 0.0));
    for (std::size_t i = 0; i < m; ++i) {
        for (std::size_t j = 0; j < m; ++j)
            for (std::size_t k = 0; k < errors.size(); ++k) a[i][j] += shapes[i][k] * shapes[j][k];
        for (std::size_t k = 0; k < errors.size(); ++k) a[i][m] += shapes[i][k] * errors[k];
    }
    double scale = 0;
    for (std::size_t i = 0; i < m; ++i) scale = std::max(scale, std::fabs(a[i][i]));
    for (std::size_t col = 0; col < m; ++col) {
        std::size_t pivot = col;
        for (std::size_t row = col + 1; row < m; ++row)
            if (std::fabs(a[row][col]) > std::fabs(a[pivot][col])) pivot = row;
        if (!(std::fabs(a[pivot][col]) > 1e-12 * scale)) return false;
        std::swap(a[col], a[pivot]);
        for (std::size_t row = 0; row < m; ++row) {
            if (row == col) continue;
            const double factor = a[row][col] / a[col][col];
            for (std::size_t j = col; j <= m; ++j) a[row][j] -= factor * a[col][j];
        }
    }
    solved.assign(m, 0.0);
    for (std::size_t i = 0; i < m; ++i) solved[i] = a[i][m] / a[i][i];
    return true;
}

StepFit fit_response(const std::vector<double>& errors, double period, bool with_ramp) {
    if (errors.size() < 8) throw std::invalid_argument("step fit: at least 8 cycles needed");
    if (!(period > 0)) throw std::invalid_argument("step fit: period must be positive");
    for (double e : errors)
        if (!std::isfinite(e)) throw std::invalid_argument("step fit: a phase error is not finite");

    // amplitudes by linear least squares for each natural frequency and damping
    auto solve = [&](double log_wn_t, double log_damping, StepFit* fit) {
        const double fn = std::exp(log_wn_t) / (two_pi * period), damping = std::exp(log_damping);
        std::vector<std::vector<double>> shapes(with_ramp ? 3 : 2, std::vector<double>(errors.size(), 1.0));
        for (std::size_t k = 0; k < errors.size(); ++k) {
            shapes[0][k] = second_order_step(fn, damping, double(k) * period);
            if (with_ramp) shapes[2][k] = second_order_ramp(fn, damping, double(k) * period) / period;
        }
        std::vector<double> solved;
        if (!amplitudes(shapes, errors, solved)) return std::numeric_limits<double>::infinity();
        double sum = 0;
        for (std::size_t k = 0; k < errors.size(); ++k) {
            double miss = errors[k];
            for (std::size_t i = 0; i < shapes.size(); ++i) miss -= solved[i] * shapes[i][k];
            sum += miss * miss;
        }
        if (fit) {
            fit->natural_frequency = fn;
            fit->damping = damping;
            fit->bandwidth = second_order_bandwidth(fn, damping);
            fit->step = solved[0];
            fit->offset = solved[1];
            fit->frequency_step = with_ramp ? solved[2] / period : 0;
            fit->rms_residual = std::sqrt(sum / double(errors.size()));
        }
        return sum;
    };

    // coarse grid, then Nelder-Mead on the logarithms
    std::array<double, 2> best{0, 0};
    double best_sum = std::numeric_limits<double>::infinity();
    for (int i = 0; i <= 48; ++i)
        for (int j = 0; j <= 40; ++j) {
            const std::array<double, 2> point{std::log(1e-3) + i * std::log(1e3) / 48, std::log(0.1) + j * std::log(300.0) / 40};
            const double sum = solve(point[0], point[1], nullptr);
            if (sum < best_sum) best_sum = sum, best = point;
        }

    std::array<std::array<double, 2>, 3> simplex{best, best, best};
    simplex[1][0] += 0.05;
    simplex[2][1] += 0.05;
    std::array<double, 3> sums;
    for (int k = 0; k < 3; ++k) sums[k] = solve(simplex[k][0], simplex[k][1], nullptr);
    for (int iteration = 0; iteration < 2000; ++iteration) {
        std::array<int, 3> order{0, 1, 2};
        std::sort(order.begin(), order.end(), [&](int a, int b) { return sums[a] < sums[b]; });
        const auto low = simplex[order[0]], middle = simplex[order[1]], high = simplex[order[2]];
        if (std::fabs(sums[order[2]] - sums[order[0]]) <= 1e-15 * (sums[order[0]] + 1e-60) &&
            std::hypot(high[0] - low[0], high[1] - low[1]) < 1e-10)
            break;
        const std::array<double, 2> centre{0.5 * (low[0] + middle[0]), 0.5 * (low[1] + middle[1])};
        auto along = [&](double t) {
            return std::array<double, 2>{centre[0] + t * (high[0] - centre[0]), centre[1] + t * (high[1] - centre[1])};
        };
        const auto reflected = along(-1);
        const double at_reflected = solve(reflected[0], reflected[1], nullptr);
        if (at_reflected < sums[order[0]]) {
            const auto expanded = along(-2);
            const double at_expanded = solve(expanded[0], expanded[1], nullptr);
            if (at_expanded < at_reflected) simplex[order[2]] = expanded, sums[order[2]] = at_expanded;
            else simplex[order[2]] = reflected, sums[order[2]] = at_reflected;
        } else if (at_reflected < sums[order[1]]) {
            simplex[order[2]] = reflected, sums[order[2]] = at_reflected;
        } else {
            const auto contracted = along(0.5);
            const double at_contracted = solve(contracted[0], contracted[1], nullptr);
            if (at_contracted < sums[order[2]]) {
                simplex[order[2]] = contracted, sums[order[2]] = at_contracted;
            } else {
                for (int k : {order[1], order[2]}) {
                    simplex[k] = {0.5 * (simplex[k][0] + low[0]), 0.5 * (simplex[k][1] + low[1])};
                    sums[k] = solve(simplex[k][0], simplex[k][1], nullptr);
                }
            }
        }
    }

    const int winner = int(std::min_element(sums.begin(), sums.end()) - sums.begin());
    StepFit fit;
    solve(simplex[winner][0], simplex[winner][1], &fit);
    return fit;
}

}  // namespace

StepFit fit_step(const std::vector<double>& errors, double period) {
    return fit_response(errors, period, false);
}

StepFit fit_frequency_step(const std::vector<double>& errors, double period) {
    return fit_response(errors, period, true);
}


// ----------------------------------------------------------------------------
// Gains of a short run
// ----------------------------------------------------------------------------

namespace {

constexpr std::size_t fewest_cycles = 4;

// slope of the least-squares line through (x, y)
double line_slope(const std::vector<double>& x, const std::vector<double>& y, const char* what) {
    const double n = double(x.size());
    double sx = 0, sy = 0, sxx = 0, sxy = 0;
    for (std::size_t k = 0; k < x.size(); ++k) {
        if (!std::isfinite(x[k]) || !std::isfinite(y[k])) throw std::invalid_argument(std::string(what) + ": a value is not finite");
        sx += x[k], sy += y[k], sxx += x[k] * x[k], sxy += x[k] * y[k];
    }
    const double spread = n * sxx - sx * sx;
    if (!(spread > 1e-12 * n * sxx)) throw std::invalid_argument(std::string(what) + ": the phase error does not change");
    return (n * sxy - sx * sy) / spread;
}

}  // namespace

double decay_gain(const std::vector<double>& errors) {
    if (errors.size() < fewest_cycles) throw std::invalid_argument("decay gain: at least 4 cycles needed");
    std::vector<double> now(errors.begin(), errors.end() - 1), next(errors.begin() + 1, errors.end());
    return 1 - line_slope(now, next, "decay gain");
}

double integral_slope(const std::vector<double>& errors, const std::vector<double>& vctrl) {
    if (errors.size() != vctrl.size()) throw std::invalid_argument("integral slope: one vctrl for each cycle needed");
    if (errors.size() < fewest_cycles) throw std::invalid_argument("integral slope: at least 4 cycles needed");
    std::vector<double> error(errors.begin(), errors.end() - 1), step;
    for (std::size_t k = 0; k + 1 < vctrl.size(); ++k) step.push_back(vctrl[k + 1] - vctrl[k]);
    return line_slope(error, step, "integral slope");
}

double integral_gain(double slope, double oscillator_gain, int ratio) {
    if (ratio < 2) throw std::invalid_argument("integral gain: ratio " + std::to_string(ratio));
    if (!std::isfinite(slope) || !std::isfinite(oscillator_gain)) throw std::invalid_argument("integral gain: a gain is not finite");
    return oscillator_gain * slope / ratio;
}

}  // namespace kitspan::model
