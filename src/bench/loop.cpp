// ----------------------------------------------------------------------------
// loop.cpp    closed-loop bench: band, preset trim, 60 cycles closed
// ----------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <functional>
#include <future>
#include <map>
#include <memory>
#include <mutex>
#include <optional>
#include <regex>
#include <set>
#include <sstream>
#include <string>
#include <utility>
#include <vector>


#include "benches.h"
#include "detector.h"
#include "divider.h"
#include "filter.h"
#include "model/loop.h"
#include "model/parameters.h"
#include "model/response.h"
#include "oscillator.h"
#include "trim_window.h"

namespace kitspan::bench {

namespace {

constexpr double reference = 250e6;
constexpr double period = 1 / reference;
constexpr int ratio = 16;
constexpr double target = ratio * reference;
constexpr double initial_error = 100e-12;     // fb lags the reference
constexpr int closed_cycles = 60;
constexpr int lock_cycles_compared = 10;      // cycles over which the proportional gain is read
constexpr int judged_cycles = 20;
constexpr double trim_tolerance = 5e-4;       // of the fb frequency
constexpr int trim_cycles = 5;
constexpr double fit_spread = 5e-3;           // V, least span of the fit's two open runs
constexpr double fit_step = 0.01;             // V, the fit's own open run above the trim
constexpr double start_up = 3e-9;             // ring start and bias settling
constexpr int most_trim_runs = 6;

Params loop_params(int band) {
    Params params = band_params(band);
    for (int bit = 0; bit < 5; ++bit) params["r" + std::to_string(bit)] = (ratio >> bit) & 1;
    return params;
}

// ----------------------------------------------------------------------------
// Oscillator band and bias generator
// ----------------------------------------------------------------------------

constexpr double gain_step = 0.03;           // V above and below vdd/2

struct Band {
    int index = -1;
    double at_middle = 0;     // Hz at vdd/2
    double above = 0;         // Hz at vdd/2 + gain_step
    double gain = 0;          // Hz/V, falls as vctrl rises
};

Band find_band(Session& session) {
    const double vdd = session.corner().vdd;
    std::map<int, double> measured;
    Band band;
    band.index = search_band([&](int b) {
        if (!measured.count(b)) measured[b] = tune_running(session, b, vdd / 2, "search_band" + std::to_string(b)).frequency;
        return measured[b];
    }, target);
    band.at_middle = measured[band.index];

    const std::string label = "gain_band" + std::to_string(band.index);
    band.above = tune_running(session, band.index, vdd / 2 + gain_step, label).frequency;
    band.gain = (band.at_middle - band.above) / gain_step;
    print_figure("band", band.index);
    print_figure("band_mid_ghz", band.at_middle / 1e9);
    print_figure("kvco_ghz_per_v", band.gain / 1e9);
    return band;
}

double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& magnitude) {
    for (size_t k = 1; k < frequency.size(); ++k)
        if (magnitude[k] < magnitude.front() / std::sqrt(2.0)) return frequency[k];
    throw Failure("bias: no -3 dB point inside the ac sweep");
}

// ----------------------------------------------------------------------------
// Proportional path at the lock point
// ----------------------------------------------------------------------------

// Two open runs of the loop deck, pumps off, at the vctrl that the band
// search puts the lock at; the second draws about 1 fC from vbp, as pump 2
// does for a few picoseconds of phase error. The ring's frequency bends with
// vbp (about 20% more gain 10 mV below the working point than 10 mV above at
// tt), so a small charge gives the slope that the linear loop sees.
constexpr double pulse_current = 40e-6;       // A
constexpr double pulse_width = 20e-12;        // flat top; the two 5 ps edges add one more edge
constexpr double pulse_charge = pulse_current * (pulse_width + 5e-12);
constexpr double pulse_at = start_up + 1e-9;
constexpr double pulse_settle = 1.2e-9;       // about five times vbp's time constant
constexpr double pulse_stop = pulse_at + 2.3e-9;
constexpr double matched_step = 1.8e-12;      // s, off the 1 ps grid of the reference's edges

struct Pulse {
    double vctrl = 0;
    PulseGain gain;
};

// vctrl of the first trim, and of the pulse pair, from the band search
double first_guess(const Band& band, double vdd) {
    return vdd / 2 + (band.at_middle - target) / band.gain;
}

RingTrace ring_trace(const Run& run) {
    RingTrace trace;
    trace.time = run.data.columns.at(0);
    trace.ring = run.data.column("v(xcore.tapp)");
    const auto& tapn = run.data.column("v(xcore.tapn)");
    for (size_t k = 0; k < trace.ring.size(); ++k) trace.ring[k] -= tapn[k];
    trace.vbp = run.data.column("v(xcore.vbp)");
    return trace;
}

// The plain run of the pair is the first trim's deck stopped earlier, and
// ngspice takes the same time points on both up to the earlier stop (loop
// bench at tt, 2126 equal points to 6.3 ns), so the first trim stands in
// for it when one is given. Without the trim the plain run is made here.
Pulse measure_pulse_gain(Session& session, const Band& band, const std::shared_future<RingTrace>* first_trim) {
    const double vdd = session.corner().vdd;
    Params params = loop_params(band.index);
    params["vctrl0"] = first_guess(band, vdd);
    params["tstop"] = pulse_stop;
    params["tinj"] = pulse_at;
    params["winj"] = pulse_width;
    auto trace = [&](const std::string& name, double current) {
        params["iinj"] = current;
        return ring_trace(session.run(name, "bench/loop.sp", params, pulse_stop));
    };
    Pulse pulse;
    pulse.vctrl = params["vctrl0"];
    try {
        const RingTrace pulsed = trace("pulse", pulse_current);
        std::optional<RingTrace> plain;
        if (first_trim) {
            try {
                plain = first_trim->get();
            } catch (const Failure& failure) {
                std::fprintf(stderr, "run pulse_plain: %s, so the plain run is made\n", failure.what());
            }
        }
        if (!plain) plain = trace("pulse_plain", 0);
        pulse.gain = pulse_gain(*plain, pulsed, pulse_charge, pulse_at, start_up, pulse_settle);
    } catch (const Failure& failure) {
        // A pair that stalled at different step limits differs before the
        // pulse, so both run again at one finer limit (band 2 at ff).
        if (std::string(failure.what()).find("differ before the pulse") == std::string::npos) throw;
        std::fprintf(stderr, "run pulse: %s; both runs again at a step limit of 1.8 ps\n", failure.what());
        params["tstep"] = matched_step;
        const RingTrace plain = trace("pulse_plain_matched", 0), pulsed = trace("pulse_matched", pulse_current);
        pulse.gain = pulse_gain(plain, pulsed, pulse_charge, pulse_at, start_up, pulse_settle);
    }
    print_figure("pulse_vctrl_v", pulse.vctrl);
    print_figure("pulse_advance_ps", pulse.gain.advance / band.at_middle * 1e12);
    return pulse;
}

// ----------------------------------------------------------------------------
// Figures of the N = 16 band for the loop model
// ----------------------------------------------------------------------------

// Only the band that the closed run uses is filled in, since the model
// started in a fixed band reads no other. The reset pulse comes from the
// closed run itself, and the narrow window is left out because the model's
// controls stay fixed. The figures need the band alone, except the tuning
// curve's third point (below), so they start as soon as the band is known.
// kvbp and the divider delay go first, because the fallback's fit needs them.
model::Parameters measure_gains(Session& session, const Band& band,
                                const std::shared_future<RingTrace>* first_trim = nullptr) {
    const Corner& corner = session.corner();
    const double vdd = corner.vdd;
    model::Parameters parameters;
    parameters.corner = corner.name;
    parameters.cap_scale = corner.cap_scale;
    parameters.vdd = vdd;
    model::Band& plant = parameters.band[band.index];
    plant.frequency.x = {vdd / 2, vdd / 2 + gain_step};
    plant.frequency.y = {band.at_middle, band.above};

    // the delay first, since the pulse gain may wait for the first trim
    parameters.divider_delay = divider_delay(session, band.index);
    print_figure("divider_delay_ps", parameters.divider_delay * 1e12);

    const Pulse pulse = measure_pulse_gain(session, band, first_trim);
    plant.kvbp = pulse.gain.kvbp;
    parameters.vbp_resistance.x = {pulse.vctrl};
    parameters.vbp_resistance.y = {pulse.gain.resistance};
    print_figure("kvbp_ghz_per_v", plant.kvbp / 1e9);
    print_figure("vbp_ohm", pulse.gain.resistance);
    return parameters;
}

void measure_plant(Session& session, const Band& band, model::Parameters& parameters) {
    const double vdd = session.corner().vdd;
    const std::string index = std::to_string(band.index);
    model::Band& plant = parameters.band[band.index];

    // C1 and its leakage, less the pump's part that the charge per cycle holds
    const Filter filter = measure_c1(session);
    plant.c1 = filter.c1[band.index];
    parameters.c1_leak = filter.leak[band.index];
    if (!(plant.c1 > 1e-12)) throw Failure("c1: no plausible capacitance in band " + index);
    print_figure("c1_pf", plant.c1 * 1e12);
    print_figure("c1_leak_na", parameters.c1_leak * 1e9);

    // vbp node and replica loop with the ring as load
    Params params = band_params(band.index);
    params["vctrl_set"] = vdd / 2;
    Run bias = session.run("bias", "bench/bias.sp", params, 0);
    const auto& frequency = bias.data.columns.at(0);
    const auto& impedance = bias.data.column("impedance");
    parameters.vbp_pole = corner_frequency(frequency, impedance);
    parameters.replica_bw = corner_frequency(frequency, bias.data.column("replica"));
    print_figure("vbp_ac_ohm", impedance.front());
    print_figure("vbp_pole_mhz", parameters.vbp_pole / 1e6);
    print_figure("replica_bw_mhz", parameters.replica_bw / 1e6);

    // detector into the real pumps, and the pumps' DC currents
    Charge charge = measure_charge(session);
    parameters.charge_c1 = {charge.phase_error, charge.c1};
    parameters.charge_vbp = {charge.phase_error, charge.vbp};
    print_figure("charge_gain_c1_fc_per_ps", charge.gain_c1 * 1e3);
    print_figure("charge_gain_vbp_fc_per_ps", charge.gain_vbp * 1e3);
    Run pumps = session.run("pumps", "bench/pump.sp", {{"vctrl_from", 0.1}, {"vctrl_to", vdd - 0.05}}, 0);
    const auto& vctrl = pumps.data.columns.at(0);
    parameters.pump1_up = {vctrl, pumps.data.column("up1")};
    parameters.pump1_dn = {vctrl, pumps.data.column("dn1")};
    parameters.pump2_up = {vctrl, pumps.data.column("up2")};
    parameters.pump2_dn = {vctrl, pumps.data.column("dn2")};
}

// Tuning curve's third point. The deck can lose its operating point at one
// vctrl (a singular matrix at a load device of the ring), so the point moves
// to the next level then.
void measure_third_point(Session& session, const Band& band, model::Parameters& parameters) {
    const double vdd = session.corner().vdd;
    model::Band& plant = parameters.band[band.index];
    for (double level : {vdd / 2 - gain_step, vdd / 2 - gain_step / 2, vdd / 2 + 2 * gain_step}) {
        try {
            char label[48];
            std::snprintf(label, sizeof label, "third_band%d_%03.0fmV", band.index, 1000 * level);
            const double frequency = tune_running(session, band.index, level, label).frequency;
            auto place = std::upper_bound(plant.frequency.x.begin(), plant.frequency.x.end(), level) - plant.frequency.x.begin();
            plant.frequency.x.insert(plant.frequency.x.begin() + place, level);
            plant.frequency.y.insert(plant.frequency.y.begin() + place, frequency);
            break;
        } catch (const Failure& failure) {
            std::fprintf(stderr, "model: %s; the tuning curve takes its third point elsewhere\n", failure.what());
        }
    }
    if (plant.frequency.x.size() < 3) throw Failure("model: no third point of the band's tuning curve");
}

// ----------------------------------------------------------------------------
// Preset trim and closed run
// ----------------------------------------------------------------------------

struct Trim {
    double vctrl = 0;
    double error = 0;       // fb frequency over the reference, less 1
    double vbn = 0;         // V, mean over the counted fb periods
    double vbp = 0;         // V, the same
    Run run;
};

Trim trim_run(Session& session, int band, double vctrl, const std::string& name) {
    const double vdd = session.corner().vdd;
    const double stop = start_up + trim_cycles * period;
    Params params = loop_params(band);
    params["vctrl0"] = vctrl;
    params["tstop"] = stop;
    Trim trim;
    trim.vctrl = vctrl;
    trim.run = session.run(name, "bench/loop.sp", params, stop);
    const auto& time = trim.run.data.columns.at(0);
    auto fb = meas::crossings(time, trim.run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, start_up);
    if (fb.size() < 3) throw Failure("trim: fewer than three fb edges in " + trim.run.name);
    trim.error = meas::mean_frequency(fb) / reference - 1;
    trim.vbn = meas::time_average(time, trim.run.data.column("v(xcore.vbn)"), fb.front(), fb.back());
    trim.vbp = meas::time_average(time, trim.run.data.column("v(xcore.vbp)"), fb.front(), fb.back());
    return trim;
}

// The fallback fit's own open run, 10 mV above the trim. It starts beside
// the second trim when that lies within 5 mV of the first, since the second
// trim is most often the last, and is run again when it is not.
struct EarlyFit {
    double vctrl = 0;
    std::future<Trim> run;
};

void start_fit(Session& session, const Band& band, EarlyFit& fit, double trimmed) {
    if (fit.run.valid()) {
        if (fit.vctrl == trimmed + fit_step) return;
        try {
            fit.run.get();
        } catch (...) {
        }
        std::fprintf(stderr, "run trim_fit: it went beside a trim that was not the last, so it runs again\n");
    }
    fit.vctrl = trimmed + fit_step;
    fit.run = std::async(std::launch::async, [&session, &band, vctrl = fit.vctrl] {
        return trim_run(session, band.index, vctrl, "trim_fit");
    });
}

// ----------------------------------------------------------------------------
// Control window at the trim
// ----------------------------------------------------------------------------

// The trims need the control window only to keep vctrl inside it, and they
// land within a few millivolts of vdd/2. Their span is therefore checked
// directly (trim_window.h), and the edge search runs only when the check
// fails, reusing the check's runs. An unclamped window is 0 to vdd and runs
// nothing.
class ControlWindow {
public:
    explicit ControlWindow(Session& session, bool unclamped = false) : session_(session), unclamped_(unclamped) {}

    bool unclamped() const { return unclamped_; }

    bool holds(const std::vector<double>& levels) {
        if (unclamped_) return true;
        const LevelSpan span = level_span(levels);
        const Window pumps = pump_window(session_, 0.10);

        // the checked levels side by side, and each run once
        const double middle = session_.corner().vdd / 2;
        std::vector<std::pair<int, double>> points;
        if (span.lowest >= pumps.low && span.highest <= pumps.high)
            for (double level : checked_levels(span, middle))
                for (int band : edge_bands)
                    if (!runs_.count({band, level}) &&
                        std::find(points.begin(), points.end(), std::make_pair(band, level)) == points.end())
                        points.emplace_back(band, level);
        std::mutex lock;
        std::vector<std::function<void()>> jobs;
        for (const auto& key : points)
            jobs.push_back([this, key, &lock] {
                char label[48];
                std::snprintf(label, sizeof label, "inside_band%d_%05.1fmV", key.first, 1000 * key.second);
                const TuningPoint point = tune(session_, key.first, key.second, label);
                std::lock_guard<std::mutex> hold(lock);
                runs_[key] = point;
            });
        side_by_side(jobs, bench_width("KITSPAN_VCO_JOBS", 4));

        const bool inside = span_inside(span, middle, pumps, [this](int band, double level) {
            return runs_.at({band, level}).full_swing;
        });
        std::fprintf(stderr, "control window: trims from %.4f to %.4f V %s (pumps matched from %.4f to %.4f V)\n",
                     span.lowest, span.highest, inside ? "lie inside it" : "leave it", pumps.low, pumps.high);
        return inside;
    }

    const Window& edges() {
        if (unclamped_) window_ = Window{0, session_.corner().vdd, 0};
        if (!window_) {
            window_ = control_window(session_, runs_);
            print_figure("window_low_v", window_->low);
            print_figure("window_high_v", window_->high);
        }
        return *window_;
    }

private:
    Session& session_;
    bool unclamped_;
    std::map<std::pair<int, double>, TuningPoint> runs_;
    std::optional<Window> window_;
};

// Open loop, secant on vctrl until fb is within the tolerance of the
// reference. Every run is returned, the last one trimmed. The runs go
// unclamped until a level leaves the control window (above), and from then
// on are kept up to the first whose vctrl lies outside it and clamped to it,
// so the sequence of runs is the one that knowing the window first gives.
// The first trim's trace goes to first_trim when it runs at the guess.
std::vector<Trim> trim_preset(Session& session, ControlWindow& control, const Band& band, EarlyFit* fit = nullptr,
                              std::promise<RingTrace>* first_trim = nullptr) {
    const double vdd = session.corner().vdd;
    const double guess = first_guess(band, vdd);
    std::vector<Trim> trims;
    auto next = [&] {
        if (trims.empty()) return guess;
        const Trim& last = trims.back();
        double slope = -band.gain / target;
        if (trims.size() >= 2) {
            const Trim& before = trims[trims.size() - 2];
            if (std::fabs(last.vctrl - before.vctrl) > 1e-6) slope = (last.error - before.error) / (last.vctrl - before.vctrl);
        }
        if (!(slope < 0)) slope = -band.gain / target;
        return last.vctrl - last.error / slope;
    };
    auto finished = [&] {
        return !trims.empty() && (std::fabs(trims.back().error) <= trim_tolerance || int(trims.size()) >= most_trim_runs);
    };

    std::optional<Window> window;
    if (control.unclamped()) window = control.edges();
    auto take_window = [&] {
        window = control.edges();
        size_t kept = 0;
        while (kept < trims.size() && trims[kept].vctrl >= window->low && trims[kept].vctrl <= window->high) ++kept;
        if (kept == trims.size()) return;
        std::fprintf(stderr, "run trim%zu: vctrl %.4f V lies outside the control window, so the trim goes on from there\n",
                     kept, trims[kept].vctrl);
        trims.resize(kept);
    };
    auto levels = [&] {
        std::vector<double> found;
        for (const Trim& trim : trims) found.push_back(trim.vctrl);
        return found;
    };

    for (;;) {
        if (finished()) {
            if (window || control.holds(levels())) break;
            take_window();
            continue;
        }
        double vctrl = next();
        if (window) {
            vctrl = std::clamp(vctrl, window->low, window->high);
        } else if (!(vctrl > 0 && vctrl < vdd)) {
            take_window();
            continue;
        }
        if (fit && trims.size() == 1 && !fit->run.valid() && std::fabs(vctrl - trims.front().vctrl) < fit_spread)
            start_fit(session, band, *fit, vctrl);
        try {
            trims.push_back(trim_run(session, band.index, vctrl, "trim" + std::to_string(trims.size())));
            if (first_trim && trims.size() == 1 && vctrl == guess) {
                first_trim->set_value(ring_trace(trims.front().run));
                first_trim = nullptr;
            }
        } catch (const Failure& failure) {
            if (window) throw;
            std::fprintf(stderr, "trim: %s; the trim takes the control window\n", failure.what());
            take_window();
        }
    }
    if (fit && std::fabs(trims.front().vctrl - trims.back().vctrl) < fit_spread) start_fit(session, band, *fit, trims.back().vctrl);
    print_figure("trim_runs", trims.size());
    print_figure("trim_vctrl_v", trims.back().vctrl);
    print_figure("trim_residual_pct", 100 * trims.back().error);
    return trims;
}

struct Closed {
    Run run;
    double aligned = 0;             // s, compared reference edge at the start
    double stop = 0;
    std::vector<double> ref;        // rising reference edges at the detector from the start
    std::vector<double> errors;     // s per reference cycle, fb late positive
};

// A closed run from the trimmed vctrl with the reference `error` ahead of
// the first settled fb edge of an open run with the same preset and netlist
Closed close_loop(Session& session, const std::string& name, const Band& band, const Trim& open, double error,
                  int cycles) {
    const double vdd = session.corner().vdd;
    const auto& open_time = open.run.data.columns.at(0);
    auto fb_edges = meas::crossings(open_time, open.run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, start_up + 2 * period);
    auto ref_falls = meas::crossings(open_time, open.run.data.column("v(ref)"), vdd / 2, meas::Edge::falling);
    auto ref_rises = meas::crossings(open_time, open.run.data.column("v(xcore.refin)"), vdd / 2, meas::Edge::rising);
    if (fb_edges.empty() || ref_falls.empty() || ref_rises.empty()) throw Failure(open.run.name + ": missing edges for alignment");
    const double input_delay = *std::lower_bound(ref_rises.begin(), ref_rises.end(), ref_falls.front()) - ref_falls.front();
    Closed closed;
    closed.aligned = fb_edges.front() - error;
    const double source_edge = closed.aligned - input_delay;            // source fall, mid-edge
    double tref = source_edge - 15e-12;
    while (tref > period) tref -= period;
    const double enable = closed.aligned - period / 2;
    const double sync = closed.aligned - period - period / 4;
    if (sync < start_up) throw Failure(name + ": no room for the detector's sync edge before the aligned edge");
    closed.stop = closed.aligned + cycles * period + 0.1e-9;

    Params params = loop_params(band.index);
    params["vctrl0"] = open.vctrl;
    params["tref"] = tref;
    params["ten"] = enable;
    params["tsync"] = sync - input_delay - 15e-12;
    params["tstop"] = closed.stop;
    closed.run = session.run(name, "bench/loop.sp", params, closed.stop);

    // phase error per reference cycle at the detector's inputs
    const auto& time = closed.run.data.columns.at(0);
    const double from = closed.aligned - period / 2;
    closed.ref = meas::crossings(time, closed.run.data.column("v(xcore.refin)"), vdd / 2, meas::Edge::rising, from);
    auto fb = meas::crossings(time, closed.run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, from);
    closed.errors = meas::phase_errors(closed.ref, fb);
    if (int(closed.errors.size()) < cycles)
        throw Failure(name + ": " + std::to_string(closed.errors.size()) + " reference cycles compared, not " +
                      std::to_string(cycles));
    closed.errors.resize(cycles);
    return closed;
}

// vctrl at the end of the run less vctrl at the start, in V
double vctrl_move(const Closed& closed) {
    const auto& time = closed.run.data.columns.at(0);
    const auto& vctrl = closed.run.data.column("v(xcore.vctrl)");
    auto at = [&](double when) {
        auto after = std::lower_bound(time.begin(), time.end(), when);
        return vctrl[std::min<size_t>(after - time.begin(), time.size() - 1)];
    };
    return at(closed.stop) - at(closed.aligned);
}

// Settling figures over the last 20 cycles of a 60-cycle run
void print_settling(const Closed& closed) {
    std::vector<double> last(closed.errors.end() - judged_cycles, closed.errors.end());
    meas::Stats settled = meas::stats(last);
    print_figure("initial_error_ps", closed.errors.front() * 1e12);
    print_figure("lock_pp_ps", settled.peak_to_peak * 1e12);
    print_figure("phase_error_ps", std::fabs(settled.mean) * 1e12);
    print_figure("vctrl_move_mv", 1e3 * vctrl_move(closed));
}

// Spur and power over whole reference cycles at the end of the run
void print_spur(const Closed& closed, int cycles) {
    const auto& time = closed.run.data.columns.at(0);
    const double from = closed.ref.at(closed.errors.size() - cycles), to = from + cycles * period;
    print_figure("spur_dbc", meas::spur_dbc(time, closed.run.data.column("v(clk_out)"), from, to, target, reference));
}

void print_power(const Session& session, const Closed& closed, int cycles) {
    const auto& time = closed.run.data.columns.at(0);
    const double from = closed.ref.at(closed.errors.size() - cycles), to = from + cycles * period;
    std::vector<double> supply(time.size(), session.corner().vdd), drawn = closed.run.data.column("i(vsup)");
    for (double& current : drawn) current = -current;
    print_figure("power_mw", 1e3 * meas::mean_power(time, supply, drawn, from, to));
}

// ----------------------------------------------------------------------------
// Step comparison
// ----------------------------------------------------------------------------

// Width of the later of up and dn in each compared cycle of the last half of
// the run, median over those cycles
double reset_pulse(const Closed& closed, double vdd) {
    const auto& time = closed.run.data.columns.at(0);
    auto width_near = [&](const std::string& name, double edge) {
        const auto& level = closed.run.data.column(name);
        auto rises = meas::crossings(time, level, vdd / 2, meas::Edge::rising, edge - period / 2);
        if (rises.empty() || rises.front() > edge + period / 2) return -1.0;
        auto falls = meas::crossings(time, level, vdd / 2, meas::Edge::falling, rises.front());
        if (falls.empty() || falls.front() > edge + period / 2) return -1.0;
        return falls.front() - rises.front();
    };
    std::vector<double> widths;
    for (size_t k = closed.errors.size() / 2; k < closed.errors.size(); ++k) {
        const double up = width_near("v(xcore.up)", closed.ref[k]), down = width_near("v(xcore.dn)", closed.ref[k]);
        if (up > 0 && down > 0) widths.push_back(std::min(up, down));
    }
    if (widths.empty()) throw Failure(closed.run.name + ": no cycle with both up and dn pulses, so no reset pulse");
    std::sort(widths.begin(), widths.end());
    return widths[widths.size() / 2];
}

// The model in a fixed band from the given residual frequency error of the
// open run and first phase error, per cycle
struct ModelRun {
    std::vector<double> errors;     // s
    std::vector<double> vctrl;      // V at each reference edge
};

ModelRun run_model(const model::Parameters& parameters, const Band& band, double open_error, double first_error,
                   int cycles) {
    model::Start start;
    start.band = band.index;
    start.ratio = ratio;
    start.vctrl = model::vctrl_for(parameters, band.index, target * (1 + open_error));
    start.phase_error = first_error;
    model::Loop loop(parameters, start);
    loop.run(cycles);
    const auto& history = loop.cycles();
    if (int(history.size()) < cycles) throw Failure("model: fewer reference cycles than the run it follows");
    ModelRun run;
    for (int k = 0; k < cycles; ++k) {
        if (!std::isfinite(history[k].phase_error)) throw Failure("model: no phase error at cycle " + std::to_string(k));
        run.errors.push_back(history[k].phase_error);
        run.vctrl.push_back(history[k].vctrl);
    }
    return run;
}

// The model starts in the closed run's band with the same first phase error,
// and at the vctrl where its curve gives the trim's residual frequency error.
// Figures of a run other than the closed one carry its name as a prefix. The
// largest difference is returned for the caller to print, since in the
// fallback it joins the comparison of the gains.
struct Comparison {
    std::vector<double> predicted;  // s per reference cycle
    double error_pct = 0;           // largest difference, share of the first error
};

Comparison compare_step(model::Parameters parameters, const Band& band, const Trim& trim, const Closed& closed,
                        const std::string& prefix = "", const std::string& run_label = "transistor") {
    const int cycles = int(closed.errors.size());
    parameters.reset_pulse = reset_pulse(closed, parameters.vdd);
    print_figure(prefix + "reset_pulse_ps", parameters.reset_pulse * 1e12);
    ModelRun model_run = run_model(parameters, band, trim.error, closed.errors.front(), cycles);
    Comparison comparison;
    comparison.predicted = model_run.errors;
    double largest = 0;
    for (int k = 0; k < cycles; ++k) largest = std::max(largest, std::fabs(model_run.errors[k] - closed.errors[k]));
    comparison.error_pct = 100 * largest / std::fabs(closed.errors.front());
    print_figure(prefix + "model_vctrl_v", model_run.vctrl.front());

    // ten cycles do not resolve the slow root, so only a full run is fitted
    if (cycles < closed_cycles) return comparison;
    model::StepFit by_model = model::fit_step(model_run.errors, period);
    model::StepFit by_run = model::fit_step(closed.errors, period);
    print_figure(prefix + "model_bw_mhz", by_model.bandwidth / 1e6);
    print_figure(prefix + "model_damping", by_model.damping);
    print_figure(run_label + "_bw_mhz", by_run.bandwidth / 1e6);
    print_figure(run_label + "_damping", by_run.damping);
    return comparison;
}

// Proportional gain from the decay per cycle over the first ten cycles of a
// run and of the model's run beside it; the difference in percent of the
// model's
double compare_proportional(const std::vector<double>& run, const std::vector<double>& predicted,
                            const std::string& run_label) {
    const int cycles = std::min<int>(lock_cycles_compared, int(run.size()));
    const double by_run = model::decay_gain({run.begin(), run.begin() + cycles});
    const double by_model = model::decay_gain({predicted.begin(), predicted.begin() + cycles});
    print_figure(run_label + "_proportional_per_cycle", by_run);
    print_figure("model_proportional_per_cycle", by_model);
    const double difference = 100 * (by_run / by_model - 1);
    print_figure("proportional_difference_pct", difference);
    return difference;
}

void write_lock_table(const Closed& closed, const std::vector<double>& predicted) {
    std::ofstream table(std::string(std::getenv("SIGNOFF_DIR")) + "/lock.csv");
    table << "cycle,phase_error_ps,model_ps\n";
    for (int k = 0; k < int(closed.errors.size()); ++k) {
        table << k << ',' << closed.errors[k] * 1e12 << ',';
        if (k < int(predicted.size())) table << predicted[k] * 1e12;
        table << '\n';
    }
    if (!table) throw Failure("cannot write lock.csv");
}

// ----------------------------------------------------------------------------
// Two-run fallback
// ----------------------------------------------------------------------------

constexpr int lock_cycles = 10;
constexpr double lock_error = 30e-12;         // fb late, started in lock

bool takes_fallback(const Corner& corner) {
    const char* text = std::getenv("KITSPAN_LOOP_FALLBACK");
    if (!text || !*text) return false;
    std::istringstream in(text);
    for (std::string name; std::getline(in, name, ',');) {
        if (name.empty()) throw Failure("KITSPAN_LOOP_FALLBACK has an empty corner name: '" + std::string(text) + "'");
        if (name == corner.name) return true;
    }
    return false;
}

// Subcircuits of a netlist by name, each from its .subckt line to its .ends
std::map<std::string, std::string> subcircuits(const std::string& netlist, std::string* rest) {
    std::map<std::string, std::string> found;
    std::istringstream in(netlist);
    std::string line, name, body;
    static const std::regex opening(R"(^\s*\.subckt\s+(\S+).*)", std::regex::icase);
    static const std::regex closing(R"(^\s*\.ends\b.*)", std::regex::icase);
    while (std::getline(in, line)) {
        std::smatch match;
        if (name.empty() && std::regex_match(line, match, opening)) {
            name = match[1];
            for (char& c : name) c = char(std::tolower(static_cast<unsigned char>(c)));
        }
        if (name.empty()) {
            if (rest) *rest += line + '\n';
            continue;
        }
        body += line + '\n';
        if (std::regex_match(line, closing)) {
            found[name] += body;
            name.clear();
            body.clear();
        }
    }
    if (!name.empty()) throw Failure("netlist: subcircuit " + name + " has no .ends");
    return found;
}

struct Fit {
    std::map<std::string, double> values;
};

// Ring frequency against vbn along the static curve, vbp against vbn, from
// two open transistor runs; the gain from vbp alone and the divider delay
// from their own runs at this corner
Fit fit_stand_ins(const Band& band, const Trim& first, const Trim& second, double kvbp, double divider_delay) {
    const double spread = second.vbn - first.vbn;
    if (!(std::fabs(spread) > 1e-4)) throw Failure("fit: the two open runs give the same vbn, so no tuning slope");
    const double f_first = target * (1 + first.error), f_second = target * (1 + second.error);
    Fit fit;
    fit.values["beh_ring_band"] = band.index;
    fit.values["beh_ring_f0"] = f_first;
    fit.values["beh_ring_vbn0"] = first.vbn;
    fit.values["beh_ring_vbp0"] = first.vbp;
    fit.values["beh_ring_kvbn"] = (f_second - f_first) / spread;
    fit.values["beh_ring_gvbp"] = (second.vbp - first.vbp) / spread;
    fit.values["beh_ring_kvbp"] = kvbp;
    fit.values["beh_div_delay"] = divider_delay;
    return fit;
}

// The corner's netlist with the ring, both buffers and the divider taken from
// the behavioural stand-ins, and every fitted value written in. A stand-in
// value that the fit does not set is refused.
fs::path fitted_netlist(const Session& session, const Fit& fit) {
    std::string rest;
    auto cells = subcircuits(read_text(session.netlist()), &rest);
    std::string unused;
    auto stand_ins = subcircuits(read_text(session.root() / "bench/dev/behavioural.sp"), &unused);
    std::ostringstream out;
    out << rest;
    for (const auto& [name, body] : cells)
        if (name != "kitspan_ring" && name != "kitspan_d2s" && name != "kitspan_div") out << body;
    for (const char* name : {"kitspan_ring", "kitspan_d2s", "kitspan_div"}) {
        if (!cells.count(name) || !stand_ins.count(name)) throw Failure(std::string("fit: no ") + name + " to replace");
        out << stand_ins.at(name);
    }

    static const std::regex line(R"(^\s*\.param\s+(beh_\w+)\s*=\s*(\S+)\s*$)", std::regex::icase);
    std::istringstream in(unused);
    std::set<std::string> written;
    for (std::string text; std::getline(in, text);) {
        std::smatch match;
        if (!std::regex_match(text, match, line)) continue;
        const std::string name = match[1];
        auto fitted = fit.values.find(name);
        if (fitted == fit.values.end()) {
            if (name.rfind("beh_ring_", 0) == 0 || name.rfind("beh_div_", 0) == 0)
                throw Failure("fit: stand-in value " + name + " is not fitted");
            out << text << '\n';
            continue;
        }
        char value[64];
        std::snprintf(value, sizeof value, "%.9g", fitted->second);
        out << ".param " << name << " = " << value << '\n';
        written.insert(name);
    }
    for (const auto& [name, value] : fit.values)
        if (!written.count(name)) throw Failure("fit: the stand-ins have no value " + name);

    const fs::path path = fs::path(std::getenv("SIGNOFF_DIR")) / "fitted_cells.spice";
    std::ofstream file(path);
    file << out.str();
    if (!file) throw Failure("cannot write " + path.string());
    return path;
}

// Ring periods in the fb period farthest from N, from the divider's clock
double worst_ring_count(const Closed& closed, double vdd) {
    const auto& time = closed.run.data.columns.at(0);
    std::vector<double> tap = closed.run.data.column("v(xcore.tapp)");
    const auto& tapn = closed.run.data.column("v(xcore.tapn)");
    for (size_t k = 0; k < tap.size(); ++k) tap[k] -= tapn[k];
    auto clock = meas::crossings(time, tap, 0.0, meas::Edge::rising, closed.aligned - period);
    auto fb = meas::crossings(time, closed.run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, closed.aligned - period);
    if (fb.size() < lock_cycles) throw Failure(closed.run.name + ": fewer fb edges than reference cycles");
    return worst_count(clock, fb, ratio);
}

// Integral gain from ten cycles with vctrl preset above the trim: C1's step
// per cycle against the error, times the oscillator's gain between the trim
// and the preset. The model runs the same ten cycles from the vctrl where its
// curve gives the open run's frequency, and its oscillator gain is its own
// curve's over the same two frequencies.
double compare_integral(model::Parameters parameters, const Band& band, const Trim& trimmed, const Trim& open,
                        const Closed& preset) {
    const int cycles = int(preset.errors.size());
    const auto& time = preset.run.data.columns.at(0);
    const auto& level = preset.run.data.column("v(xcore.vctrl)");
    std::vector<double> vctrl;
    for (int k = 0; k < cycles; ++k) vctrl.push_back(detector::value_at(time, level, preset.ref.at(k)));

    parameters.reset_pulse = reset_pulse(preset, parameters.vdd);
    const ModelRun model_run = run_model(parameters, band, open.error, preset.errors.front(), cycles);
    // df/dvctrl over the same two frequencies, negative
    const double swing = target * (open.error - trimmed.error);
    const double run_gain = swing / (open.vctrl - trimmed.vctrl);
    const double model_gain = swing / (model::vctrl_for(parameters, band.index, target * (1 + open.error)) -
                                       model::vctrl_for(parameters, band.index, target * (1 + trimmed.error)));
    const double by_run = model::integral_gain(model::integral_slope(preset.errors, vctrl), run_gain, ratio);
    const double by_model = model::integral_gain(model::integral_slope(model_run.errors, model_run.vctrl), model_gain, ratio);
    print_figure("preset10_first_error_ps", preset.errors.front() * 1e12);
    print_figure("preset10_last_error_ps", preset.errors.back() * 1e12);
    print_figure("preset10_vctrl_move_mv", 1e3 * (vctrl.back() - vctrl.front()));
    print_figure("preset10_kvco_ghz_per_v", -run_gain / 1e9);
    print_figure("model_kvco_ghz_per_v", -model_gain / 1e9);
    print_figure("preset10_integral_per_us2", by_run * 1e-12);
    print_figure("model_integral_per_us2", by_model * 1e-12);
    const double difference = 100 * (by_run / by_model - 1);
    print_figure("integral_difference_pct", difference);
    std::fprintf(stderr, "preset10_*, model_kvco_ghz_per_v, model_integral_per_us2 and integral_difference_pct: run "
                         "preset10, transistors, %d cycles with vctrl %.1f mV above the trim\n",
                 cycles, 1e3 * (open.vctrl - trimmed.vctrl));
    return std::fabs(difference);
}

// Ten cycles on transistors started in lock go beside the fit and the
// settling run on the fitted stand-ins. Each figure names its run on the
// error output.
void run_fallback(Session& session, const Band& band, std::vector<Trim> trims, EarlyFit early_fit,
                  const std::shared_future<model::Parameters>& gains_part,
                  const std::shared_future<model::Parameters>& model_part) {
    const double vdd = session.corner().vdd;
    print_figure("two_run_fallback", 1);
    const Trim trimmed = trims.back();

    auto lock_part = std::async(std::launch::async, [&session, &band, &trimmed, &model_part, vdd] {
        Closed lock = close_loop(session, "lock10", band, trimmed, lock_error, lock_cycles);
        print_figure("lock10_cpu_s", lock.run.cpu_seconds);
        print_figure("lock10_count_worst", worst_ring_count(lock, vdd));
        print_figure("lock10_correction_pct", 100 * (lock.errors.front() - lock.errors.back()) / lock.errors.front());
        print_figure("lock10_vctrl_move_mv", 1e3 * vctrl_move(lock));
        print_power(session, lock, lock_cycles / 2);
        Comparison comparison = compare_step(model_part.get(), band, trimmed, lock);
        print_figure("lock10_step_error_pct", comparison.error_pct);
        const double proportional = compare_proportional(lock.errors, comparison.predicted, "lock10");
        std::fprintf(stderr, "lock10_*, power_mw, reset_pulse_ps, model_vctrl_v, model_proportional_per_cycle and "
                             "proportional_difference_pct: run lock10, transistors, %d cycles from %.0f ps\n",
                     lock_cycles, lock_error * 1e12);
        return std::max(comparison.error_pct, std::fabs(proportional));
    });

    // The integral run starts from the fit's open run when that lies at the
    // preset, and from an open run of its own otherwise. The ring runs slow
    // there, so its fb edges drift later by one slip a cycle. The reference
    // is placed one slip ahead of the open run's fb edge, which puts the
    // reference edge before it on the fb edge before it, as in lock, and the
    // detector starts idle. A reference on the fb edge itself leaves up
    // pending from the edge before and starts the loop a cycle off.
    std::promise<Trim> preset_open;
    auto preset_part = std::async(std::launch::async, [&session, &band, &trimmed, &model_part,
                                                       open_part = preset_open.get_future()]() mutable {
        const Trim open = open_part.get();
        const double slip = period / (1 + open.error) - period;
        if (!(slip > 0 && slip < period / 4)) throw Failure("preset10: the open run is not slow by less than a quarter period");
        const Closed preset = close_loop(session, "preset10", band, open, slip, lock_cycles);
        print_figure("preset10_cpu_s", preset.run.cpu_seconds);
        return compare_integral(model_part.get(), band, trimmed, open, preset);
    });
    bool preset_given = false;

    std::exception_ptr failure;
    try {
        // Two trims a fraction of a millivolt apart give no tuning slope (ss,
        // whose first guess lands within 0.1% of the target), so the fit takes
        // its own open run 10 mV away unless the trims already span 5 mV.
        const bool own_run = std::fabs(trims.front().vctrl - trimmed.vctrl) < fit_spread;
        const double fit_vctrl = trimmed.vctrl + fit_step;
        std::unique_ptr<Trim> fit_run;
        if (early_fit.run.valid()) {
            if (own_run && early_fit.vctrl == fit_vctrl) {
                fit_run = std::make_unique<Trim>(early_fit.run.get());
            } else {
                try {
                    early_fit.run.get();
                } catch (...) {
                }
                std::fprintf(stderr, "run trim_fit: the trims span %.1f mV, so the fit takes no run of its own\n",
                             1e3 * std::fabs(trims.front().vctrl - trimmed.vctrl));
            }
        }
        if (own_run && !fit_run) fit_run = std::make_unique<Trim>(trim_run(session, band.index, fit_vctrl, "trim_fit"));
        if (fit_run) preset_open.set_value(*fit_run);
        else preset_open.set_value(trim_run(session, band.index, fit_vctrl, "preset_open"));
        preset_given = true;
        if (fit_run) trims.push_back(std::move(*fit_run));

        const model::Parameters& gains = gains_part.get();
        Fit fit = fit_stand_ins(band, trims.front(), trims.back(), gains.band[band.index].kvbp, gains.divider_delay);
        print_figure("fit_kvbn_ghz_per_v", fit.values.at("beh_ring_kvbn") / 1e9);
        print_figure("fit_gvbp", fit.values.at("beh_ring_gvbp"));
        Session fitted = session.with_netlist(fitted_netlist(session, fit));

        Trim open = trim_run(fitted, band.index, trimmed.vctrl, "settle_open");
        print_figure("settle_open_residual_pct", 100 * open.error);
        Closed settle = close_loop(fitted, "settle", band, open, initial_error, closed_cycles);
        print_figure("settle_cpu_s", settle.run.cpu_seconds);
        print_settling(settle);
        print_spur(settle, judged_cycles);
        Comparison comparison = compare_step(model_part.get(), band, open, settle, "settle_", "settle");
        print_figure("settle_step_error_pct", comparison.error_pct);
        std::fprintf(stderr, "initial_error_ps, lock_pp_ps, phase_error_ps, vctrl_move_mv, spur_dbc and settle_*: "
                             "run settle, behavioural ring, buffers and divider fitted at this corner\n");
        write_lock_table(settle, comparison.predicted);
    } catch (...) {
        failure = std::current_exception();
    }
    if (!preset_given) preset_open.set_exception(std::make_exception_ptr(Failure("preset10: no open run at the preset")));
    double worst = 0;
    bool compared = true;
    for (auto* part : {&lock_part, &preset_part}) {
        try {
            worst = std::max(worst, part->get());
        } catch (...) {
            compared = false;
            if (!failure) failure = std::current_exception();
        }
    }
    if (compared) print_figure("step_error_pct", worst);
    if (failure) std::rethrow_exception(failure);
}

// ----------------------------------------------------------------------------
// Settled steps, outside sign-off
// ----------------------------------------------------------------------------

// The review's linear estimates give 71 to 80 reference cycles for a phase
// step to settle to 2% and 113 to 159 for a frequency step. The frequency
// step presets the ring 0.5% fast, which keeps the error near the size of
// the phase step and inside the detector's linear range.
constexpr int phase_step_cycles = 80;
constexpr int frequency_step_cycles = 130;
constexpr double frequency_step = 5e-3;

struct StepRecord {
    std::string kind;
    int band = -1;
    double open_error = 0;          // fb frequency over the reference, less 1, open run with the preset
    double reset_pulse = 0;         // s
    std::vector<double> errors;     // s per reference cycle
};

fs::path record_path() {
    return fs::path(std::getenv("SIGNOFF_DIR")) / "step_record.txt";
}

void write_record(const StepRecord& record) {
    std::ofstream file(record_path());
    char line[128];
    file << "kind " << record.kind << '\n' << "band " << record.band << '\n';
    std::snprintf(line, sizeof line, "open_error %.12g\nreset_pulse %.12g\nerrors", record.open_error, record.reset_pulse);
    file << line;
    for (double error : record.errors) {
        std::snprintf(line, sizeof line, " %.12g", error);
        file << line;
    }
    file << '\n';
    if (!file) throw Failure("cannot write " + record_path().string());
}

StepRecord read_record(const std::string& kind) {
    std::istringstream in(read_text(record_path()));
    StepRecord record;
    std::set<std::string> seen;
    for (std::string line; std::getline(in, line);) {
        std::istringstream words(line);
        std::string key;
        words >> key;
        if (key.empty()) continue;
        if (!seen.insert(key).second) throw Failure("step record: " + key + " given twice");
        auto number = [&](double& value) {
            if (!(words >> value) || !std::isfinite(value)) throw Failure("step record: " + key + " is not a number");
        };
        if (key == "kind") words >> record.kind;
        else if (key == "band") {
            double band = -1;
            number(band);
            record.band = int(band);
        } else if (key == "open_error") number(record.open_error);
        else if (key == "reset_pulse") number(record.reset_pulse);
        else if (key == "errors") {
            for (std::string word; words >> word;) {
                char* end = nullptr;
                const double value = std::strtod(word.c_str(), &end);
                if (*end || !std::isfinite(value)) throw Failure("step record: error '" + word + "' is not a number");
                record.errors.push_back(value);
            }
        } else {
            throw Failure("step record: unknown entry " + key);
        }
        if (!words.eof() && key != "errors") {
            std::string rest;
            if (words >> rest) throw Failure("step record: more than one value for " + key);
        }
    }
    for (const char* key : {"kind", "band", "open_error", "reset_pulse", "errors"})
        if (!seen.count(key)) throw Failure(std::string("step record: no ") + key);
    if (record.kind != kind) throw Failure("step record holds a " + record.kind + " step, not a " + kind + " step");
    if (record.errors.size() < 8) throw Failure("step record: too few cycles");
    return record;
}

// Band search, trim and the closed run with the step. The control window is
// not run, so the trim goes unclamped.
StepRecord run_step_transistors(Session& session, const Band& band, const std::string& kind) {
    ControlWindow unclamped(session, true);
    std::vector<Trim> trims = trim_preset(session, unclamped, band);

    Trim open = trims.back();
    double error = initial_error;
    int cycles = phase_step_cycles;
    if (kind == "frequency") {
        open = trim_run(session, band.index, trims.back().vctrl - frequency_step * target / band.gain, "frequency_open");
        print_figure("frequency_open_error_pct", 100 * open.error);
        error = 0;
        cycles = frequency_step_cycles;
    }
    Closed closed = close_loop(session, kind, band, open, error, cycles);
    print_figure("step_cpu_s", closed.run.cpu_seconds);

    StepRecord record;
    record.kind = kind;
    record.band = band.index;
    record.open_error = open.error;
    record.reset_pulse = reset_pulse(closed, session.corner().vdd);
    record.errors = closed.errors;
    write_record(record);
    return record;
}

// Both responses fitted as second-order steps, with a frequency term for
// the frequency step, and the model's run written beside the transistors'
int run_step(Session& session, const std::string& kind) {
    if (kind != "phase" && kind != "frequency")
        throw Failure("KITSPAN_LOOP_STEP must be phase or frequency, not '" + kind + "'");
    const char* recorded = std::getenv("KITSPAN_LOOP_STEP_RECORDED");
    const bool from_record = recorded && std::string(recorded) == "1";

    Band band = find_band(session);
    StepRecord record = from_record ? read_record(kind) : run_step_transistors(session, band, kind);
    if (record.band != band.index) throw Failure("step record: band " + std::to_string(record.band) + ", not the searched band");

    model::Parameters parameters = measure_gains(session, band);
    measure_plant(session, band, parameters);
    measure_third_point(session, band, parameters);
    parameters.reset_pulse = record.reset_pulse;
    const int cycles = int(record.errors.size());
    const ModelRun model_run = run_model(parameters, band, record.open_error, record.errors.front(), cycles);

    auto fit = [&](const std::vector<double>& errors) {
        return kind == "phase" ? model::fit_step(errors, period) : model::fit_frequency_step(errors, period);
    };
    const model::StepFit by_run = fit(record.errors), by_model = fit(model_run.errors);
    print_figure("step_cycles", cycles);
    print_figure("transistor_bw_mhz", by_run.bandwidth / 1e6);
    print_figure("transistor_damping", by_run.damping);
    print_figure("model_bw_mhz", by_model.bandwidth / 1e6);
    print_figure("model_damping", by_model.damping);
    print_figure("bw_difference_pct", 100 * (by_run.bandwidth / by_model.bandwidth - 1));
    print_figure("damping_difference_pct", 100 * (by_run.damping / by_model.damping - 1));
    print_figure("transistor_fit_residual_ps", by_run.rms_residual * 1e12);
    print_figure("model_fit_residual_ps", by_model.rms_residual * 1e12);
    if (kind == "frequency") {
        print_figure("transistor_frequency_step_pct", 100 * by_run.frequency_step);
        print_figure("model_frequency_step_pct", 100 * by_model.frequency_step);
    }
    double largest = 0;
    for (int k = 0; k < cycles; ++k) largest = std::max(largest, std::fabs(model_run.errors[k] - record.errors[k]));
    print_figure("largest_difference_ps", largest * 1e12);

    // the linear loop of the same band at N = 16, as the model bench gives it
    const model::Response linear = model::closed_loop(parameters, band.index, ratio);
    print_figure("model_linear_bw_mhz", linear.bandwidth / 1e6);
    print_figure("model_linear_damping", linear.gains.damping);
    print_figure("model_ref_over_bw", linear.ref_over_bw);
    print_figure("model_peaking_db", linear.peaking_db);

    std::ofstream table(std::string(std::getenv("SIGNOFF_DIR")) + "/lock.csv");
    table << "cycle,phase_error_ps,model_ps\n";
    for (int k = 0; k < cycles; ++k) table << k << ',' << record.errors[k] * 1e12 << ',' << model_run.errors[k] * 1e12 << '\n';
    if (!table) throw Failure("cannot write lock.csv");
    print_figure("bench_cpu_s", ngspice_cpu_seconds());
    return 0;
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

// Runs that do not wait on each other go side by side, each one ngspice on
// one thread. The band search, the trims and the closed run wait on each
// other on the main thread, and the model's figures follow the band search
// on a thread of their own. A corner named in KITSPAN_LOOP_FALLBACK takes the
// two-run fallback in place of the closed run. Figures are printed as they
// are measured; every part is waited for before the first failure is
// reported.
int run_loop(Session& session) {
    if (const char* step = std::getenv("KITSPAN_LOOP_STEP")) return run_step(session, step);
    const auto started = std::chrono::steady_clock::now();
    const bool fallback = takes_fallback(session.corner());
    std::exception_ptr failure;
    auto keep = [&](auto&& part) {
        try {
            part();
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    };
    ControlWindow control(session);

    Band band;
    keep([&] { band = find_band(session); });

    if (band.index >= 0) {
        std::promise<RingTrace> first_trim;
        const std::shared_future<RingTrace> first_trace = first_trim.get_future().share();
        std::promise<model::Parameters> gains_promise;
        std::shared_future<model::Parameters> gains_part = gains_promise.get_future().share();
        std::shared_future<model::Parameters> model_part =
            std::async(std::launch::async, [&session, band, &gains_promise, &first_trace] {
                model::Parameters parameters;
                try {
                    parameters = measure_gains(session, band, &first_trace);
                } catch (...) {
                    gains_promise.set_exception(std::current_exception());
                    throw;
                }
                gains_promise.set_value(parameters);
                measure_plant(session, band, parameters);
                measure_third_point(session, band, parameters);
                return parameters;
            }).share();

        EarlyFit early_fit;

        std::vector<Trim> trims;
        Closed closed;
        bool have_closed = false;
        keep([&] {
            {
                // the pulse pair makes its own plain run when no trim gave one
                struct Unanswered {
                    std::promise<RingTrace>& promise;
                    ~Unanswered() {
                        try {
                            promise.set_exception(std::make_exception_ptr(Failure("no first trim at the pulse's vctrl")));
                        } catch (const std::future_error&) {
                        }
                    }
                } unanswered{first_trim};
                trims = trim_preset(session, control, band, fallback ? &early_fit : nullptr, &first_trim);
            }
            if (fallback) return;
            closed = close_loop(session, "closed", band, trims.back(), initial_error, closed_cycles);
            print_figure("closed_cpu_s", closed.run.cpu_seconds);
            print_settling(closed);
            print_spur(closed, judged_cycles);
            print_power(session, closed, judged_cycles);
            have_closed = true;
        });

        if (!fallback) {
            model::Parameters parameters;
            bool have_model = false;
            keep([&] {
                parameters = model_part.get();
                have_model = true;
            });
            std::vector<double> predicted;
            if (have_closed && have_model) keep([&] {
                Comparison comparison = compare_step(parameters, band, trims.back(), closed);
                predicted = comparison.predicted;
                const double proportional = compare_proportional(closed.errors, predicted, "transistor");
                print_figure("step_compare_pct", comparison.error_pct);
                print_figure("step_error_pct", std::max(comparison.error_pct, std::fabs(proportional)));
            });
            if (have_closed) keep([&] { write_lock_table(closed, predicted); });
        } else if (!trims.empty()) {
            keep([&] { run_fallback(session, band, trims, std::move(early_fit), gains_part, model_part); });
        }
        if (early_fit.run.valid()) keep([&] { early_fit.run.get(); });
        keep([&] { model_part.get(); });
    }

    const std::chrono::duration<double> wall = std::chrono::steady_clock::now() - started;
    print_figure("bench_cpu_s", ngspice_cpu_seconds());
    print_figure("bench_wall_s", wall.count());
    if (failure) std::rethrow_exception(failure);
    return 0;
}

}  // namespace kitspan::bench
