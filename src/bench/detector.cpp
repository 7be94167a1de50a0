// ----------------------------------------------------------------------------
// detector.cpp    detector bench: verdicts, gate swing, charge per cycle
// ----------------------------------------------------------------------------
#include "detector.h"


#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <exception>
#include <fstream>
#include <future>
#include <string>

#include "benches.h"
#include "oscillator.h"

namespace kitspan::bench {

using namespace detector;

namespace {

constexpr double period        = 4e-9;
constexpr int    settle_cycles = 2;        // first comparisons, while the replica settles
constexpr double charge_slip   = 4e-12;
constexpr double charge_start  = -60e-12;
constexpr int    charge_cycles = 30;
constexpr double fit_span      = 12e-12;
constexpr double zero_span     = 5e-12;    // cycles taken as zero error for the gate swing
constexpr int    swing_near    = 1;        // compared cycles either side of zero in the gate swing run

constexpr double slipping_slip    = 20e-12;
constexpr int    slipping_fine    = 19;     // pulses 0 to 360 ps, past every corner's window
constexpr double slipping_coarse  = 80e-12; // then 440 and 520 ps
constexpr int    slipping_cycles  = 21;
constexpr int    absent_cycles    = 5;

}  // namespace

// ----------------------------------------------------------------------------
// Slipping runs
// ----------------------------------------------------------------------------

// fb_late and fb_early slip the pulse by 20 ps a cycle from 0 to 360 ps, past
// the widest window of any corner, and then to 440 and 520 ps, where every
// verdict must be wide. fb_absent holds fb for five cycles. Each cycle is
// judged at the next reference edge, so a run ends one cycle after its last
// pulse.
Slipping slipping_run(Session& session, const std::string& which) {
    const double vdd = session.corner().vdd;
    const bool absent = which == "fb_absent";
    const double stop = (absent ? absent_cycles : slipping_cycles + 1) * period;
    const double sign = which == "fb_early" ? -1 : 1;
    Params params = {{"offset", 0.0}, {"slip", sign * slipping_slip}, {"turn", slipping_fine},
                     {"slip2", sign * slipping_coarse}, {"fb_on", absent ? 0.0 : 1.0}, {"tstop", stop}};
    Run run = session.run(which, "bench/detector.sp", params, stop);
    const auto& time = run.data.columns.at(0);
    auto ref = meas::crossings(time, run.data.column("v(refin)"), vdd / 2, meas::Edge::rising);
    std::vector<double> offsets;
    if (!absent) offsets = meas::phase_errors(ref, meas::crossings(time, run.data.column("v(fbin)"), vdd / 2, meas::Edge::rising));
    Verdicts verdicts = judge(time, run.data.column("v(narrow)"), ref, offsets, vdd);
    Slipping result;
    result.wrong = verdicts.wrong;
    result.window = verdicts.window;
    if (which != "fb_late") return result;

    // fb lags, so dn is the reset pulse alone while the error is small
    result.reset_pulse = reset_pulse(time, run.data.column("v(dn)"), ref, vdd);
    return result;
}

double reset_pulse(const std::vector<double>& time, const std::vector<double>& dn, const std::vector<double>& ref,
                   double vdd) {
    auto rises = meas::crossings(time, dn, vdd / 2, meas::Edge::rising);
    auto falls = meas::crossings(time, dn, vdd / 2, meas::Edge::falling);
    std::vector<double> widths;
    for (double rise : rises) {
        auto fall = std::upper_bound(falls.begin(), falls.end(), rise);
        auto before = std::upper_bound(ref.begin(), ref.end(), rise);
        if (fall == falls.end() || before == ref.begin()) continue;
        double lag = rise - *(before - 1);
        if (lag > 0 && lag < 100e-12) widths.push_back(*fall - rise);
    }
    if (widths.empty()) throw Failure("detector: no dn pulse at small phase error, so no reset pulse");
    std::sort(widths.begin(), widths.end());
    return widths[widths.size() / 2];
}

// ----------------------------------------------------------------------------
// Charge per cycle
// ----------------------------------------------------------------------------

Charge measure_charge(Session& session) {
    const double vdd = session.corner().vdd;
    const double stop = 1e-9 + charge_cycles * period + 1e-9;
    Params params = {{"offset", charge_start}, {"slip", charge_slip}, {"fb_on", 1.0}, {"tstop", stop}};
    Run run = session.run("charge", "bench/detector.sp", params, stop);
    const auto& time = run.data.columns.at(0);

    // compared edges, dropping the settling cycles and any window past the end
    auto ref = meas::crossings(time, run.data.column("v(refin)"), vdd / 2, meas::Edge::rising);
    auto fb = meas::crossings(time, run.data.column("v(fbin)"), vdd / 2, meas::Edge::rising);
    auto errors = meas::phase_errors(ref, fb);
    std::vector<double> edges;
    Charge charge;
    for (size_t k = settle_cycles; k < errors.size(); ++k) {
        if (ref[k] + period / 2 > time.back()) break;
        edges.push_back(ref[k]);
        charge.phase_error.push_back(errors[k]);
    }
    if (int(edges.size()) < charge_cycles - settle_cycles - 2)
        throw Failure("charge: " + std::to_string(edges.size()) + " cycles compared, not " +
                      std::to_string(charge_cycles - settle_cycles));
    charge.c1 = cycle_charges(time, run.data.column("i_c1"), edges, period);
    charge.vbp = cycle_charges(time, run.data.column("i_vbp"), edges, period);

    Line c1 = fit_line(charge.phase_error, charge.c1, fit_span);
    Line vbp = fit_line(charge.phase_error, charge.vbp, fit_span);
    charge.gain_c1 = c1.slope;
    charge.gain_vbp = vbp.slope;
    charge.zero_c1 = c1.at_zero;
    charge.zero_vbp = vbp.at_zero;

    // pulse heights at every switch gate in the cycles around zero error
    charge.gate_swing = 1e30;
    for (size_t k = 0; k < edges.size(); ++k) {
        if (std::fabs(charge.phase_error[k]) > zero_span) continue;
        const double from = edges[k] - period / 4, to = edges[k] + period / 4;
        for (const char* gate : {"v(up)", "v(dn)"})
            charge.gate_swing = std::min(charge.gate_swing, pulse_height(time, run.data.column(gate), from, to, true, vdd));
        for (const char* gate : {"v(upb)", "v(dnb)"})
            charge.gate_swing = std::min(charge.gate_swing, pulse_height(time, run.data.column(gate), from, to, false, vdd));
    }
    if (charge.gate_swing > 1e29) throw Failure("charge: no cycle within 5 ps of zero phase error");
    return charge;
}

NearZeroRun slip_near_zero(Session& session, const std::string& name, int near) {
    const double vdd = session.corner().vdd;
    const int compared = 2 * near + 1;
    const double stop = 1e-9 + (settle_cycles + compared) * period + 1e-9;
    Params params = {{"offset", -(settle_cycles + near) * charge_slip}, {"slip", charge_slip}, {"fb_on", 1.0},
                     {"tstop", stop}};
    NearZeroRun result;
    result.run = session.run(name, "bench/detector.sp", params, stop);
    const auto& time = result.run.data.columns.at(0);

    auto ref = meas::crossings(time, result.run.data.column("v(refin)"), vdd / 2, meas::Edge::rising);
    auto fb = meas::crossings(time, result.run.data.column("v(fbin)"), vdd / 2, meas::Edge::rising);
    auto errors = meas::phase_errors(ref, fb);
    for (size_t k = settle_cycles; k < errors.size(); ++k) {
        if (ref[k] + period / 2 > time.back()) break;
        result.edges.push_back(ref[k]);
        result.phase_error.push_back(errors[k]);
    }
    if (int(result.edges.size()) != compared)
        throw Failure(name + ": " + std::to_string(result.edges.size()) + " cycles compared, not " +
                      std::to_string(compared));
    return result;
}

double measure_gate_swing(Session& session) {
    const NearZeroRun near = slip_near_zero(session, "gate_swing", swing_near);
    const auto& data = near.run.data;
    Gates gates = {data.column("v(up)"), data.column("v(dn)"), data.column("v(upb)"), data.column("v(dnb)")};
    return lowest_swing(data.columns.at(0), gates, near.edges, near.phase_error, period, zero_span,
                        session.corner().vdd);
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

// Two runs go side by side at a time, each one ngspice on one thread. Every
// part is waited for before the first failure is reported. The whole charge
// run (gains, zero and charge.csv) is for design work alone and runs only
// with KITSPAN_DETECTOR_CHARGE=1, since no row reads it beyond the gate
// swing, which the short run gives.
int run_detector(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const bool whole_charge = design_runs("KITSPAN_DETECTOR_CHARGE");
    std::exception_ptr failure;
    auto keep = [&](auto&& part) {
        try {
            part();
        } catch (...) {
            if (!failure) failure = std::current_exception();
        }
    };

    auto early_part = std::async(std::launch::async, [&session] {
        Slipping early = slipping_run(session, "fb_early");
        Slipping absent = slipping_run(session, "fb_absent");
        return std::make_pair(early, absent);
    });
    Slipping late;
    double gate_swing = 0;
    bool slipped = false;
    keep([&] {
        late = slipping_run(session, "fb_late");
        gate_swing = measure_gate_swing(session);
        slipped = true;
    });

    keep([&] {
        auto [early, absent] = early_part.get();
        if (!slipped) return;
        print_figure("reset_pulse_ps", late.reset_pulse * 1e12);
        print_figure("window_ps", late.window * 1e12);
        print_figure("window_early_ps", early.window * 1e12);
        print_figure("narrow_wrong", late.wrong + early.wrong + absent.wrong);
        print_figure("gate_swing_pct", 100 * gate_swing);
    });

    if (whole_charge) keep([&] {
        Charge charge = measure_charge(session);
        print_figure("charge_gate_swing_pct", 100 * charge.gate_swing);
        print_figure("charge_gain_c1_fc_per_ps", charge.gain_c1 * 1e3);
        print_figure("charge_gain_vbp_fc_per_ps", charge.gain_vbp * 1e3);
        print_figure("charge_zero_c1_fc", charge.zero_c1 * 1e15);
        print_figure("charge_zero_vbp_fc", charge.zero_vbp * 1e15);
        print_figure("charge_null_c1_ps", -charge.zero_c1 / charge.gain_c1 * 1e12);

        const char* folder = std::getenv("SIGNOFF_DIR");
        if (!folder) throw Failure("the environment has no SIGNOFF_DIR");
        std::ofstream table(std::string(folder) + "/charge.csv");
        table << "phase_error_ps,c1_fc,vbp_fc\n";
        for (size_t k = 0; k < charge.phase_error.size(); ++k)
            table << charge.phase_error[k] * 1e12 << ',' << charge.c1[k] * 1e15 << ',' << charge.vbp[k] * 1e15 << '\n';
        if (!table) throw Failure("cannot write charge.csv");
    });

    if (failure) std::rethrow_exception(failure);
    print_figure("bench_cpu_s", ngspice_cpu_seconds());
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
