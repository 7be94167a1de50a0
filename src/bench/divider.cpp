// ----------------------------------------------------------------------------
// divider.cpp    divider on the top band, delay and start-up pull
// ----------------------------------------------------------------------------
#include "divider.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <exception>
#include <future>
#include <map>

#include "benches.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

using namespace divider;

constexpr double reference = 250e6;
constexpr double pilot_time = 1.5e-9;
constexpr double pilot_settle = 0.75e-9;
constexpr double pilot_step = 2e-12;
constexpr double delay_step = 2e-12;
constexpr double slowest_delay_band = 0.8 * divider::ratio * reference;
constexpr double search_time = 3e-9;
constexpr double search_settle = 1e-9;

constexpr double pull_time = 600e-9;
constexpr double pull_step = 100e-12;
constexpr double pull_tolerance = 2e-3;
constexpr double still = 0.1e-3;             // V, largest drift over the last fifth of a pull run

Params divider_params(int band, double vctrl, double step, double stop) {
    Params params = band_params(band);
    for (int bit = 0; bit < 5; ++bit) params["r" + std::to_string(bit)] = (ratio >> bit) & 1;
    params["pull"] = 0;
    params["vctrl0"] = vctrl;
    params["tstep"] = step;
    params["tstop"] = stop;
    return params;
}

// At -20 C the whole top's operating point fails now and then at one
// preset vctrl and converges 3 mV either side of it, so a failed run is
// repeated there before it counts as a failure. used, when given, receives
// the preset that ran.
Run run_nudged(Session& session, const std::string& label, Params params, double stop, double* used = nullptr) {
    const double preset = params.at("vctrl0");
    for (double nudge : {0.0, 3e-3, -3e-3}) {
        params["vctrl0"] = preset + nudge;
        try {
            Run run = session.run(label, "bench/divider.sp", params, stop);
            if (used) *used = preset + nudge;
            return run;
        } catch (const Failure& failure) {
            if (nudge < 0) throw;
            std::fprintf(stderr, "run %s: %s; again with vctrl %+.0f mV off its preset\n", label.c_str(), failure.what(),
                         1e3 * (nudge == 0 ? 3e-3 : -3e-3));
        }
    }
    throw Failure(label + ": no run");
}

std::vector<double> ring_edges(const Run& run, double from = start_up) {
    const auto& time = run.data.columns.at(0);
    std::vector<double> tap = run.data.column("v(xcore.tapp)");
    const auto& tapn = run.data.column("v(xcore.tapn)");
    for (size_t k = 0; k < tap.size(); ++k) tap[k] -= tapn[k];
    return meas::crossings(time, tap, 0.0, meas::Edge::rising, from);
}

// The band for N = 16 is searched on this deck rather than the oscillator
// bench's, so that the divider's figures do not hang on another deck's
// operating point.
double ring_at_middle(Session& session, int band) {
    const double vdd = session.corner().vdd;
    Run run = run_nudged(session, "search_band" + std::to_string(band), divider_params(band, vdd / 2, delay_step, search_time),
                         search_time);
    auto edges = ring_edges(run, search_settle);
    if (edges.size() < 3) throw Failure("search: band " + std::to_string(band) + " does not run at vdd/2");
    return meas::mean_frequency(edges);
}

double pull_from(Session& session, double start, double& level) {
    const double vdd = session.corner().vdd;
    Params params = band_params(largest_c1_band);
    params["pull"] = 1;
    params["vctrl0"] = start;
    params["tstep"] = pull_step;
    params["tstop"] = pull_time;
    char label[32];
    std::snprintf(label, sizeof label, "pull_from_%03.0fmV", 1000 * start);
    Run run = session.run(label, "bench/divider.sp", params, pull_time);

    const auto& time = run.data.columns.at(0);
    const auto& vctrl = run.data.column("v(vctrl)");
    auto rises = meas::crossings(time, run.data.column("v(hold)"), vdd / 2, meas::Edge::rising);
    if (rises.size() != 1) throw Failure(std::string(label) + ": hold did not rise exactly once");

    // vctrl must have come to rest before its level is taken
    auto later = std::lower_bound(time.begin(), time.end(), 0.8 * pull_time) - time.begin();
    double lowest = *std::min_element(vctrl.begin() + later, vctrl.end());
    double highest = *std::max_element(vctrl.begin() + later, vctrl.end());
    if (highest - lowest > still) {
        char text[160];
        std::snprintf(text, sizeof text, "%s: vctrl still moves by %.2f mV over the last fifth of the run", label,
                      1e3 * (highest - lowest));
        throw Failure(text);
    }
    level = vctrl.back();
    if (std::fabs(level - vdd / 2) > pull_tolerance) {
        char text[160];
        std::snprintf(text, sizeof text, "%s: hold leaves vctrl at %.4f V, outside vdd/2 +/- 2 mV", label, level);
        throw Failure(text);
    }
    return settle_time(time, vctrl, vdd / 2, pull_tolerance, rises.front());
}

}  // namespace

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

DividerCount divider_count(Session& session, int band, double vctrl, const std::string& label) {
    const double vdd = session.corner().vdd;

    // ring period from a short run at a coarse step. The count run starts from
    // the preset that the short run took, because a preset whose operating
    // point fails does so at every step limit.
    double preset = vctrl;
    Run pilot = run_nudged(session, label + "_pilot", divider_params(band, vctrl, pilot_step, pilot_time), pilot_time, &preset);
    auto pilot_edges = ring_edges(pilot, pilot_settle);
    if (pilot_edges.size() < 3) throw Failure(label + ": the ring does not run in the pilot run");
    const CountPlan plan = count_plan(1 / meas::mean_frequency(pilot_edges));

    double step = plan.step;
    for (int attempt = 0;; ++attempt) {
        Run run = run_nudged(session, label, divider_params(band, preset, step, plan.stop), plan.stop);
        const auto& time = run.data.columns.at(0);
        auto fb = meas::crossings(time, run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, start_up);
        auto clock = ring_edges(run);
        if (int(fb.size()) < least_periods + 1 || clock.size() < 3)
            throw Failure(label + ": " + std::to_string(fb.size()) + " fb edges after start-up, the divider or its buffer stopped");

        DividerCount count;
        count.ratio = worst_count(clock, fb, ratio);
        std::vector<double> counted(std::lower_bound(clock.begin(), clock.end(), fb.front()),
                                    std::lower_bound(clock.begin(), clock.end(), fb.back()));
        if (counted.size() < 2) throw Failure(label + ": the ring stopped");
        count.ring = meas::mean_frequency(counted);
        count.vctrl = meas::time_average(time, run.data.column("v(xcore.vctrl)"), start_up, time.back());
        auto points = std::lower_bound(time.begin(), time.end(), counted.back()) -
                      std::lower_bound(time.begin(), time.end(), counted.front());
        count.steps_per_cycle = double(points) / (counted.size() - 1);
        if (count.steps_per_cycle >= least_steps) return count;
        if (attempt > 0) throw Failure(label + ": fewer than 50 time points a ring period at a finer step");
        step *= count.steps_per_cycle / (1.1 * least_steps);
    }
}

double divider_delay(Session& session, int band, double ring_hz) {
    const double vdd = session.corner().vdd;
    for (bool longer : {false, true}) {
        const double stop = delay_stop(ring_hz, longer);
        Run run = run_nudged(session, longer ? "delay_longer" : "delay", divider_params(band, vdd / 2, delay_step, stop), stop);
        const auto& time = run.data.columns.at(0);
        auto fb = meas::crossings(time, run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, start_up);
        auto clock = meas::crossings(time, run.data.column("v(xcore.clk_div)"), vdd / 2, meas::Edge::rising, start_up);
        if (fb.size() < 2) {
            if (longer) throw Failure("delay: fewer than two fb edges after start-up");
            std::fprintf(stderr, "run delay: fewer than two fb edges after start-up; again for two fb periods\n");
            continue;
        }
        if (worst_count(clock, fb, ratio) != ratio) throw Failure("delay: the divider does not count 16 at vdd/2");
        return launch_delay(clock, fb);
    }
    throw Failure("delay: no run");
}

double divider_delay(Session& session, int band) {
    return divider_delay(session, band, slowest_delay_band);
}

StartupPull startup_pull(Session& session) {
    const double vdd = session.corner().vdd;
    StartupPull pull;
    double from_low = 0, from_high = 0;
    pull.settle_from_low = pull_from(session, 0, from_low);
    pull.settle_from_high = pull_from(session, vdd, from_high);
    pull.level = std::fabs(from_low - vdd / 2) > std::fabs(from_high - vdd / 2) ? from_low : from_high;
    pull.settle = std::max(pull.settle_from_low, pull.settle_from_high);
    return pull;
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

// The runaway count goes beside the start-up pull, each one ngspice on one
// thread. Every part is waited for before the first failure is reported.
// The band for N = 16 and the divider's delay in it are for design work
// alone and run only with KITSPAN_DIVIDER_DELAY=1, since no row reads them
// and the model and loop benches measure the delay at the corner themselves.
int run_divider(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const bool delay_runs = design_runs("KITSPAN_DIVIDER_DELAY");
    std::exception_ptr failure;
    auto keep = [&](auto&& part) {
        try {
            part();
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    };

    // top band with vctrl where up held on leaves it
    auto runaway_part = std::async(std::launch::async, [&session] {
        Window window = pump_window(session, 0.10);
        DividerCount count = divider_count(session, bands - 1, window.floor, "runaway");
        print_figure("runaway_ratio", count.ratio);
        print_figure("runaway_ghz", count.ring / 1e9);
        print_figure("runaway_vctrl_v", count.vctrl);
        print_figure("runaway_steps_per_cycle", count.steps_per_cycle);
    });

    keep([&] {
        StartupPull pull = startup_pull(session);
        print_figure("startup_level_v", pull.level);
        print_figure("startup_settle_ns", pull.settle * 1e9);
        print_figure("startup_from_low_ns", pull.settle_from_low * 1e9);
        print_figure("startup_from_high_ns", pull.settle_from_high * 1e9);
    });

    // band for N = 16 at vdd/2, as the search picks it
    if (delay_runs) keep([&] {
        std::map<int, double> measured;
        int band = search_band([&](int b) {
            if (!measured.count(b)) measured[b] = ring_at_middle(session, b);
            return measured[b];
        }, ratio * reference);
        print_figure("delay_band", band);
        print_figure("divider_delay_ps", divider_delay(session, band, measured.at(band)) * 1e12);
    });

    keep([&] { runaway_part.get(); });
    if (failure) std::rethrow_exception(failure);
    print_figure("bench_cpu_s", ngspice_cpu_seconds());
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
