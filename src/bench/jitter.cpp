// ----------------------------------------------------------------------------
// jitter.cpp    jitter bench: the bias generator's noise share
// ----------------------------------------------------------------------------
#include <chrono>
#include <cmath>
#include <cstdio>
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

struct Oscillator {
    int band = -1;
    double vctrl = 0;     // V where the band runs at the carrier
    double kvco = 0;      // Hz/V from vctrl, signed
    double kvbp = 0;      // Hz/V from the ring's load gates alone, signed, central difference
};

Oscillator measure_oscillator(Session& session) {
    const LockPoint point = find_lock_point(session, carrier);
    const RingGains gains = ring_gains(session, point, bench_width("KITSPAN_JITTER_JOBS", 2));
    return {point.band, point.vctrl, gains.kvco, gains.kvbp};
}

// The operating point fails now and then for one guess on vbn, as in the
// oscillator decks, so a failed run is tried from two other guesses.
BiasNoise measure_noise(Session& session, const Oscillator& oscillator) {
    Params params = band_params(oscillator.band);
    params["vctrl_set"] = oscillator.vctrl;
    params["vbp_share"] = oscillator.kvbp / oscillator.kvco;
    const double guesses[] = {0.63, 0.55, 0.70};
    for (size_t k = 0;; ++k) {
        params["vbn_guess"] = guesses[k];
        try {
            return read_noise(session.run("noise", "bench/jitter.sp", params, 0).data);
        } catch (const Failure& failure) {
            if (k + 1 == std::size(guesses)) throw;
            std::fprintf(stderr, "run noise: %s; again with vbn guessed at %.2f vdd\n", failure.what(), guesses[k + 1]);
        }
    }
}

// Charge per cycle against phase error from 12 ps early to 12 ps late, the
// real detector driving the real pumps with vctrl at vdd/2 in the top band
struct ChargeGain {
    double c1 = 0;    // C/s, both negative: the pumps sink while fb is late
    double vbp = 0;
};

ChargeGain measure_charge_gain(Session& session) {
    const NearZeroRun near = slip_near_zero(session, "charge", charge_near);
    const auto& data = near.run.data;
    ChargeGain gain;
    gain.c1 = charge_slope(near.phase_error, detector::cycle_charges(data.columns.at(0), data.column("i_c1"), near.edges, period));
    gain.vbp = charge_slope(near.phase_error, detector::cycle_charges(data.columns.at(0), data.column("i_vbp"), near.edges, period));
    if (!(gain.c1 < 0) || !(gain.vbp < 0)) throw Failure("jitter: a pump does not sink while fb is late");
    return gain;
}

}  // namespace

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
int run_jitter(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();

    const Oscillator oscillator = measure_oscillator(session);
    BiasNoise noise;
    ChargeGain charge;
    side_by_side({[&] { noise = measure_noise(session, oscillator); }, [&] { charge = measure_charge_gain(session); }},
                 bench_width("KITSPAN_JITTER_JOBS", 2));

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

    // every group through 1 - H, each at the gain from vctrl since the deck
    // refers vbp's share to vctrl already
    auto share = [&](const std::vector<double>& density) {
        return rms_jitter(phase_variance(noise.frequency, density, kvco, open_loop, band_low, band_high), carrier);
    };
    std::fprintf(stderr, "jitter: an estimate from .noise at the operating point, shaped by a linear loop\n");
    print_figure("bias_share_ps", share(noise.total) * 1e12);
    for (const std::string& group : noise_groups) print_figure(group + "_ps", share(noise.groups.at(group)) * 1e12);
    print_figure("other_ps", share(noise.groups.at("other")) * 1e12);
    print_figure("density_white_nv", density_at(noise.frequency, noise.total, white_at) * 1e9);
    print_figure("density_10khz_nv", density_at(noise.frequency, noise.total, band_low) * 1e9);

    print_figure("band", oscillator.band);
    print_figure("vctrl_lock_v", oscillator.vctrl);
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
    print_figure("bias_power_mw", noise.bias_current * session.corner().vdd * 1e3);

    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
