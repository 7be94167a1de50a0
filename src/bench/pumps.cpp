// ----------------------------------------------------------------------------
// pumps.cpp    pumps bench: static phase error and spur over seeds
// ----------------------------------------------------------------------------
#include "pumps.h"

#include <chrono>
#include <complex>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <sstream>
#include <functional>
#include <string>
#include <vector>

#include "benches.h"
#include "detector.h"
#include "mismatch.h"
#include "model/pump_match.h"
#include "noise.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------
constexpr int    ratio        = 16;
constexpr double carrier      = ratio * reference_hz;
constexpr double period       = 1 / reference_hz;
constexpr double first_edge   = 0.3e-9;     // s, first reference edge at the source
constexpr double stop         = first_edge + 1.25 * period + 0.15e-9;
constexpr double slope_offset = 10e-12;     // s, fb early for the nominal gains
constexpr double vbp_shift    = 0.01;       // V on the ring's load gates, either side
constexpr int    gain_band    = 5;          // its oscillator runs start at once at every corner but ff

// The detector's and the pumps' devices carry the seed's offsets. The bias
// generator's do not, because they move vbn for both pumps and the replica
// alike, which scales I1 and I2 together and leaves the up/down difference
// that sets the charge per cycle. They move vctrl at lock instead, which
// the loop absorbs.
const std::vector<MismatchCell> seeded_cells = {{"kitspan_pfd", {}}, {"kitspan_pump", {}}};

struct Plant {
    int band = -1;
    double vctrl     = 0;   // V
    double kvbp      = 0;   // Hz/V from the ring's load gates alone, magnitude
    double impedance = 0;   // ohm, the vbp node at fref with the ring as load
};

struct Seed {
    int seed = 0;
    CycleCharge charge;
    double phase_error = 0;     // s, static
    double vbp_at_lock = 0;     // C per cycle into vbp at that error
    double vbp_reference = 0;   // C, magnitude of its component at fref
    double spur_dbc = 0;
};

Params deck_params(const Plant& plant, double vbp_held, double offset) {
    Params params = band_params(plant.band);
    params["vctrl_set"] = plant.vctrl;
    params["vbp_held"] = vbp_held;
    params["offset"] = offset;
    params["first"] = first_edge;
    params["tstop"] = stop;
    return params;
}

// ----------------------------------------------------------------------------
// Ring and vbp node at vdd/2
// ----------------------------------------------------------------------------
// The search leaves vctrl at vdd/2 and the loop then holds it within half a
// band step (0.358 V at tt and 0.331 V at ss in the loop bench's trims), so
// every figure is taken at vdd/2. The seeds' charges scale with the pumps'
// currents, which that difference moves by a few percent. The gain from vbp
// is read in band 5 and scaled to the carrier, since it goes with the
// frequency alone (within 4% between bands at tt and at ss and -20 C), which
// saves the search's runs. Band 4's runs stalled at tt and 100 C and were
// taken again from another guess on vbn, which cost 35 s. The pump cell sits
// in the same band, and with vctrl held its C1 segments carry no current.
Plant measure_plant(Session& session) {
    const double vdd = session.corner().vdd;
    Plant plant;
    plant.band = gain_band;
    plant.vctrl = vdd / 2;

    double below = 0, above = 0;
    side_by_side({[&] { below = tune_running(session, plant.band, plant.vctrl, "gain_vbp_below", -vbp_shift).frequency; },
                  [&] { above = tune_running(session, plant.band, plant.vctrl, "gain_vbp_above", vbp_shift).frequency; }},
                 bench_width("KITSPAN_PUMPS_JOBS", 2));
    plant.kvbp = model::kvbp_at(below, above, vbp_shift, carrier);

    Params params = band_params(plant.band);
    params["vctrl_set"] = plant.vctrl;
    const Run bias = session.run("bias", "bench/bias.sp", params, 0);
    plant.impedance = density_at(bias.data.columns.at(0), bias.data.column("impedance"), reference_hz);
    return plant;
}

}  // namespace

// ----------------------------------------------------------------------------
// One period of charge
// ----------------------------------------------------------------------------
namespace {

// Integral of current times exp(-j 2 pi fref (t - edge)) over one period
// from `from`, trapezoid rule on the record's own points
std::complex<double> reference_component(const std::vector<double>& time, const std::vector<double>& current,
                                         double from, double edge) {
    const double to = from + period;
    std::complex<double> sum = 0, last = 0;
    double last_time = 0;
    bool started = false;
    auto sample = [&](double when) {
        return detector::value_at(time, current, when) * std::polar(1.0, -2 * M_PI * reference_hz * (when - edge));
    };
    std::vector<double> points = {from};
    for (double t : time)
        if (t > from && t < to) points.push_back(t);
    points.push_back(to);
    for (double t : points) {
        const std::complex<double> value = sample(t);
        if (started) sum += 0.5 * (value + last) * (t - last_time);
        last = value;
        last_time = t;
        started = true;
    }
    return sum;
}

}  // namespace

CycleCharge read_cycle(const meas::Table& data, double vdd) {
    if (data.columns.empty()) throw Failure("pumps: empty record");
    const auto& time = data.columns.at(0);
    if (!data.has("v(refin)") || !data.has("v(fbin)") || !data.has("i_c1") || !data.has("i_vbp"))
        throw Failure("pumps: the record lacks an input or a holding source's current");
    const auto ref = meas::crossings(time, data.column("v(refin)"), vdd / 2, meas::Edge::rising);
    const auto fb = meas::crossings(time, data.column("v(fbin)"), vdd / 2, meas::Edge::rising);
    if (ref.size() != 2 || fb.size() != 2)
        throw Failure("pumps: " + std::to_string(ref.size()) + " reference and " + std::to_string(fb.size()) +
                      " feedback edges, not two of each");

    const double from = ref[0] + period / 4;
    const double middle = from + period / 2;
    if (ref[1] < from || ref[1] > from + period) throw Failure("pumps: the second reference edge lies outside its period");
    if (from + period > time.back()) throw Failure("pumps: the record ends inside the measured period");

    CycleCharge cycle;
    cycle.phase_error = fb[1] - ref[1];
    cycle.c1 = detector::cycle_charges(time, data.column("i_c1"), {middle}, period).front();
    cycle.vbp = detector::cycle_charges(time, data.column("i_vbp"), {middle}, period).front();
    cycle.vbp_at_reference = reference_component(time, data.column("i_vbp"), from, ref[1]);

    cycle.leakage = data.column("i_c1").front();
    for (double value : {cycle.phase_error, cycle.c1, cycle.vbp, cycle.leakage, std::abs(cycle.vbp_at_reference)})
        if (!std::isfinite(value)) throw Failure("pumps: a charge or error is not a number");
    return cycle;
}

std::string nodeset_from(const std::string& node_voltages) {
    std::istringstream in(node_voltages);
    std::string line, nodeset;
    while (std::getline(in, line)) {
        if (line.rfind(".ic ", 0) != 0) continue;
        if (line.find('=') == std::string::npos) throw Failure("pumps: a node voltage without a value: " + line);
        nodeset += ".nodeset " + line.substr(4) + "\n";
    }
    if (nodeset.empty()) throw Failure("pumps: no node voltages to start from");
    return nodeset;
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------
// The nominal deck on time and with fb 10 ps early gives both pumps' gains,
// and every seed then runs once on time. The nominal design locks with fb
// 6 to 22 ps early, so the gains are taken on that side.
int run_pumps(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();
    const double vdd = session.corner().vdd;
    const int width = bench_width("KITSPAN_PUMPS_JOBS", 2);
    const double vt_sigma = corner_vt_sigma();
    const int samples = corner_mismatch_samples();
    if (samples < 1) throw Failure("pumps: the corner asks for no mismatch seeds");

    const Plant plant = measure_plant(session);

    // nominal gains, vbp found once by the operating point
    const Run nominal = session.run("nominal", "bench/pumps.sp", deck_params(plant, -1, 0), stop);
    const CycleCharge centre = read_cycle(nominal.data, vdd);
    const double vbp_held = nominal.data.column("v(vbpheld)").front();

    // Every later run starts its operating point from the nominal one, which
    // skips the gmin stepping that the deck otherwise needs (0.9 s of a 5.5 s
    // run at ff). A nodeset is only a first guess, so each run still finds
    // its own operating point.
    const std::string nodeset = nodeset_from(read_text(run_folder("nominal") / "nodes.txt"));
    const std::string nominal_text = read_text(session.netlist());
    auto seeded_run = [&](const std::string& name, double vt_sigma_of_run, int seed, double offset) {
        MismatchNetlist netlist = mismatch_netlist(nominal_text, seeded_cells, vt_sigma_of_run, seed);
        netlist.text += "\n" + nodeset;
        Session seeded = mismatch_session(session, name, netlist);
        return read_cycle(seeded.run(name, "bench/pumps.sp", deck_params(plant, vbp_held, offset), stop).data, vdd);
    };
    const CycleCharge early = seeded_run("nominal_early", 0, 0, -slope_offset);
    const double gain_c1 = model::charge_line(early.phase_error, early.c1, centre.phase_error, centre.c1).slope;
    const double gain_vbp = model::charge_line(early.phase_error, early.vbp, centre.phase_error, centre.vbp).slope;
    if (!(gain_c1 < 0) || !(gain_vbp < 0)) throw Failure("pumps: a pump does not sink while fb is late");

    // One seed's figures. The run's own charges at its input error are moved
    // along the nominal gains. The leakage is already inside the period's
    // charge, so it is taken out of the pulses' share and put back as I_leak T.
    // The spur takes pump 2's charge at fref, whose part in phase with the
    // edge moves with the error as the net charge does. Its quadrature part
    // comes from the pulses' shape and the stacks' tail, which the net charge
    // alone would miss near balance.
    auto figures = [&](int seed, const CycleCharge& cycle) {
        Seed result;
        result.seed = seed;
        result.charge = cycle;
        const model::ChargeLine pump1 = {cycle.c1 - cycle.leakage * period - gain_c1 * cycle.phase_error, gain_c1};
        const model::ChargeLine pump2 = {cycle.vbp - gain_vbp * cycle.phase_error, gain_vbp};
        result.phase_error = model::static_phase_error(pump1, cycle.leakage, period);
        result.vbp_at_lock = model::charge_at(pump2, result.phase_error);
        const std::complex<double> at_reference =
            cycle.vbp_at_reference + gain_vbp * (result.phase_error - cycle.phase_error);
        result.vbp_reference = std::abs(at_reference);
        result.spur_dbc = model::reference_spur_dbc(result.vbp_reference, plant.impedance, plant.kvbp);
        return result;
    };
    const Seed nominal_seed = figures(0, centre);

    // seeds
    std::vector<Seed> seeds(samples);
    std::vector<std::function<void()>> jobs;
    for (int k = 0; k < samples; ++k)
        jobs.push_back([&, k] {
            char name[16];
            std::snprintf(name, sizeof name, "seed%02d", k + 1);
            seeds[k] = figures(k + 1, seeded_run(name, vt_sigma, k + 1, 0));
        });
    side_by_side(jobs, width);

    std::vector<model::SeedFigures> picks;
    for (const Seed& seed : seeds) picks.push_back({seed.seed, seed.phase_error, seed.spur_dbc});
    const Seed& worst_error = seeds[model::worst_phase_error(picks)];
    const Seed& worst_spur = seeds[model::worst_spur(picks)];

    const char* folder = std::getenv("SIGNOFF_DIR");
    if (!folder) throw Failure("the environment has no SIGNOFF_DIR");
    std::ofstream table(std::string(folder) + "/pumps.csv");
    table << "seed,input_error_ps,c1_fc,vbp_fc,leak_na,phase_error_ps,vbp_at_lock_fc,vbp_reference_fc,spur_dbc\n";
    for (const Seed& seed : seeds)
        table << seed.seed << ',' << seed.charge.phase_error * 1e12 << ',' << seed.charge.c1 * 1e15 << ','
              << seed.charge.vbp * 1e15 << ',' << seed.charge.leakage * 1e9 << ',' << seed.phase_error * 1e12 << ','
              << seed.vbp_at_lock * 1e15 << ',' << seed.vbp_reference * 1e15 << ',' << seed.spur_dbc << '\n';
    if (!table) throw Failure("cannot write pumps.csv");

    print_figure("kvbp_ghz_per_v", plant.kvbp / 1e9);
    print_figure("vbp_impedance_ohm", plant.impedance);
    print_figure("gain_c1_fc_per_ps", gain_c1 * 1e3);
    print_figure("gain_vbp_fc_per_ps", gain_vbp * 1e3);
    print_figure("nominal_leak_na", centre.leakage * 1e9);
    print_figure("nominal_phase_error_ps", nominal_seed.phase_error * 1e12);
    print_figure("nominal_vbp_fc", nominal_seed.vbp_at_lock * 1e15);
    print_figure("nominal_vbp_reference_fc", nominal_seed.vbp_reference * 1e15);
    print_figure("nominal_spur_dbc", nominal_seed.spur_dbc);
    print_figure("phase_error_worst_seed", worst_error.seed);
    print_figure("phase_error_worst_ps", std::fabs(worst_error.phase_error) * 1e12);
    print_figure("spur_worst_seed", worst_spur.seed);
    print_figure("spur_worst_dbc", worst_spur.spur_dbc);

    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
