// ----------------------------------------------------------------------------
// loop.h    event-driven model of the kitspan loop
// ----------------------------------------------------------------------------
#pragma once

#include <deque>
#include <memory>
#include <vector>

#include "model/controller.h"
#include "model/curve.h"
#include "model/parameters.h"

namespace kitspan::model {

constexpr double reference_frequency = 250e6;

// One reference edge as the loop saw it
struct Cycle {
    double time = 0;            // s, rising reference edge
    double phase_error = 0;     // s, t_fb - t_ref of the detector's pair that holds this edge, NaN if none
    double vctrl = 0;           // V, C1's voltage at the edge
    double frequency = 0;       // Hz, ring at the edge
    bool narrow = false;        // as handed to the controller at this edge
    Controls controls;          // after the controller's call
};

// Start near lock: band and ratio fixed, pumps enabled, hold low, C1 and the
// replica settled at vctrl, the vbp node at rest, and the first fb edge
// phase_error after the first reference edge (fb late positive).
struct Start {
    int band = 0;
    int ratio = 16;
    double vctrl = 0;
    double phase_error = 0;
};

// vctrl at which the band runs at frequency with the vbp node at rest
double vctrl_for(const Parameters& parameters, int band, double frequency);

// Charge per reference cycle against phase error, as the detector bench
// measured it with vctrl at vdd/2, scaled to vctrl by the pump's own DC
// current. The pumps are slaved to the ring's bias, so this carries the
// self-biased scaling of the gain with band and ratio.
double charge_c1(const Parameters& parameters, double error, double vctrl);
double charge_vbp(const Parameters& parameters, double error, double vctrl);
double pump1_scale(const Parameters& parameters, double vctrl);
double pump2_scale(const Parameters& parameters, double vctrl);

// The vbp node's 1/gm at vctrl: straight lines between the measured levels,
// held at the end values outside them (the cold start sweeps vctrl from the
// rails), constant when one level was measured. It rises as vctrl rises and
// the bias current falls.
double vbp_resistance(const Parameters& parameters, double vctrl);

class Loop {
public:
    // Cold start: the controller's controls from time zero, C1 at vctrl
    // (the start-up level when not given)
    Loop(const Parameters& parameters, Controller& controller);
    Loop(const Parameters& parameters, Controller& controller, double vctrl);
    Loop(const Parameters& parameters, const Start& start);
    ~Loop();

    // Runs until `count` more reference edges have passed, then on for half
    // a period so that the last edge's pair can finish.
    void run(int count);

    // Moves every later reference edge by shift (s), a phase step at the
    // input; positive delays the reference. Between runs only, under half a
    // period.
    void step_reference(double shift);

    const std::vector<Cycle>& cycles() const { return cycles_; }
    double time() const { return now_; }
    double vctrl() const { return state_.vctrl; }
    double frequency() const;
    const Controls& controls() const { return controls_; }

    // Reference edges at which vctrl had run into the limit of the band's
    // tuning curve (the pumps' loss of headroom is not modelled beyond it)
    int saturated_edges() const { return saturated_; }

private:
    struct State {
        double vctrl = 0;       // C1
        double replica = 0;     // vctrl as the ring's bias sees it through the replica loop
        double vbp = 0;         // vbp node's deviation from its replica level
        double phase = 0;       // ring cycles since the divider's last terminal count
        double rate = 0;        // Hz, ring as the interval's linearised curve gives it
    };

    struct Drive {
        double c1 = 0;          // A into C1, pumps and leakage
        double vbp = 0;         // A into the vbp node
        bool hold = false;
    };

    enum class Detector { idle, up, down, reset };

    void begin(double start_time);
    void apply(const Controls& controls);
    Drive drive() const;
    State advance(const State& from, double span, const Drive& drive) const;
    double crossing(const Drive& drive, double within) const;
    double slew_step() const;
    void step_to(double when);
    void limit();

    void reference_edge();
    void feedback_edge();
    void open_pair(double predicted_error);
    void close_pair(double error);
    double predict_late_error() const;

    Parameters parameters_;
    Controller* controller_ = nullptr;
    std::unique_ptr<Controller> fixed_;
    Controls controls_;

    double period_ = 1 / reference_frequency;
    double first_reference_ = 0;
    long next_reference_ = 0;
    double now_ = 0;
    State state_;
    int count_target_ = 16;
    std::deque<double> feedback_pending_;

    // plant of the present band
    Spline tuning_;
    double c1_ = 0, kvbp_ = 0;
    double vctrl_low_ = 0, vctrl_high_ = 0;
    double pull_time_ = 0;      // s, start-up pull's time constant with the largest C1
    double largest_c1_ = 0;
    double vbp_capacitance_ = 0;

    // detector and pumps
    Detector detector_ = Detector::idle;
    double pair_start_ = 0;
    double pulse_end_ = 0;
    long pair_cycle_ = -1;
    bool pair_enabled_ = false;
    double current_c1_ = 0, current_vbp_ = 0;
    bool narrow_ = false;

    std::vector<Cycle> cycles_;
    int saturated_ = 0;
    bool saturated_now_ = false;
};

}  // namespace kitspan::model
