// ----------------------------------------------------------------------------
// loop.cpp    event-driven model of the kitspan loop
// ----------------------------------------------------------------------------
#include "model/loop.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>
#include <string>

namespace kitspan::model {

namespace {

constexpr double two_pi = 6.283185307179586;
constexpr double never = std::numeric_limits<double>::infinity();
constexpr double hold_residue = 2e-3;      // V, the start-up pull's settling criterion
constexpr double time_resolution = 1e-18;  // s

class FixedController : public Controller {
public:
    explicit FixedController(const Controls& controls) : controls_(controls) {}
    void reference_edge(bool) override {}
    void feedback_edge() override {}
    Controls controls() const override { return controls_; }

private:
    Controls controls_;
};

// integral of exp(-rate s) over [0, t]
double decay_integral(double rate, double t) {
    return rate == 0 ? t : -std::expm1(-rate * t) / rate;
}

// A pump with no DC current at vdd/2 (a plant with its pumps removed) leaves
// the charge curve unscaled.
double pump_scale(const Parameters& p, const Curve& up, const Curve& dn, double vctrl) {
    const double at_bench = pump_current(up, dn, p.vdd / 2);
    return at_bench > 0 ? pump_current(up, dn, vctrl) / at_bench : 1.0;
}

}  // namespace

double vctrl_for(const Parameters& parameters, int band, double frequency) {
    if (band < 0 || band >= bands) throw std::invalid_argument("vctrl_for: band " + std::to_string(band));
    const Spline tuning(parameters.band[band].frequency);
    const double margin = (tuning.high() - tuning.low()) / 4;
    try {
        return tuning.solve(frequency, tuning.low() - margin, tuning.high() + margin);
    } catch (const std::domain_error&) {
        throw std::domain_error("band " + std::to_string(band) + " does not reach " +
                                std::to_string(frequency / 1e9) + " GHz inside its tuning curve");
    }
}

double pump1_scale(const Parameters& p, double vctrl) {
    return pump_scale(p, p.pump1_up, p.pump1_dn, vctrl);
}

double pump2_scale(const Parameters& p, double vctrl) {
    return pump_scale(p, p.pump2_up, p.pump2_dn, vctrl);
}

double vbp_resistance(const Parameters& p, double vctrl) {
    const Curve& curve = p.vbp_resistance;
    if (curve.y.empty()) throw std::invalid_argument("vbp resistance: no level measured");
    const double r = curve.y.size() == 1 ? curve.y.front() : interpolate(curve, std::clamp(vctrl, curve.x.front(), curve.x.back()));
    if (!(r > 0)) throw std::domain_error("vbp resistance: none left at vctrl " + std::to_string(vctrl) + " V");
    return r;
}

double charge_c1(const Parameters& p, double error, double vctrl) {
    return interpolate(p.charge_c1, error) * pump1_scale(p, vctrl);
}

double charge_vbp(const Parameters& p, double error, double vctrl) {
    return interpolate(p.charge_vbp, error) * pump2_scale(p, vctrl);
}

// ----------------------------------------------------------------------------
// Start
// ----------------------------------------------------------------------------

Loop::Loop(const Parameters& parameters, Controller& controller)
    : Loop(parameters, controller, parameters.startup_level) {}

Loop::Loop(const Parameters& parameters, Controller& controller, double vctrl)
    : parameters_(parameters), controller_(&controller) {
    state_.vctrl = state_.replica = vctrl;
    begin(0);
}

// The ring is placed so that its terminal count falls divider_delay before
// the first fb edge, which then lands phase_error after the reference edge
// at time zero.
Loop::Loop(const Parameters& parameters, const Start& start) : parameters_(parameters) {
    Controls controls;
    controls.hold = false;
    controls.enable = true;
    controls.band = start.band;
    controls.ratio = start.ratio;
    fixed_ = std::make_unique<FixedController>(controls);
    controller_ = fixed_.get();
    if (!(std::fabs(start.phase_error) < period_ / 2))
        throw std::invalid_argument("loop start: phase error must lie within half a reference period");

    state_.vctrl = state_.replica = start.vctrl;
    const double count_time = start.phase_error - parameters_.divider_delay;
    const double start_time = std::min(-period_ / 2, count_time - period_ / 4);
    begin(start_time);
    state_.phase = count_target_ - frequency() * (count_time - start_time);
    if (state_.phase < 0) throw std::invalid_argument("loop start: ring too fast for the requested phase error");
}

Loop::~Loop() = default;

void Loop::begin(double start_time) {
    const Parameters& p = parameters_;
    largest_c1_ = 0;
    for (const Band& band : p.band) largest_c1_ = std::max(largest_c1_, band.c1);
    const double swing = std::max(p.startup_level, p.vdd - p.startup_level);
    pull_time_ = p.startup_time / std::max(1.0, std::log(swing / hold_residue));
    vbp_capacitance_ = 1 / (two_pi * p.vbp_pole * vbp_resistance(p, state_.replica));

    now_ = start_time;
    first_reference_ = 0;
    next_reference_ = 0;
    controls_.band = -1;
    apply(controller_->controls());
    count_target_ = controls_.ratio;
}

// ----------------------------------------------------------------------------
// Controls
// ----------------------------------------------------------------------------

void Loop::apply(const Controls& controls) {
    if (controls.band < 0 || controls.band >= bands)
        throw std::out_of_range("loop: band " + std::to_string(controls.band) + " from the controller");
    if (controls.ratio < 2) throw std::out_of_range("loop: ratio " + std::to_string(controls.ratio) + " from the controller");

    if (controls.band != controls_.band) {
        const Band& band = parameters_.band[controls.band];
        tuning_ = Spline(band.frequency);
        c1_ = band.c1;
        kvbp_ = band.kvbp;
        const double margin = (tuning_.high() - tuning_.low()) / 4;
        vctrl_low_ = std::max(0.0, tuning_.low() - margin);
        vctrl_high_ = std::min(parameters_.vdd, tuning_.high() + margin);
    }

    // pumps switched off mid-pair drop the rest of the pair's charge
    if (!controls.enable && pair_enabled_) {
        pair_enabled_ = false;
        current_c1_ = current_vbp_ = 0;
    }
    controls_ = controls;
}

// ----------------------------------------------------------------------------
// Closed-form plant between events
// ----------------------------------------------------------------------------

Loop::Drive Loop::drive() const {
    return {parameters_.c1_leak + current_c1_, current_vbp_, controls_.hold};
}

// C1 integrates the pumps and leakage and, with hold, relaxes to the
// start-up level. The replica loop follows C1 as a first-order lag, the vbp
// node is 1/gm with its own pole, and the ring's phase integrates the
// tuning curve (linearised at the interval's start) less kvbp times vbp.
Loop::State Loop::advance(const State& from, double span, const Drive& drive) const {
    const Parameters& p = parameters_;
    const double pull = drive.hold ? 1 / (pull_time_ * c1_ / largest_c1_) : 0;
    const double slew = drive.c1 / c1_ + (drive.hold ? p.startup_level * pull : 0);
    double replica_rate = two_pi * p.replica_bw;
    const double vbp_rate = two_pi * p.vbp_pole;
    if (std::fabs(replica_rate - pull) < 1e-9 * replica_rate) replica_rate *= 1 + 1e-6;

    // vctrl(t) = level + ramp t + excess exp(-pull t)
    double level = from.vctrl, ramp = slew, excess = 0;
    if (pull > 0) {
        level = slew / pull;
        ramp = 0;
        excess = from.vctrl - level;
    }

    // replica(t) = level - ramp / wr + ramp t + lagged exp(-pull t) + own exp(-wr t)
    const double lagged = excess == 0 ? 0 : replica_rate * excess / (replica_rate - pull);
    const double own = from.replica - (level - ramp / replica_rate) - lagged;

    const double vbp_rest = drive.vbp * vbp_resistance(p, from.replica);
    const double vbp_excess = from.vbp - vbp_rest;

    const double f0 = tuning_(from.replica);
    const double gain = tuning_.derivative(from.replica);
    const double replica_area = ramp * span * span / 2 + lagged * (decay_integral(pull, span) - span) +
                                own * (decay_integral(replica_rate, span) - span);
    const double vbp_area = vbp_rest * span + vbp_excess * decay_integral(vbp_rate, span);

    State to;
    to.vctrl = level + ramp * span + excess * std::exp(-pull * span);
    to.replica = level - ramp / replica_rate + ramp * span + lagged * std::exp(-pull * span) +
                 own * std::exp(-replica_rate * span);
    to.vbp = vbp_rest + vbp_excess * std::exp(-vbp_rate * span);
    to.phase = from.phase + f0 * span + gain * replica_area - kvbp_ * vbp_area;
    to.rate = f0 + gain * (to.replica - from.replica) - kvbp_ * to.vbp;
    return to;
}

double Loop::frequency() const {
    return tuning_(state_.replica) - kvbp_ * state_.vbp;
}

// Time from now until the ring reaches the divider's count, or never when
// that lies past `within`
double Loop::crossing(const Drive& drive, double within) const {
    const double need = count_target_ - state_.phase;
    if (need <= 0) return 0;
    const double rate = std::max(frequency(), 1e6);

    double high = within;
    if (!std::isfinite(high)) {
        high = 2 * need / rate;
        for (int k = 0; advance(state_, high, drive).phase < count_target_; ++k) {
            if (k > 60) throw std::runtime_error("loop: the ring has stopped");
            high *= 2;
        }
    } else if (advance(state_, high, drive).phase < count_target_) {
        return never;
    }

    double low = 0, t = std::min(need / rate, high);
    for (int k = 0; k < 200; ++k) {
        const State at = advance(state_, t, drive);
        const double miss = at.phase - count_target_;
        if (miss < 0) low = t;
        else high = t;
        double next = at.rate > 0 ? t - miss / at.rate : 0.5 * (low + high);
        if (!(next > low && next < high)) next = 0.5 * (low + high);
        if (std::fabs(next - t) < time_resolution) return next;
        if (high - low < time_resolution) return high;
        t = next;
    }
    return high;
}

void Loop::limit() {
    if (state_.vctrl < vctrl_low_ || state_.vctrl > vctrl_high_) {
        state_.vctrl = std::clamp(state_.vctrl, vctrl_low_, vctrl_high_);
        saturated_now_ = true;
    }
}

// The ring's curve is linearised once an interval, so intervals are cut to a
// sixteenth of a period while hold or the replica loop moves vctrl fast.
double Loop::slew_step() const {
    const bool pulling = controls_.hold && std::fabs(state_.vctrl - parameters_.startup_level) > 5e-3;
    const bool lagging = std::fabs(state_.replica - state_.vctrl) > 5e-3;
    return pulling || lagging ? period_ / 16 : never;
}

void Loop::step_to(double when) {
    if (when > now_) state_ = advance(state_, when - now_, drive());
    now_ = std::max(now_, when);
    limit();
}

// ----------------------------------------------------------------------------
// Events
// ----------------------------------------------------------------------------

void Loop::run(int count) {
    if (count <= 0) return;
    const double stop = first_reference_ + double(next_reference_ + count - 1) * period_ + period_ / 2;
    for (;;) {
        const double reference = first_reference_ + double(next_reference_) * period_;
        const double feedback = feedback_pending_.empty() ? never : feedback_pending_.front();
        const double pulse = detector_ == Detector::reset ? pulse_end_ : never;
        const double next = std::min({reference, feedback, pulse, stop, now_ + slew_step()});

        // divider's terminal count
        const double count_at = crossing(drive(), next - now_);
        if (now_ + count_at < next) {
            step_to(now_ + count_at);
            feedback_pending_.push_back(now_ + parameters_.divider_delay);
            state_.phase -= count_target_;
            count_target_ = controls_.ratio;
            continue;
        }

        step_to(next);
        if (next == pulse) {
            detector_ = Detector::idle;
            current_c1_ = current_vbp_ = 0;
        } else if (next == reference) {
            reference_edge();
        } else if (next == feedback) {
            feedback_pending_.pop_front();
            feedback_edge();
        } else if (next == stop) {
            break;
        }
    }
}

void Loop::step_reference(double shift) {
    const double next = first_reference_ + double(next_reference_) * period_;
    if (!(std::fabs(shift) < next - now_))
        throw std::invalid_argument("loop: a reference step must be smaller than the time to the next edge");
    first_reference_ += shift;
}

// narrow is sampled as the last pair left it; a reference edge that finds
// the previous one still waiting for fb sees it low.
void Loop::reference_edge() {
    if (detector_ == Detector::up) narrow_ = false;
    if (saturated_now_) ++saturated_;
    saturated_now_ = false;

    controller_->reference_edge(narrow_);
    apply(controller_->controls());

    Cycle cycle;
    cycle.time = now_;
    cycle.phase_error = std::numeric_limits<double>::quiet_NaN();
    cycle.vctrl = state_.vctrl;
    cycle.frequency = frequency();
    cycle.narrow = narrow_;
    cycle.controls = controls_;
    cycles_.push_back(cycle);
    const long index = long(cycles_.size()) - 1;
    ++next_reference_;

    if (detector_ == Detector::idle) {
        detector_ = Detector::up;
        pair_start_ = now_;
        pair_cycle_ = index;
        pair_enabled_ = controls_.enable;
        open_pair(predict_late_error());
    } else if (detector_ == Detector::down) {
        pair_cycle_ = index;
        close_pair(pair_start_ - now_);
    }
}

void Loop::feedback_edge() {
    controller_->feedback_edge();
    apply(controller_->controls());

    if (detector_ == Detector::idle) {
        detector_ = Detector::down;
        pair_start_ = now_;
        pair_enabled_ = controls_.enable;
        open_pair(now_ - (first_reference_ + double(next_reference_) * period_));
    } else if (detector_ == Detector::up) {
        close_pair(now_ - pair_start_);
    }
}

// ----------------------------------------------------------------------------
// Detector and pumps
// ----------------------------------------------------------------------------

// The pumps run from the first edge of a pair until the reset pulse after the
// second. The pair's error is only known at the second edge, so the current
// is set from a prediction and the rest of the measured charge for the real
// error is given during the reset pulse.
void Loop::open_pair(double predicted_error) {
    current_c1_ = current_vbp_ = 0;
    const double width = std::fabs(predicted_error) + parameters_.reset_pulse;
    if (!pair_enabled_ || width <= 0) return;
    current_c1_ = charge_c1(parameters_, predicted_error, state_.replica) / width;
    current_vbp_ = charge_vbp(parameters_, predicted_error, state_.replica) / width;
}

void Loop::close_pair(double error) {
    cycles_[std::size_t(pair_cycle_)].phase_error = error;
    narrow_ = std::fabs(error) < parameters_.narrow_window;

    const double on_time = now_ - pair_start_;
    double rest_c1 = 0, rest_vbp = 0;
    if (pair_enabled_) {
        rest_c1 = charge_c1(parameters_, error, state_.replica) - current_c1_ * on_time;
        rest_vbp = charge_vbp(parameters_, error, state_.replica) - current_vbp_ * on_time;
    }

    if (parameters_.reset_pulse > 0) {
        current_c1_ = rest_c1 / parameters_.reset_pulse;
        current_vbp_ = rest_vbp / parameters_.reset_pulse;
        pulse_end_ = now_ + parameters_.reset_pulse;
        detector_ = Detector::reset;
        return;
    }
    state_.vctrl += rest_c1 / c1_;
    state_.vbp += rest_vbp / vbp_capacitance_;
    current_c1_ = current_vbp_ = 0;
    detector_ = Detector::idle;
    limit();
}

// fb late: a pending fb edge gives the error outright, otherwise the ring is
// run ahead to its count with the pair's own current, three times over.
double Loop::predict_late_error() const {
    if (!feedback_pending_.empty()) return feedback_pending_.front() - now_;
    double error = 0;
    for (int pass = 0; pass < 3; ++pass) {
        Drive trial{parameters_.c1_leak, 0, controls_.hold};
        const double width = std::fabs(error) + parameters_.reset_pulse;
        if (pair_enabled_ && width > 0) {
            trial.c1 += charge_c1(parameters_, error, state_.replica) / width;
            trial.vbp = charge_vbp(parameters_, error, state_.replica) / width;
        }
        error = crossing(trial, never) + parameters_.divider_delay;
    }
    return error;
}

}  // namespace kitspan::model
