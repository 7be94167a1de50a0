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

Params loop_params(int band) {
    Params params = band_params(band);
    for (int bit = 0; bit < 5; ++bit) params["r" + std::to_string(bit)] = (ratio >> bit) & 1;
    return params;
}

// ----------------------------------------------------------------------------
// Oscillator band and bias generator
// ----------------------------------------------------------------------------

struct Band {
    int index = -1;
    double at_middle = 0;     // Hz at vdd/2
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

    const double step = 0.03;
    const double slower = tune_running(session, band.index, vdd / 2 + step, "gain_band" + std::to_string(band.index)).frequency;
    band.gain = (band.at_middle - slower) / step;
    print_figure("band", band.index);
    print_figure("band_mid_ghz", band.at_middle / 1e9);
    print_figure("kvco_ghz_per_v", band.gain / 1e9);
    return band;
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

// The vbp pole and replica bandwidth at the window's edges, and the gain from
// the load gates alone
void measure_blocks(Session& session, const Window& window, const Band& band) {
    const double vdd = session.corner().vdd;
    Poles poles = measure_poles(session, window, band.index);
    print_figure("vbp_pole_mhz", poles.vbp / 1e6);
    print_figure("replica_bw_mhz", poles.replica / 1e6);

    const double shift = 0.02;
    const std::string label = "kvbp_band" + std::to_string(band.index);
    const double shifted = tune_running(session, band.index, vdd / 2, label, shift).frequency;
    print_figure("kvbp_ghz_per_v", (band.at_middle - shifted) / shift / 1e9);
}

// ----------------------------------------------------------------------------
// Preset trim and closed run
// ----------------------------------------------------------------------------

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

// Open loop, secant on vctrl until fb is within the tolerance of the reference
Trim trim_preset(Session& session, const Window& window, const Band& band) {
    const double vdd = session.corner().vdd;
    std::vector<Trim> trims;
    double vctrl = std::clamp(vdd / 2 + (band.at_middle - target) / band.gain, window.low, window.high);
    trims.push_back(trim_run(session, band.index, vctrl, 0));
    while (std::fabs(trims.back().error) > trim_tolerance) {
        if (int(trims.size()) >= most_trim_runs) break;
        const Trim& last = trims.back();
        double slope = -band.gain / target;
        if (trims.size() >= 2) {
            const Trim& before = trims[trims.size() - 2];
            if (std::fabs(last.vctrl - before.vctrl) > 1e-6) slope = (last.error - before.error) / (last.vctrl - before.vctrl);
        }
        if (!(slope < 0)) slope = -band.gain / target;
        vctrl = std::clamp(last.vctrl - last.error / slope, window.low, window.high);
        trims.push_back(trim_run(session, band.index, vctrl, int(trims.size())));
    }
    print_figure("trim_runs", trims.size());
    print_figure("trim_vctrl_v", trims.back().vctrl);
    print_figure("trim_residual_pct", 100 * trims.back().error);
    return trims.back();
}

struct Closed {
    std::vector<double> errors;     // s per reference cycle, fb late positive
};

// The closed run starts from the trimmed vctrl with the reference 100 ps
// ahead of a settled fb edge of the trim run.
Closed close_loop(Session& session, const Band& band, const Trim& trim) {
    const double vdd = session.corner().vdd;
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

    Params params = loop_params(band.index);
    params["vctrl0"] = trim.vctrl;
    params["tref"] = tref;
    params["ten"] = enable;
    params["tsync"] = sync - input_delay - 15e-12;
    params["tstop"] = stop;
    Run run = session.run("closed", "bench/loop.sp", params, stop);
    print_figure("closed_cpu_s", run.cpu_seconds);

    // phase error per reference cycle at the detector's inputs
    const auto& time = run.data.columns.at(0);
    auto ref = meas::crossings(time, run.data.column("v(xcore.refin)"), vdd / 2, meas::Edge::rising, aligned - period / 2);
    auto fb = meas::crossings(time, run.data.column("v(fb)"), vdd / 2, meas::Edge::rising, aligned - period / 2);
    Closed closed;
    closed.errors = meas::phase_errors(ref, fb);
    if (int(closed.errors.size()) < closed_cycles)
        throw Failure("closed: " + std::to_string(closed.errors.size()) + " reference cycles compared, not " +
                      std::to_string(closed_cycles));
    closed.errors.resize(closed_cycles);

    std::vector<double> last(closed.errors.end() - judged_cycles, closed.errors.end());
    meas::Stats settled = meas::stats(last);
    print_figure("initial_error_ps", closed.errors.front() * 1e12);
    print_figure("lock_pp_ps", settled.peak_to_peak * 1e12);
    print_figure("phase_error_ps", std::fabs(settled.mean) * 1e12);

    // vctrl over the run, to show the integral path at work
    const auto& vctrl = run.data.column("v(xcore.vctrl)");
    auto at = [&](double when) {
        auto after = std::lower_bound(time.begin(), time.end(), when);
        return vctrl[std::min<size_t>(after - time.begin(), time.size() - 1)];
    };
    print_figure("vctrl_move_mv", 1e3 * (at(stop) - at(aligned)));

    // spur and power over the judged cycles
    const double from = ref[closed_cycles - judged_cycles], to = from + judged_cycles * period;
    print_figure("spur_dbc", meas::spur_dbc(time, run.data.column("v(clk_out)"), from, to, target, reference));
    std::vector<double> supply(time.size(), vdd), drawn = run.data.column("i(vsup)");
    for (double& current : drawn) current = -current;
    print_figure("power_mw", 1e3 * meas::mean_power(time, supply, drawn, from, to));
    return closed;
}

void write_lock_table(const Closed& closed) {
    std::ofstream table(std::string(std::getenv("SIGNOFF_DIR")) + "/lock.csv");
    table << "cycle,phase_error_ps\n";
    for (int k = 0; k < closed_cycles; ++k) table << k << ',' << closed.errors[k] * 1e12 << '\n';
    if (!table) throw Failure("cannot write lock.csv");
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

// Runs that do not wait on each other go side by side, each one ngspice on
// one thread: the control window beside the band search, then the block
// figures beside the trim and the closed run. Figures are printed as they are
// measured; every part is waited for before the first failure is reported.
int run_loop(Session& session) {
    const auto started = std::chrono::steady_clock::now();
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

    Band band;
    keep([&] { band = find_band(session); });

    Window window;
    bool have_window = false;
    keep([&] {
        window = window_part.get();
        have_window = true;
        print_figure("window_low_v", window.low);
        print_figure("window_high_v", window.high);
    });

    if (band.index >= 0 && have_window) {
        auto block_part = std::async(std::launch::async, [&session, window, band] {
            measure_blocks(session, window, band);
        });
        keep([&] {
            Trim trim = trim_preset(session, window, band);
            Closed closed = close_loop(session, band, trim);
            write_lock_table(closed);
        });
        keep([&] { block_part.get(); });
    }

    const std::chrono::duration<double> wall = std::chrono::steady_clock::now() - started;
    print_figure("bench_wall_s", wall.count());
    if (failure) std::rethrow_exception(failure);
    return 0;
}

}  // namespace kitspan::bench
