// ----------------------------------------------------------------------------
// jitter.cpp    jitter bench: random jitter by block, supply ripple
// ----------------------------------------------------------------------------
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iterator>
#include <map>
#include <mutex>
#include <string>
#include <vector>

#include "benches.h"
#include "blocks.h"
#include "detector.h"
#include "filter.h"
#include "lock_point.h"
#include "model/parameters.h"
#include "model/response.h"
#include "noise.h"
#include "oscillator.h"
#include "ring_noise.h"

namespace kitspan::bench {

namespace {

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------
constexpr int    ratio          = 16;
constexpr double carrier        = ratio * reference_hz;
constexpr double band_low       = 10e3;     // Hz, the specification's jitter band
constexpr double band_high      = 125e6;
constexpr double white_at       = 10e6;     // Hz, where the density is read as white

// Charge per cycle as the model bench takes it near zero error
constexpr double period         = 1 / reference_hz;
constexpr int    charge_near    = 3;        // points either side of zero error

// Pump and stage densities
constexpr double white_from     = 10e6;     // Hz, floor of a density above its flicker
constexpr double white_to       = 1e9;

// Supply runs and ripple
constexpr double supply_step    = 10e-3;    // V either side of vdd
constexpr double supply_settle  = 1e-9;
constexpr double supply_stop    = 6.2e-9;   // two feedback periods, for a detector edge of each kind
constexpr double ripple         = 20e-3;    // V, amplitude, the harsher reading of 20 mV
constexpr double ripple_at      = 1e6;      // Hz

// Phase noise table
constexpr int    table_points   = 20;       // a decade

struct Oscillator {
    LockPoint point;
    double kvco = 0;      // Hz/V from vctrl, signed
    double kvbp = 0;      // Hz/V from the ring's load gates alone, signed, central difference
};

Oscillator measure_oscillator(Session& session) {
    const LockPoint point = find_lock_point(session, carrier);
    const RingGains gains = ring_gains(session, point, bench_width("KITSPAN_JITTER_JOBS", 2));
    return {point, gains.kvco, gains.kvbp};
}

// The operating point fails now and then for one guess on vbn, as in the
// oscillator decks, so a failed run is tried from two other guesses.
Run run_guessed(Session& session, const std::string& name, const std::string& deck, Params params, double stop) {
    const double guesses[] = {0.63, 0.55, 0.70};
    for (size_t k = 0;; ++k) {
        params["vbn_guess"] = guesses[k];
        try {
            return session.run(name, deck, params, stop);
        } catch (const Failure& failure) {
            if (k + 1 == std::size(guesses)) throw;
            std::fprintf(stderr, "run %s: %s; again with vbn guessed at %.2f vdd\n", name.c_str(), failure.what(),
                         guesses[k + 1]);
        }
    }
}

BiasNoise measure_noise(Session& session, const Oscillator& oscillator) {
    Params params = band_params(oscillator.point.band);
    params["vctrl_set"] = oscillator.point.vctrl;
    params["vbp_share"] = oscillator.kvbp / oscillator.kvco;
    return read_noise(run_guessed(session, "noise", "bench/jitter.sp", params, 0).data);
}

PumpNoise measure_pump_noise(Session& session, const Oscillator& oscillator) {
    Params params = band_params(oscillator.point.band);
    params["vctrl_set"] = oscillator.point.vctrl;
    return read_pump_noise(run_guessed(session, "pump_noise", "bench/pump_noise.sp", params, 0).data);
}

EdgeNoise measure_edge_noise(Session& session, const Oscillator& oscillator) {
    return read_edge_noise(session.run("edge_noise", "bench/edge_noise.sp", {{"vlow", oscillator.point.vctrl}}, 0).data);
}

// Charge per cycle against phase error from 12 ps early to 12 ps late, the
// real detector driving the real pumps with vctrl at vdd/2 in the top band
struct ChargeGain {
    double c1 = 0;    // C/s, both negative: the pumps sink while fb is late
    double vbp = 0;
};

ChargeGain measure_charge_gain(Session& session, double& conduction) {
    const NearZeroRun near = slip_near_zero(session, "charge", charge_near);
    const auto& data = near.run.data;
    const auto& time = data.columns.at(0);
    ChargeGain gain;
    gain.c1 = charge_slope(near.phase_error, detector::cycle_charges(time, data.column("i_c1"), near.edges, period));
    gain.vbp = charge_slope(near.phase_error, detector::cycle_charges(time, data.column("i_vbp"), near.edges, period));
    if (!(gain.c1 < 0) || !(gain.vbp < 0)) throw Failure("jitter: a pump does not sink while fb is late");

    // The sinks conduct while up is high and the sources while dnb is low,
    // each cycle taken from half a period before its reference edge.
    const double vdd = session.corner().vdd;
    double sinks = 0, sources = 0;
    for (double edge : near.edges) {
        sinks += time_beyond(time, data.column("v(up)"), vdd / 2, true, edge - period / 2, edge + period / 2);
        sources += time_beyond(time, data.column("v(dnb)"), vdd / 2, false, edge - period / 2, edge + period / 2);
    }
    conduction = 0.5 * (sinks + sources) / (near.edges.size() * period);
    if (!(conduction > 0)) throw Failure("jitter: the pumps do not conduct near zero error");
    return gain;
}

// ----------------------------------------------------------------------------
// Supply runs
// ----------------------------------------------------------------------------

// Nodes of the edges that the stage noise applies to, with the direction of
// the edge that counts
struct EdgeNode {
    std::string stage;
    std::string column;
    bool rising;
};

const std::vector<EdgeNode> detector_edges = {
    {"refin", "v(refin)", true},          {"upbint", "v(xpfd.upbint)", false}, {"up", "v(up)", true},
    {"dnbint", "v(xpfd.dnbint)", false}, {"dnint", "v(xpfd.dnint)", true},     {"dnb", "v(dnb)", false},
};
const std::vector<EdgeNode> divider_edges = {
    {"ampa", "v(xtap.ampa)", false}, {"resta", "v(xtap.resta)", true}, {"drivea", "v(xtap.drivea)", false},
    {"out", "v(clk_div)", true},     {"fbn", "v(xdiv.fbn)", false},    {"fb", "v(fb)", true},
};
const std::vector<EdgeNode> buffer_edges = {
    {"ampa", "v(xout.ampa)", false}, {"resta", "v(xout.resta)", true},
    {"drivea", "v(xout.drivea)", false}, {"out", "v(clk_out)", true},
};

struct SupplyRun {
    double frequency = 0;                      // Hz at clk_out
    std::map<std::string, double> slews;       // V/s, by column
};

SupplyRun measure_supply(Session& session, const Oscillator& oscillator, double offset, const std::string& name) {
    Params params = band_params(oscillator.point.band);
    params["vctrl_set"] = oscillator.point.vctrl;
    params["vdd_offset"] = offset;
    const Run run = run_guessed(session, name, "bench/supply.sp", params, supply_stop);
    const auto& time = run.data.columns.at(0);
    const double level = 0.5 * (session.corner().vdd + offset);

    SupplyRun result;
    const auto edges = meas::crossings(time, run.data.column("v(clk_out)"), level, meas::Edge::rising, supply_settle);
    if (edges.size() < 3) throw Failure("jitter: " + name + " gave fewer than three clk_out edges");
    result.frequency = meas::mean_frequency(edges);
    for (const auto* list : {&detector_edges, &divider_edges, &buffer_edges})
        for (const EdgeNode& node : *list) {
            try {
                result.slews[node.column] = edge_slew(time, run.data.column(node.column), level, node.rising, supply_settle);
            } catch (const Failure& failure) {
                throw Failure(name + ", " + node.column + ": " + failure.what());
            }
        }
    return result;
}

// Timing noise (s^2/Hz) of a chain of edges once per period, slews the mean
// of the two supply runs
std::vector<double> chain_density(const EdgeNoise& noise, const std::vector<EdgeNode>& chain, const SupplyRun& above,
                                  const SupplyRun& below, double vdd, double every) {
    std::vector<double> sum(noise.frequency.size(), 0.0);
    for (const EdgeNode& node : chain) {
        const StageNoise& stage = noise.stages.at(node.stage);
        const double white = white_level(noise.frequency, stage.density, white_from, white_to);
        const double slew = 0.5 * (above.slews.at(node.column) + below.slews.at(node.column));
        const auto density = edge_density(stage.density, white, stage.current, slew, vdd, every);
        for (size_t k = 0; k < sum.size(); ++k) sum[k] += density[k];
    }
    return sum;
}

// Output phase noise by source on a log grid through the band, in dBc/Hz
void write_phase_table(const std::string& path, const std::vector<std::pair<std::string, PhaseDensity>>& sources) {
    std::ofstream table(path);
    table << "frequency_hz";
    for (const auto& source : sources) table << ',' << source.first << "_dbc";
    table << ",total_dbc\n";
    const int points = int(std::round(table_points * std::log10(band_high / band_low)));
    for (int k = 0; k <= points; ++k) {
        const double f = band_low * std::pow(band_high / band_low, double(k) / points);
        table << f;
        double total = 0;
        for (const auto& source : sources) {
            const double density = source.second(f);
            total += density;
            table << ',' << 10 * std::log10(0.5 * density);
        }
        table << ',' << 10 * std::log10(0.5 * total) << '\n';
    }
    if (!table) throw Failure("cannot write " + path);
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
int run_jitter(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();
    const int width = bench_width("KITSPAN_JITTER_JOBS", 2);
    const double vdd = session.corner().vdd;

    const Oscillator oscillator = measure_oscillator(session);
    BiasNoise noise;
    ChargeGain charge;
    double conduction = 0;
    PumpNoise pumps;
    EdgeNoise edges;
    SupplyRun above, below;
    side_by_side({[&] { above = measure_supply(session, oscillator, supply_step, "supply_above"); },
                  [&] { below = measure_supply(session, oscillator, -supply_step, "supply_below"); },
                  [&] { noise = measure_noise(session, oscillator); },
                  [&] { charge = measure_charge_gain(session, conduction); },
                  [&] { pumps = measure_pump_noise(session, oscillator); },
                  [&] { edges = measure_edge_noise(session, oscillator); }},
                 width);

    // Loop figures, all from this bench's runs: the gains from vctrl and vbp
    // from the oscillator runs about the lock point; the charge per cycle from
    // the detector run at vdd/2, scaled to the lock point by the pumps' DC
    // currents as the model does; C1, the vbp node's 1/gm and both poles from
    // the noise deck. The divider's delay is left out (about 100 ps against
    // the half period of sampling delay).
    model::Parameters loop;
    model::Gains gains;
    try {
        loop.replica_bw = blocks::corner_frequency(noise.frequency, noise.loop_gain);
        loop.vbp_pole = blocks::corner_frequency(noise.frequency, noise.impedance);
    } catch (const blocks::Error& error) {
        throw Failure(std::string("jitter: ") + error.what());
    }
    loop.divider_delay = 0;
    const double resistance = noise.impedance.front();
    const double kvco = std::fabs(oscillator.kvco), kvbp = std::fabs(oscillator.kvbp);
    const double charge_c1 = -charge.c1 * noise.pump1 / noise.pump1_middle;
    const double charge_vbp = -charge.vbp * noise.pump2 / noise.pump2_middle;
    gains.integral = kvco * charge_c1 / (ratio * noise.c1);
    gains.proportional = kvbp * resistance * charge_vbp / ratio;
    const double natural = std::sqrt(gains.integral) / (2 * M_PI);
    const double damping = gains.proportional / (2 * std::sqrt(gains.integral));
    const OpenLoop open_loop = [&](double f) { return model::open_loop(loop, gains, f); };

    // each path of the loop alone, for the pump that drives it
    model::Gains integral_only = gains, proportional_only = gains;
    integral_only.proportional = 0;
    proportional_only.integral = 0;
    const Transfer low_pass = [&](double f) {
        const auto g = open_loop(f);
        return g / (1.0 + g);
    };
    const Transfer through_c1 = [&](double f) { return model::open_loop(loop, integral_only, f) / (1.0 + open_loop(f)); };
    const Transfer through_vbp = [&](double f) {
        return model::open_loop(loop, proportional_only, f) / (1.0 + open_loop(f));
    };
    const Transfer unshaped = [](double) { return std::complex<double>(1, 0); };

    // Bias generator: every group through 1 - H, each at the gain from vctrl
    // since the deck refers vbp's share to vctrl already
    auto bias_share = [&](const std::vector<double>& density) {
        return rms_jitter(band_variance(vctrl_phase(noise.frequency, density, kvco, open_loop), band_low, band_high),
                          carrier);
    };

    // Pumps: the conducting noise less the idle, as its mean over the cycle,
    // referred to the detector error that would give the same charge and
    // sent through the pump's own path
    auto pump_error = [&](const std::vector<double>& conducting, const std::vector<double>& idle, double slope) {
        const auto density = less_density(conducting, idle);
        const double white = white_level(pumps.frequency, density, white_from, white_to);
        auto gated = gated_density(density, white, conduction);
        for (double& value : gated) value *= (period / slope) * (period / slope);
        return gated;
    };
    const PhaseDensity pump1_phase =
        timing_phase(pumps.frequency, pump_error(pumps.pump1, pumps.idle1, charge_c1), through_c1, carrier);
    const PhaseDensity pump2_phase =
        timing_phase(pumps.frequency, pump_error(pumps.pump2, pumps.idle2, charge_vbp), through_vbp, carrier);

    // The C1 node takes the idle noise into vctrl at all times, C1's band
    // switches behind their segments most of all. The idle noise into vbp is
    // in the bias generator's deck already.
    std::vector<double> c1_node;
    for (double value : pumps.idle1) c1_node.push_back(value * value * (period / charge_c1) * (period / charge_c1));
    const PhaseDensity c1_node_phase = timing_phase(pumps.frequency, c1_node, through_c1, carrier);
    const PhaseDensity pumps_phase = [&](double f) { return pump1_phase(f) + pump2_phase(f) + c1_node_phase(f); };

    // Detector and divider edges once a reference period through the low
    // pass, clk_out's own edges once a carrier period unshaped
    const PhaseDensity detector_phase = timing_phase(
        edges.frequency, chain_density(edges, detector_edges, above, below, vdd, period), low_pass, carrier);
    const PhaseDensity divider_phase = timing_phase(
        edges.frequency, chain_density(edges, divider_edges, above, below, vdd, period), low_pass, carrier);
    const PhaseDensity detector_divider_phase = [&](double f) { return detector_phase(f) + divider_phase(f); };
    const PhaseDensity buffer_phase = timing_phase(
        edges.frequency, chain_density(edges, buffer_edges, above, below, vdd, 1 / carrier), unshaped, carrier);
    const PhaseDensity bias_phase = vctrl_phase(noise.frequency, noise.total, kvco, open_loop);

    auto share_of = [&](const PhaseDensity& density) {
        return rms_jitter(band_variance(density, band_low, band_high), carrier);
    };
    const double bias = share_of(bias_phase);
    const double pumps_share = share_of(pumps_phase);
    const double detector_divider = share_of(detector_divider_phase);
    const double buffer = share_of(buffer_phase);

    // Supply ripple: the free ring's deviation from the two supply runs,
    // left by 1 - H at the ripple's frequency
    const double supply_gain = (above.frequency - below.frequency) / (2 * supply_step);
    const double ripple_pp = ripple_period_pp(supply_gain, ripple, ripple_at, open_loop, carrier);

    std::fprintf(stderr, "jitter: every share is an estimate from .noise at bias points and a linear loop\n");
    print_figure("bias_share_ps", bias * 1e12);
    for (const std::string& group : noise_groups) print_figure(group + "_ps", bias_share(noise.groups.at(group)) * 1e12);
    print_figure("other_ps", bias_share(noise.groups.at("other")) * 1e12);
    print_figure("pumps_share_ps", pumps_share * 1e12);
    print_figure("pump1_ps", share_of(pump1_phase) * 1e12);
    print_figure("pump2_ps", share_of(pump2_phase) * 1e12);
    print_figure("c1_node_ps", share_of(c1_node_phase) * 1e12);
    print_figure("detector_divider_share_ps", detector_divider * 1e12);
    print_figure("detector_ps", share_of(detector_phase) * 1e12);
    print_figure("divider_ps", share_of(divider_phase) * 1e12);
    print_figure("buffer_share_ps", buffer * 1e12);
    print_figure("conduction_pct", 100 * conduction);
    print_figure("density_white_nv", density_at(noise.frequency, noise.total, white_at) * 1e9);
    print_figure("density_10khz_nv", density_at(noise.frequency, noise.total, band_low) * 1e9);

    print_figure("band", oscillator.point.band);
    print_figure("vctrl_lock_v", oscillator.point.vctrl);
    print_figure("kvco_ghz_per_v", kvco / 1e9);
    print_figure("kvbp_ghz_per_v", kvbp / 1e9);
    print_figure("c1_pf", noise.c1 * 1e12);
    print_figure("pump1_ua", noise.pump1 * 1e6);
    print_figure("pump2_ua", noise.pump2 * 1e6);
    print_figure("charge_gain_c1_ua", charge_c1 * 1e6);
    print_figure("charge_gain_vbp_ua", charge_vbp * 1e6);
    print_figure("vbp_resistance_ohm", resistance);
    print_figure("replica_bw_mhz", loop.replica_bw / 1e6);
    print_figure("vbp_pole_mhz", loop.vbp_pole / 1e6);
    print_figure("fn_mhz", natural / 1e6);
    print_figure("damping", damping);
    print_figure("bias_power_mw", noise.bias_current * vdd * 1e3);

    print_figure("supply_gain_ghz_per_v", supply_gain / 1e9);
    print_figure("ripple_rejection_db", 20 * std::log10(std::abs(1.0 / (1.0 + open_loop(ripple_at)))));
    print_figure("ripple_jitter_pp_ps", ripple_pp * 1e12);
    print_figure("blocks_cpu_s", ngspice_cpu_seconds() - cpu_start);

    // The ring's free-running phase noise comes last, so that the other
    // shares reach the log even when its runs fail.
    const RingPhaseNoise ring = measure_ring_noise(session, oscillator.point, carrier);
    print_ring_noise(ring);
    const PhaseDensity ring_density = ring_phase(ring.frequency, ring.density, open_loop);
    const double ring_share = share_of(ring_density);
    print_figure("ring_share_ps", ring_share * 1e12);
    for (const std::string& group : ring_noise_groups)
        print_figure("ring_" + group + "_ps", share_of(ring_phase(ring.frequency, ring.groups.at(group), open_loop)) * 1e12);
    print_figure("rj_ps", rms_sum({ring_share, bias, pumps_share, detector_divider, buffer}) * 1e12);

    write_phase_table(std::string(std::getenv("SIGNOFF_DIR")) + "/phase_noise.csv",
                      {{"ring", ring_density},
                       {"bias", bias_phase},
                       {"pumps", pumps_phase},
                       {"detector_divider", detector_divider_phase},
                       {"buffer", buffer_phase}});

    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
