// ----------------------------------------------------------------------------
// buffer.cpp    duty cycle of clk_out over mismatch seeds
// ----------------------------------------------------------------------------
#include "buffer.h"

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <regex>
#include <set>
#include <sstream>

#include "benches.h"
#include "lock_point.h"
#include "mismatch.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

// ----------------------------------------------------------------------------
// Run plan
// ----------------------------------------------------------------------------
// Seeds 1 to SIGNOFF_MISMATCH_SAMPLES each draw delvtrand for every device of
// the ring and both d2s, sigma SIGNOFF_VT_SIGMA/sqrt(nfin). The bias generator
// and the pumps stay nominal, since they set the ring's current and not the
// shape of its edges.

constexpr const char* deck_path      = "bench/buffer.sp";
constexpr double      step_limit     = 3e-12;   // deck's tstep, gear stalls at the replica tail above it
constexpr int         least_steps    = 50;      // time points a cycle
constexpr double      nominal_settle = 1e-9;    // s, cold start
constexpr int         nominal_cycles = 3;
constexpr int         seed_settle    = 1;       // whole cycles dropped after a warm start
constexpr int         seed_cycles    = 2;
constexpr double      seed_lead      = 0.1;     // periods from the saved state to the next rising edge
constexpr double      seed_margin    = 0.15;    // periods after the last measured edge
constexpr double      settled_drift  = 2e-3;

struct Target {
    double      frequency;
    int         ratio;
    std::string prefix;
};

const Target targets[] = {{4.0e9, 16, "n16_"}, {2.5e9, 10, "n10_"}};

const std::vector<MismatchCell> seeded_cells = {{"kitspan_ring", {}}, {"kitspan_d2s", {"out", "tap"}}};

struct Sample {
    int    seed = 0;      // 0 is the nominal run
    double duty = 0;      // %
    double power = 0;     // W, both d2s
};

std::string label(const Target& target, int seed) {
    char text[32];
    if (seed == 0)
        std::snprintf(text, sizeof text, "%snominal", target.prefix.c_str());
    else
        std::snprintf(text, sizeof text, "%sseed%02d", target.prefix.c_str(), seed);
    return text;
}

void log_line(const std::string& text) {
    std::fprintf(stderr, "%s\n", text.c_str());
}

void check_steps(const std::vector<double>& time, double from, double to, double frequency, const std::string& name) {
    auto first = std::lower_bound(time.begin(), time.end(), from);
    auto last = std::upper_bound(time.begin(), time.end(), to);
    double steps = double(last - first) / ((to - from) * frequency);
    if (steps < least_steps) {
        char text[160];
        std::snprintf(text, sizeof text, "%s: %.0f time points a cycle, fewer than %d", name.c_str(), steps, least_steps);
        throw Failure(text);
    }
}

// ----------------------------------------------------------------------------
// Nominal run and the state the seeds start from
// ----------------------------------------------------------------------------

struct Nominal {
    Sample      sample;
    double      period = 0;   // s
    std::string state;        // .ic lines a seed starts from
    double      lead = 0;     // s from that state to the next rising edge of clk_out
};

Nominal run_nominal(Session& session, const Target& target, const Params& params) {
    const double vdd = session.corner().vdd;
    const std::string name = label(target, 0);
    Session nominal = mismatch_session(session, name, seeded_cells, 0, 0);

    Params run_params = params;
    const double stop = nominal_settle + (nominal_cycles + 1.3) / target.frequency;
    run_params["tstop"] = stop;
    Run run = run_guessed(nominal, name, deck_path, run_params, stop);

    const auto& time = run.data.columns.at(0);
    const auto& clock = run.data.column("v(clk_out)");
    auto edges = meas::crossings(time, clock, vdd / 2, meas::Edge::rising, nominal_settle);
    if (edges.size() < nominal_cycles + 1)
        throw Failure(name + ": " + std::to_string(edges.size()) + " rising edges of clk_out after the settling time");
    if (period_drift(edges) > settled_drift) throw Failure(name + ": the ring period still drifts after the settling time");
    check_rails(time, clock, vdd, nominal_settle, name + " clk_out");
    check_rails(time, run.data.column("v(clk_div)"), vdd, nominal_settle, name + " clk_div");

    Nominal result;
    result.period = (edges.back() - edges.front()) / double(edges.size() - 1);
    check_steps(time, edges.front(), edges.back(), 1 / result.period, name);
    result.sample.duty = meas::duty_cycle_pct(time, clock, vdd / 2, edges.front(), edges.back());
    result.sample.power = -vdd * meas::time_average(time, run.data.column("i(vbuf)"), edges.front(), edges.back());

    meas::Table state;
    try {
        state = meas::read_wrdata((run_folder(name) / "state.txt").string());
    } catch (const meas::Error& error) {
        throw Failure(name + ": " + error.what());
    }
    size_t row = row_before(state, edges.back() - seed_lead * result.period);
    result.lead = edges.back() - state.columns.at(0).at(row);
    result.state = state_lines(state, row, held_nets(read_text(session.root() / deck_path)));
    return result;
}

// ----------------------------------------------------------------------------
// One seed, started from the nominal state
// ----------------------------------------------------------------------------

Sample run_seed(Session& session, const Target& target, const Params& params, const Nominal& nominal, int seed,
                double vt_sigma) {
    const double vdd = session.corner().vdd;
    const std::string name = label(target, seed);
    Session seeded = mismatch_session(session, name, seeded_cells, vt_sigma, seed);

    fs::path deck = run_folder(name) / "warm.sp";
    {
        std::ofstream out(deck);
        out << warm_deck(read_text(session.root() / deck_path), nominal.state);
        if (!out) throw Failure("cannot write " + deck.string());
    }
    Params run_params = params;
    const double stop = nominal.lead + (seed_settle + seed_cycles + seed_margin) * nominal.period;
    run_params["tstop"] = stop;
    Run run = seeded.run(name, deck.string(), run_params, stop);

    // A seed whose ring runs a few percent slower than the nominal can end
    // short of its last measured edge, so it is run once more, a period longer.
    const size_t needed = seed_settle + seed_cycles + 1;
    if (meas::crossings(run.data.columns.at(0), run.data.column("v(clk_out)"), vdd / 2, meas::Edge::rising).size() < needed) {
        run_params["tstop"] = stop + nominal.period;
        log_line("run " + name + ": too few edges; again a period longer");
        run = seeded.run(name, deck.string(), run_params, stop + nominal.period);
    }

    const auto& time = run.data.columns.at(0);
    const auto& clock = run.data.column("v(clk_out)");
    Sample sample;
    sample.seed = seed;
    sample.duty = duty_after(time, clock, vdd / 2, seed_settle, seed_cycles);
    auto edges = meas::crossings(time, clock, vdd / 2, meas::Edge::rising);
    check_steps(time, edges.at(seed_settle), edges.at(seed_settle + seed_cycles), 1 / nominal.period, name);
    check_rails(time, clock, vdd, edges.front(), name + " clk_out");
    sample.power = -vdd * meas::time_average(time, run.data.column("i(vbuf)"), edges.at(seed_settle),
                                            edges.at(seed_settle + seed_cycles));
    return sample;
}

double sigma_of(const std::vector<Sample>& samples) {
    double sum = 0, squares = 0;
    int count = 0;
    for (const Sample& sample : samples)
        if (sample.seed > 0) {
            sum += sample.duty;
            squares += sample.duty * sample.duty;
            ++count;
        }
    if (count < 2) throw Failure("fewer than two seeds for a spread");
    double mean = sum / count;
    return std::sqrt(std::max(0.0, (squares - count * mean * mean) / (count - 1)));
}

}  // namespace

// ----------------------------------------------------------------------------
// Pieces
// ----------------------------------------------------------------------------

Params ratio_params(int ratio) {
    if (ratio < lowest_ratio || ratio > highest_ratio) throw Failure("divider ratio " + std::to_string(ratio) + " is out of range");
    Params params;
    for (int bit = 0; bit < 5; ++bit) params["r" + std::to_string(bit)] = double((ratio >> bit) & 1);
    return params;
}

std::vector<std::string> held_nets(const std::string& deck) {
    std::vector<std::string> nets;
    std::istringstream in(deck);
    std::string line;
    while (std::getline(in, line)) {
        std::istringstream tokens(line);
        std::string name, net;
        if (!(tokens >> name >> net) || (name[0] != 'v' && name[0] != 'V')) continue;
        std::transform(net.begin(), net.end(), net.begin(), [](unsigned char c) { return std::tolower(c); });
        nets.push_back(net);
    }
    if (nets.empty()) throw Failure("the deck has no voltage sources");
    return nets;
}

std::string state_lines(const meas::Table& state, size_t row, const std::vector<std::string>& held) {
    if (state.columns.empty() || row >= state.rows()) throw Failure("no such row in the saved state");
    std::set<std::string> skipped(held.begin(), held.end());
    std::ostringstream out;
    int count = 0;
    for (size_t column = 1; column < state.names.size(); ++column) {
        std::string net = state.names[column];
        std::transform(net.begin(), net.end(), net.begin(), [](unsigned char c) { return std::tolower(c); });
        if (net == "time" || net.find('#') != std::string::npos || net.find('(') != std::string::npos || skipped.count(net))
            continue;
        double value = state.columns[column][row];
        if (!std::isfinite(value)) throw Failure("the saved state of " + net + " is not a number");
        char text[96];
        std::snprintf(text, sizeof text, ".ic v(%s)=%.10g\n", net.c_str(), value);
        out << text;
        ++count;
    }
    if (count == 0) throw Failure("the saved state holds no nets");
    return out.str();
}

size_t row_before(const meas::Table& table, double time) {
    const auto& scale = table.columns.at(0);
    auto after = std::upper_bound(scale.begin(), scale.end(), time);
    if (after == scale.begin()) throw Failure("the saved state starts after the time asked for");
    return size_t(after - scale.begin()) - 1;
}

std::string warm_deck(const std::string& deck, const std::string& state) {
    std::istringstream in(deck);
    std::ostringstream out;
    std::string line;
    int starts = 0, dumps = 0;
    static const std::regex start(R"(^\s*\.(ic|nodeset)\s.*)", std::regex::icase);
    static const std::regex dump(R"(^\s*wrdata\s+state\.txt\s.*)", std::regex::icase);
    while (std::getline(in, line)) {
        if (std::regex_match(line, start)) {
            if (starts++ == 0) out << state;
            continue;
        }
        if (std::regex_match(line, dump)) {
            ++dumps;
            continue;
        }
        out << line << '\n';
    }
    if (starts != 2 || dumps != 1) throw Failure("the buffer deck must hold one .ic, one .nodeset and one wrdata of state.txt");
    return out.str();
}

double duty_after(const std::vector<double>& time, const std::vector<double>& clock, double level, int settle,
                  int cycles) {
    auto edges = meas::crossings(time, clock, level, meas::Edge::rising);
    if (settle < 0 || cycles < 2) throw Failure("duty: at least two whole cycles are measured");
    if (edges.size() < size_t(settle + cycles + 1))
        throw Failure("duty: " + std::to_string(edges.size()) + " rising edges, " + std::to_string(settle + cycles + 1) +
                      " needed");
    const double first = edges[settle], last = edges[settle + cycles];
    const double margin = 0.25 * (last - first) / cycles;
    return meas::duty_cycle_pct(time, clock, level, first - margin, last + margin);
}

void check_rails(const std::vector<double>& time, const std::vector<double>& clock, double vdd, double from,
                 const std::string& what) {
    double lowest = HUGE_VAL, highest = -HUGE_VAL;
    for (size_t k = 0; k < time.size() && k < clock.size(); ++k)
        if (time[k] >= from) {
            lowest = std::min(lowest, clock[k]);
            highest = std::max(highest, clock[k]);
        }
    if (!(lowest <= 0.1 * vdd) || !(highest >= 0.9 * vdd)) {
        char text[160];
        std::snprintf(text, sizeof text, "%s swings from %.3f V to %.3f V, short of the rails", what.c_str(), lowest, highest);
        throw Failure(text);
    }
}

double worst_duty(const std::vector<double>& duties) {
    if (duties.empty()) throw Failure("no duty to judge");
    double worst = duties.front();
    for (double duty : duties) {
        if (!std::isfinite(duty)) throw Failure("a duty is not a number");
        if (std::fabs(duty - 50) > std::fabs(worst - 50)) worst = duty;
    }
    return worst;
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

int run_buffer(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();
    const double vt_sigma = corner_vt_sigma();
    const int samples = corner_mismatch_samples();
    const int width = bench_width("KITSPAN_BUFFER_JOBS", 2);
    const size_t count = std::size(targets);

    // lock points, each band at vdd/2 run once for both
    std::vector<LockPoint> points(count);
    std::vector<std::function<void()>> jobs;
    BandMiddles middles;
    for (size_t k = 0; k < count; ++k)
        jobs.push_back([&, k] { points[k] = find_lock_point(session, targets[k].frequency, targets[k].prefix, &middles); });
    side_by_side(jobs, width);

    std::vector<Params> params(count);
    for (size_t k = 0; k < count; ++k) {
        params[k] = band_params(points[k].band);
        for (const auto& [name, value] : ratio_params(targets[k].ratio)) params[k][name] = value;
        params[k]["vctrl_set"] = points[k].vctrl;
        params[k]["tstep"] = step_limit;
    }

    // nominal runs
    std::vector<Nominal> nominals(count);
    jobs.clear();
    for (size_t k = 0; k < count; ++k)
        jobs.push_back([&, k] { nominals[k] = run_nominal(session, targets[k], params[k]); });
    side_by_side(jobs, width);

    // seeds
    std::vector<std::vector<Sample>> results(count, std::vector<Sample>(samples + 1));
    jobs.clear();
    for (size_t k = 0; k < count; ++k) {
        results[k][0] = nominals[k].sample;
        for (int seed = 1; seed <= samples; ++seed)
            jobs.push_back([&, k, seed] { results[k][seed] = run_seed(session, targets[k], params[k], nominals[k], seed, vt_sigma); });
    }
    side_by_side(jobs, width);

    // figures and table
    std::ofstream table(run_folder("duty.csv"));
    table << "seed,frequency_ghz,band,vctrl_v,duty_pct\n";
    std::vector<double> duties;
    for (size_t k = 0; k < count; ++k)
        for (const Sample& sample : results[k]) {
            char row[96];
            std::snprintf(row, sizeof row, "%d,%.3f,%d,%.4f,%.4f\n", sample.seed, targets[k].frequency / 1e9,
                          points[k].band, points[k].vctrl, sample.duty);
            table << row;
            if (sample.seed == 0) continue;
            print_figure("duty_pct", sample.duty);
            duties.push_back(sample.duty);
        }
    if (!table) throw Failure("cannot write duty.csv");

    for (size_t k = 0; k < count; ++k) {
        const std::string name = targets[k].prefix;
        print_figure(name + "band", points[k].band);
        print_figure(name + "vctrl_v", points[k].vctrl);
        print_figure(name + "duty_nominal_pct", nominals[k].sample.duty);
        print_figure(name + "duty_sigma_pct", sigma_of(results[k]));
        print_figure(name + "buffer_power_mw", 1e3 * nominals[k].sample.power);
    }
    print_figure("duty_worst_pct", worst_duty(duties));
    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
