// ----------------------------------------------------------------------------
// loop.cpp    closed-loop bench: band, preset trim, 60 cycles closed
// ----------------------------------------------------------------------------
#include <algorithm>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <future>
#include <map>
#include <string>
#include <utility>
#include <vector>

#include "benches.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

constexpr double reference = 250e6;
constexpr double period = 1 / reference;
constexpr int ratio = 16;
constexpr double target = ratio * reference;
constexpr double initial_error = 100e-12;     // fb lags the reference
constexpr int closed_cycles = 60;
constexpr int judged_cycles = 20;
constexpr double trim_tolerance = 5e-4;       // of the fb frequency
constexpr int trim_cycles = 5;
constexpr double start_up = 3e-9;             // ring start and bias settling
constexpr int most_trim_runs = 6;

double value_at(const std::vector<double>& time, const std::vector<double>& value, double when) {
    auto after = std::lower_bound(time.begin(), time.end(), when);
    if (after == time.begin() || after == time.end()) throw Failure("no sample around the requested time");
    size_t k = after - time.begin();
    double share = (when - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

Params loop_params(int band) {
    Params params = band_params(band);
    for (int bit = 0; bit < 5; ++bit) params["r" + std::to_string(bit)] = (ratio >> bit) & 1;
    return params;
}

struct Pfd {
    double reset_pulse = 0;
    double window_late = 0;
    double window_early = 0;
    int wrong = 0;            // verdicts that contradict the pulse
};

// narrow is sampled at the next rising reference edge, as the logic does. A
// verdict is wrong when it is high for a pulse over 400 ps (beyond any corner's
// window) or with no feedback, or low for a pulse under 100 ps.
struct Verdicts {
    double window = -1;
    int wrong = 0;
};

Verdicts judge(const std::vector<double>& time, const std::vector<double>& narrow, const std::vector<double>& ref,
               const std::vector<double>& offsets, double vdd) {
    Verdicts verdicts;
    double widest_narrow = -1, narrowest_wide = -1;
    for (size_t k = 1; k + 1 < ref.size(); ++k) {
        bool high = value_at(time, narrow, ref[k + 1] - 5e-12) > vdd / 2;
        if (offsets.empty()) {
            verdicts.wrong += high;
            continue;
        }
        if (k >= offsets.size()) break;
        double pulse = std::fabs(offsets[k]);
        if ((high && pulse > 400e-12) || (!high && pulse < 100e-12)) ++verdicts.wrong;
        if (high) widest_narrow = std::max(widest_narrow, pulse);
        else if (narrowest_wide < 0 && widest_narrow >= 0) narrowest_wide = pulse;
    }
    if (!offsets.empty()) {
        if (widest_narrow < 0 || narrowest_wide < 0) throw Failure("pfd: narrow never changed its verdict over a slipping run");
        verdicts.window = 0.5 * (widest_narrow + narrowest_wide);
    }
    return verdicts;
}

Pfd measure_pfd(Session& session) {
    const double vdd = session.corner().vdd;
    Pfd pfd;
    for (const char* name : {"pfd_late", "pfd_early", "pfd_absent"}) {
        // 27 cycles slip the pulse from 0 to 520 ps; 8 cycles show an absent fb
        const std::string which = name;
        const double stop = which == "pfd_absent" ? 32e-9 : 108e-9;
        Params params = {{"tstop", stop}, {"slip", which == "pfd_early" ? -20e-12 : 20e-12},
                         {"fb_on", which == "pfd_absent" ? 0.0 : 1.0}};
        Run run = session.run(which, "bench/pfd.sp", params, stop);
        const auto& time = run.data.columns.at(0);
        auto ref = meas::crossings(time, run.data.column("v(refin)"), vdd / 2, meas::Edge::rising);
        std::vector<double> offsets;
        if (which != "pfd_absent")
            offsets = meas::phase_errors(ref, meas::crossings(time, run.data.column("v(fbin)"), vdd / 2, meas::Edge::rising));
        Verdicts verdicts = judge(time, run.data.column("v(narrow)"), ref, offsets, vdd);
        pfd.wrong += verdicts.wrong;
        if (which == "pfd_early") pfd.window_early = verdicts.window;
        if (which != "pfd_late") continue;
        pfd.window_late = verdicts.window;

        // fb lags, so dn is the reset pulse alone while the error is small
        auto rises = meas::crossings(time, run.data.column("v(dn)"), vdd / 2, meas::Edge::rising);
        auto falls = meas::crossings(time, run.data.column("v(dn)"), vdd / 2, meas::Edge::falling);
        std::vector<double> widths;
        for (double rise : rises) {
            auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
            auto before = std::upper_bound(ref.begin(), ref.end(), rise);
            if (fall == falls.end() || before == ref.begin()) continue;
            double lag = rise - *(before - 1);
            if (lag > 0 && lag < 100e-12) widths.push_back(*fall - rise);
        }
        if (widths.empty()) throw Failure("pfd: no dn pulse at small phase error, so no reset pulse");
        std::sort(widths.begin(), widths.end());
        pfd.reset_pulse = widths[widths.size() / 2];
    }
    return pfd;
}

struct Poles {
    double vbp = 1e30;        // Hz, -3 dB of the vbp impedance
    double replica = 1e30;    // Hz, -3 dB of vctrl to vbp
};

double corner_frequency(const std::vector<double>& frequency, const std::vector<double>& magnitude) {
    for (size_t k = 1; k < frequency.size(); ++k)
        if (magnitude[k] < magnitude.front() / std::sqrt(2.0)) return frequency[k];
    throw Failure("bias: no -3 dB point inside the ac sweep");
}

Poles measure_poles(Session& session, const Window& window, int band) {
    Poles poles;
    for (double level : {window.low, window.high}) {
        Params params = band_params(band);
        params["vctrl_set"] = level;
        char label[32];
        std::snprintf(label, sizeof label, "bias_%03.0fmV", 1000 * level);
        Run run = session.run(label, "bench/bias.sp", params, 0);
        const auto& frequency = run.data.columns.at(0);
        poles.replica = std::min(poles.replica, corner_frequency(frequency, run.data.column("replica")));
        poles.vbp = std::min(poles.vbp, corner_frequency(frequency, run.data.column("impedance")));
    }
    return poles;
}

struct Trim {
    double vctrl = 0;
    double error = 0;       // fb frequency over the reference, less 1
    Run run;
};

Trim trim_run(Session& session, int band, double vctrl, int index) {
    const double stop = start_up + trim_cycles * period;
    Params params = loop_params(band);
    params["vctrl0"] = vctrl;
    params["tstop"] = stop;
    Trim trim;
    trim.vctrl = vctrl;
    trim.run = session.run("trim" + std::to_string(index), "bench/loop.sp", params, stop);
    const auto& time = trim.run.data.columns.at(0);
    auto fb = meas::crossings(time, trim.run.data.column("v(fb)"), session.corner().vdd / 2, meas::Edge::rising, start_up);
    if (fb.size() < 3) throw Failure("trim: fewer than three fb edges in " + trim.run.name);
    trim.error = meas::mean_frequency(fb) / reference - 1;
    return trim;
}

// The vbp pole and replica bandwidth at the window's edges, the gain from the
// load gates alone, and the runaway case: the top band with vctrl where up
// held on leaves it, where the buffer and divider must still give one fb
// period for every N periods of the ring.
void measure_blocks(Session& session, const Window& window, int band, double at_middle) {
    const double vdd = session.corner().vdd;
    Poles poles = measure_poles(session, window, band);
    print_figure("vbp_pole_mhz", poles.vbp / 1e6);
    print_figure("replica_bw_mhz", poles.replica / 1e6);

    const double shift = 0.02;
    const double shifted = tune_running(session, band, vdd / 2, "kvbp_band" + std::to_string(band), shift).frequency;
    print_figure("kvbp_ghz_per_v", (at_middle - shifted) / shift / 1e9);

    const double stop = start_up + 8e-9;
    Params params = loop_params(bands - 1);
    params["vctrl0"] = window.floor;
    params["tstop"] = stop;
    Run run = session.run("runaway", "bench/loop.sp", params, stop);
    const auto& time = run.data.columns.at(0);
    auto fb = meas::crossings(time, run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, start_up);
    std::vector<double> tap = run.data.column("v(xcore.tapp)");
    const auto& tapn = run.data.column("v(xcore.tapn)");
    for (size_t k = 0; k < tap.size(); ++k) tap[k] -= tapn[k];
    auto clock = meas::crossings(time, tap, 0.0, meas::Edge::rising, start_up);
    if (fb.size() < 3 || clock.size() < 3) throw Failure("runaway: the divider or its buffer stopped");
    auto first = std::lower_bound(clock.begin(), clock.end(), fb.front());
    auto last = std::lower_bound(clock.begin(), clock.end(), fb.back());
    print_figure("runaway_vctrl_v", window.floor);
    print_figure("runaway_ghz", meas::mean_frequency(clock) / 1e9);
    print_figure("runaway_ratio", double(last - first) / (fb.size() - 1));
}

void print_pfd(Session& session) {
    Pfd pfd = measure_pfd(session);
    print_figure("reset_pulse_ps", pfd.reset_pulse * 1e12);
    print_figure("window_ps", pfd.window_late * 1e12);
    print_figure("window_early_ps", pfd.window_early * 1e12);
    print_figure("narrow_wrong", pfd.wrong);
}

// Preset trim (open loop, secant on vctrl), then the closed run from the
// trimmed vctrl with the reference 100 ps ahead of a settled fb edge
void trim_and_close(Session& session, const Window& window, int band, double at_middle, double gain) {
    const double vdd = session.corner().vdd;
    std::vector<Trim> trims;
    double vctrl = std::clamp(vdd / 2 + (at_middle - target) / gain, window.low, window.high);
    trims.push_back(trim_run(session, band, vctrl, 0));
    while (std::fabs(trims.back().error) > trim_tolerance) {
        if (int(trims.size()) >= most_trim_runs) break;
        const Trim& last = trims.back();
        double slope = -gain / target;
        if (trims.size() >= 2) {
            const Trim& before = trims[trims.size() - 2];
            if (std::fabs(last.vctrl - before.vctrl) > 1e-6) slope = (last.error - before.error) / (last.vctrl - before.vctrl);
        }
        if (!(slope < 0)) slope = -gain / target;
        vctrl = std::clamp(last.vctrl - last.error / slope, window.low, window.high);
        trims.push_back(trim_run(session, band, vctrl, int(trims.size())));
    }
    const Trim& trim = trims.back();
    print_figure("trim_runs", trims.size());
    print_figure("trim_vctrl_v", trim.vctrl);
    print_figure("trim_residual_pct", 100 * trim.error);

    // reference aligned 100 ps ahead of a settled fb edge of the trim run
    const auto& trim_time = trim.run.data.columns.at(0);
    auto fb_edges = meas::crossings(trim_time, trim.run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, start_up + 2 * period);
    auto ref_falls = meas::crossings(trim_time, trim.run.data.column("v(ref)"), vdd / 2, meas::Edge::falling);
    auto ref_rises = meas::crossings(trim_time, trim.run.data.column("v(xcore.refin)"), vdd / 2, meas::Edge::rising);
    if (fb_edges.empty() || ref_falls.empty() || ref_rises.empty()) throw Failure("trim: missing edges for alignment");
    const double input_delay = *std::lower_bound(ref_rises.begin(), ref_rises.end(), ref_falls.front()) - ref_falls.front();
    const double aligned = fb_edges.front() - initial_error;            // compared reference edge
    const double source_edge = aligned - input_delay;                   // source fall, mid-edge
    double tref = source_edge - 15e-12;
    while (tref > period) tref -= period;
    const double enable = aligned - period / 2;
    const double sync = aligned - period - period / 4;
    if (sync < start_up) throw Failure("closed: no room for the detector's sync edge before the aligned edge");
    const double stop = aligned + closed_cycles * period + 0.1e-9;

    Params params = loop_params(band);
    params["vctrl0"] = trim.vctrl;
    params["tref"] = tref;
    params["ten"] = enable;
    params["tsync"] = sync - input_delay - 15e-12;
    params["tstop"] = stop;
    Run closed = session.run("closed", "bench/loop.sp", params, stop);
    print_figure("closed_cpu_s", closed.cpu_seconds);

    // phase error per reference cycle at the detector's inputs
    const auto& time = closed.data.columns.at(0);
    auto ref = meas::crossings(time, closed.data.column("v(xcore.refin)"), vdd / 2, meas::Edge::rising, aligned - period / 2);
    auto fb = meas::crossings(time, closed.data.column("v(fb)"), vdd / 2, meas::Edge::rising, aligned - period / 2);
    auto errors = meas::phase_errors(ref, fb);
    if (int(errors.size()) < closed_cycles)
        throw Failure("closed: " + std::to_string(errors.size()) + " reference cycles compared, not " + std::to_string(closed_cycles));
    errors.resize(closed_cycles);
    {
        std::ofstream table(std::string(std::getenv("SIGNOFF_DIR")) + "/lock.csv");
        table << "cycle,phase_error_ps\n";
        for (int k = 0; k < closed_cycles; ++k) table << k << ',' << errors[k] * 1e12 << '\n';
    }
    std::vector<double> last(errors.end() - judged_cycles, errors.end());
    meas::Stats settled = meas::stats(last);
    print_figure("initial_error_ps", errors.front() * 1e12);
    print_figure("lock_pp_ps", settled.peak_to_peak * 1e12);
    print_figure("phase_error_ps", std::fabs(settled.mean) * 1e12);

    // spur and power over the judged cycles
    const double from = ref[closed_cycles - judged_cycles], to = from + judged_cycles * period;
    print_figure("spur_dbc", meas::spur_dbc(time, closed.data.column("v(clk_out)"), from, to, target, reference));
    std::vector<double> supply(time.size(), vdd), drawn = closed.data.column("i(vsup)");
    for (double& current : drawn) current = -current;
    print_figure("power_mw", 1e3 * meas::mean_power(time, supply, drawn, from, to));
}

}  // namespace

// Runs that do not wait on each other go side by side, each one ngspice on
// one thread: the control window and the detector's runs beside the band
// search, then the block figures beside the trim and the closed run. Figures
// are printed as they are measured; every part is waited for before the
// first failure is reported.
int run_loop(Session& session) {
    const double vdd = session.corner().vdd;
    std::exception_ptr failure;
    auto keep = [&](auto&& part) {
        try {
            part();
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    };

    auto window_part = std::async(std::launch::async, [&session] {
        std::map<std::pair<int, double>, TuningPoint> edge_runs;
        return control_window(session, edge_runs);
    });
    auto pfd_part = std::async(std::launch::async, [&session] { print_pfd(session); });

    // band for N = 16 and its gain at vdd/2
    int band = -1;
    double at_middle = 0, gain = 0;
    keep([&] {
        std::map<int, double> measured;
        const double middle = vdd / 2;
        band = search_band([&](int b) {
            if (!measured.count(b)) measured[b] = tune_running(session, b, middle, "search_band" + std::to_string(b)).frequency;
            return measured[b];
        }, target);
        at_middle = measured[band];
        const double step = 0.03;
        const double slower = tune_running(session, band, vdd / 2 + step, "gain_band" + std::to_string(band)).frequency;
        gain = (at_middle - slower) / step;   // Hz/V, falls as vctrl rises
        print_figure("band", band);
        print_figure("band_mid_ghz", at_middle / 1e9);
        print_figure("kvco_ghz_per_v", gain / 1e9);
    });

    Window window;
    bool have_window = false;
    keep([&] {
        window = window_part.get();
        have_window = true;
    });

    if (band >= 0 && have_window) {
        auto block_part = std::async(std::launch::async, [&session, window, band, at_middle] {
            measure_blocks(session, window, band, at_middle);
        });
        keep([&] { trim_and_close(session, window, band, at_middle, gain); });
        keep([&] { block_part.get(); });
    }
    keep([&] { pfd_part.get(); });

    if (failure) std::rethrow_exception(failure);
    return 0;
}

}  // namespace kitspan::bench
