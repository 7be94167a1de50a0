// ----------------------------------------------------------------------------
// ring_noise.cpp    free-running ring's phase noise at a lock point
// ----------------------------------------------------------------------------
#include "ring_noise.h"

#include <algorithm>
#include <array>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <iterator>
#include <numeric>
#include <regex>
#include <sstream>

#include "noise.h"
#include "oscillator.h"

namespace kitspan::bench {

const std::vector<std::string> ring_noise_groups = {"tails", "input_pairs", "loads", "band_segments", "d2s", "other"};

namespace {

constexpr double two_pi = 6.283185307179586;

// ----------------------------------------------------------------------------
// Settings
// ----------------------------------------------------------------------------
constexpr int    steps_a_cycle  = 200;
constexpr double settle_time    = 2e-9;      // s, start-up before the fit
constexpr int    quiet_cycles   = 6;         // unkicked before the kicks, for the floor and the bias points
constexpr int    tail_cycles    = 6;         // unkicked after them
constexpr int    kick_phases    = 20;        // a train, q in one and -2q in the other
constexpr double kick_charge    = 300e-18;   // C, small against the scaled ring nodes, well over the numerical floor
constexpr double kick_edge      = 1e-12;     // s
constexpr double kick_top       = 0.5e-12;   // s
constexpr double settle_cycles  = 0.5;       // edges left out after a kick
constexpr int    drift_order    = 5;         // of the period's slow settling
constexpr int    bias_points    = 20;
constexpr int    dummy_stages   = 3;         // 1, 2 and 4, whose outputs carry dummy d2s inputs
constexpr int    buffer_stages  = 2;         // 3 and 5, whose outputs drive a d2s
constexpr double sense_ohms     = 1;         // the deck's rsense

// limits of a usable run
constexpr double period_tolerance  = 0.03;    // against the carrier
constexpr double linearity_limit   = 0.20;    // catches a kick of twice its charge
constexpr double correlation_least = 0.8;     // and one of the other sign
constexpr double second_limit      = 0.25;
constexpr double floor_limit       = 0.10;
constexpr double symmetry_limit    = 0.05;    // cycles
constexpr double sum_tolerance     = 0.02;    // devices against the output noise

struct Node {
    const char* name;
    double place;      // cycles after p1 in a symmetric ring
};

// p2 follows p1 by a stage delay, a tenth of the cycle, and each n node
// lags its p node by half a cycle.
constexpr std::array<Node, 10> ring_nodes = {{
    {"p1", 0.0},   {"n1", 0.5},   {"p2", 0.1},   {"n2", 0.6},   {"tapp", 0.2},
    {"tapn", 0.7}, {"p4", 0.3},   {"n4", 0.8},   {"outp", 0.4}, {"outn", 0.9},
}};

double wrap(double phase) { return phase - std::floor(phase); }

// distance between two phases over the cycle's end, 0 to 0.5
double phase_distance(double a, double b) {
    const double d = wrap(a - b);
    return std::min(d, 1 - d);
}

double interpolate(const std::vector<double>& time, const std::vector<double>& value, double at) {
    auto above = std::lower_bound(time.begin(), time.end(), at);
    if (above == time.begin() || above == time.end()) throw Failure("ring noise: a bias point lies outside the run");
    const size_t k = above - time.begin();
    const double share = (at - time[k - 1]) / (time[k] - time[k - 1]);
    return value[k - 1] + share * (value[k] - value[k - 1]);
}

// Least squares by Householder reflections. A column that the others
// nearly make up (a kick with no edge after it) fails.
std::vector<double> least_squares(std::vector<std::vector<double>> rows, std::vector<double> target) {
    const size_t m = rows.size(), n = rows.empty() ? 0 : rows.front().size();
    if (m < n || n == 0) throw Failure("ring noise: fewer edges than unknowns in the shift fit");
    std::vector<double> scale(n, 0);
    for (size_t j = 0; j < n; ++j) {
        for (size_t i = 0; i < m; ++i) scale[j] = std::max(scale[j], std::fabs(rows[i][j]));
        if (!(scale[j] > 0)) throw Failure("ring noise: a kick has no edge after it in the shift fit");
        for (size_t i = 0; i < m; ++i) rows[i][j] /= scale[j];
    }
    for (size_t j = 0; j < n; ++j) {
        double norm = 0;
        for (size_t i = j; i < m; ++i) norm += rows[i][j] * rows[i][j];
        norm = std::sqrt(norm);
        if (norm < 1e-9) throw Failure("ring noise: the shift fit is singular (kicks too close for the edges)");
        const double alpha = rows[j][j] > 0 ? -norm : norm;
        std::vector<double> v(m, 0);
        for (size_t i = j; i < m; ++i) v[i] = rows[i][j];
        v[j] -= alpha;
        double vv = 0;
        for (size_t i = j; i < m; ++i) vv += v[i] * v[i];
        for (size_t c = j; c < n; ++c) {
            double dot = 0;
            for (size_t i = j; i < m; ++i) dot += v[i] * rows[i][c];
            for (size_t i = j; i < m; ++i) rows[i][c] -= 2 * dot / vv * v[i];
        }
        double dot = 0;
        for (size_t i = j; i < m; ++i) dot += v[i] * target[i];
        for (size_t i = j; i < m; ++i) target[i] -= 2 * dot / vv * v[i];
    }
    std::vector<double> solution(n);
    for (size_t j = n; j-- > 0;) {
        double sum = target[j];
        for (size_t c = j + 1; c < n; ++c) sum -= rows[j][c] * solution[c];
        if (std::fabs(rows[j][j]) < 1e-9) throw Failure("ring noise: the shift fit is singular");
        solution[j] = sum / rows[j][j];
    }
    for (size_t j = 0; j < n; ++j) solution[j] /= scale[j];
    return solution;
}

const std::vector<double>& column_signed(const meas::Table& data, const std::string& name) {
    if (!data.has(name)) throw Failure("ring noise: the noise run wrote no " + name);
    const auto& values = data.column(name);
    for (double value : values)
        if (!std::isfinite(value)) throw Failure("ring noise: " + name + " is not a number");
    return values;
}

void check_edges(const std::vector<double>& edges, const char* what) {
    for (size_t k = 0; k < edges.size(); ++k)
        if (!std::isfinite(edges[k]) || (k > 0 && !(edges[k] > edges[k - 1])))
            throw Failure(std::string("ring noise: the ") + what + " edges do not rise in time");
}

}  // namespace

// ----------------------------------------------------------------------------
// Kicks
// ----------------------------------------------------------------------------

ShiftFit fit_shifts(const std::vector<double>& rising, const std::vector<double>& falling,
                    const std::vector<double>& kicks, double settle) {
    check_edges(rising, "rising");
    check_edges(falling, "falling");
    check_edges(kicks, "kick");
    if (rising.size() < 4 || kicks.empty()) throw Failure("ring noise: too few edges or no kicks to fit");
    if (!(settle >= 0)) throw Failure("ring noise: negative settling time");

    // cycle count of every edge, falling edges half a cycle before the next rising one
    struct Edge {
        double time, cycle;
        bool falling;
    };
    std::vector<Edge> edges;
    for (size_t k = 0; k < rising.size(); ++k) edges.push_back({rising[k], double(k), false});
    for (double time : falling) {
        if (time < rising.front() || time > rising.back()) continue;
        const size_t after = std::upper_bound(rising.begin(), rising.end(), time) - rising.begin();
        edges.push_back({time, after - 0.5, true});
    }

    std::vector<Edge> kept;
    for (const Edge& edge : edges) {
        bool recovering = false;
        for (double kick : kicks) recovering = recovering || (edge.time > kick && edge.time <= kick + settle);
        if (!recovering) kept.push_back(edge);
    }
    bool any_falling = false;
    for (const Edge& edge : kept) any_falling = any_falling || edge.falling;

    // polynomial drift, falling-edge offset when there are falling edges, then the kicks
    const double middle = 0.5 * (rising.size() - 1), half = std::max(1.0, middle);
    const size_t first_kick = drift_order + (any_falling ? 2 : 1);
    std::vector<std::vector<double>> rows;
    std::vector<double> target;
    for (const Edge& edge : kept) {
        const double x = (edge.cycle - middle) / half;
        std::vector<double> row;
        for (int power = 0; power <= drift_order; ++power) row.push_back(std::pow(x, power));
        if (any_falling) row.push_back(edge.falling ? 1 : 0);
        for (double kick : kicks) row.push_back(edge.time > kick ? 1 : 0);
        rows.push_back(row);
        target.push_back(edge.time - rising.front());
    }
    const std::vector<double> solution = least_squares(rows, target);

    ShiftFit fit;
    fit.period = solution[1] / half;
    if (!(fit.period > 0)) throw Failure("ring noise: the fitted period is not positive");
    double squares = 0;
    for (size_t i = 0; i < rows.size(); ++i) {
        double model = 0;
        for (size_t j = 0; j < solution.size(); ++j) model += rows[i][j] * solution[j];
        squares += (target[i] - model) * (target[i] - model);
    }
    fit.residual = std::sqrt(squares / rows.size());
    // each shift in cycles of the period at its kick, as the drift has it there
    for (size_t k = 0; k < kicks.size(); ++k) {
        const size_t after = std::upper_bound(rising.begin(), rising.end(), kicks[k]) - rising.begin();
        double cycle = after;
        if (after > 0 && after < rising.size())
            cycle = after - 1 + (kicks[k] - rising[after - 1]) / (rising[after] - rising[after - 1]);
        const double x = (cycle - middle) / half;
        double local = 0;
        for (int power = 1; power <= drift_order; ++power) local += power * solution[power] * std::pow(x, power - 1);
        local /= half;
        if (!(local > 0)) throw Failure("ring noise: the fitted period is not positive at a kick");
        fit.shift.push_back(-two_pi * solution[first_kick + k] / local);
    }
    return fit;
}

double cycle_phase(const std::vector<double>& rising, double time, double period) {
    auto after = std::upper_bound(rising.begin(), rising.end(), time);
    if (after == rising.begin() || after == rising.end()) throw Failure("ring noise: no edges either side of a kick");
    const double phase = (time - *(after - 1)) / period;
    if (!(phase >= 0 && phase < 1.05)) throw Failure("ring noise: an edge is missing before a kick");
    return std::min(phase, std::nextafter(1.0, 0.0));
}

double sensitivity_at(const Sensitivity& isf, double phase) {
    const size_t n = isf.phase.size();
    if (n < 2 || isf.value.size() != n) throw Failure("ring noise: no sensitivity to read");
    phase = wrap(phase);
    size_t k = std::upper_bound(isf.phase.begin(), isf.phase.end(), phase) - isf.phase.begin();
    const double left_phase = k == 0 ? isf.phase[n - 1] - 1 : isf.phase[k - 1];
    const double left = k == 0 ? isf.value[n - 1] : isf.value[k - 1];
    const double right_phase = k == n ? isf.phase[0] + 1 : isf.phase[k];
    const double right = k == n ? isf.value[0] : isf.value[k];
    return left + (phase - left_phase) / (right_phase - left_phase) * (right - left);
}

KickSensitivity kick_sensitivity(const std::vector<double>& single_phase, const std::vector<double>& single,
                                 const std::vector<double>& doubled_phase, const std::vector<double>& doubled,
                                 double charge) {
    const size_t n = single.size();
    if (n < 4 || single_phase.size() != n || doubled.size() != n || doubled_phase.size() != n)
        throw Failure("ring noise: the kick trains differ in length or hold fewer than four kicks");
    if (!(charge > 0)) throw Failure("ring noise: no kick charge");

    struct Point {
        double phase, value;
        bool doubled;
    };
    std::vector<Point> points;
    for (size_t k = 0; k < n; ++k) {
        points.push_back({single_phase[k], single[k] / charge, false});
        points.push_back({doubled_phase[k], doubled[k] / (-2 * charge), true});
    }
    for (const Point& point : points) {
        if (!std::isfinite(point.phase) || !std::isfinite(point.value)) throw Failure("ring noise: a kick's shift is not a number");
        if (point.phase < 0 || point.phase >= 1) throw Failure("ring noise: a kick's phase lies outside the cycle");
    }
    std::sort(points.begin(), points.end(), [](const Point& a, const Point& b) { return a.phase < b.phase; });

    // A response of either sign that grows as the charge squared (the ring's
    // amplitude recovering) moves the trains' means apart, since both sample
    // the cycle evenly. Taken as the same at every phase, it is removed, which
    // leaves each kick's sensitivity as the charge goes to zero.
    double single_mean = 0, doubled_mean = 0;
    for (const Point& point : points) (point.doubled ? doubled_mean : single_mean) += point.value / n;
    const double curvature = (single_mean - doubled_mean) / (3 * charge);
    for (Point& point : points) point.value -= curvature * (point.doubled ? -2 * charge : charge);

    KickSensitivity result;
    Sensitivity first;
    for (const Point& point : points) {
        if (!result.isf.phase.empty() && !(point.phase > result.isf.phase.back()))
            throw Failure("ring noise: two kicks share a phase");
        result.isf.phase.push_back(point.phase);
        result.isf.value.push_back(point.value);
        if (!point.doubled) {
            first.phase.push_back(point.phase);
            first.value.push_back(point.value);
        }
    }

    // The trains' rms values agree when the response is linear, up to how
    // each samples the sharp parts of the cycle.
    double single_squares = 0, doubled_squares = 0, cross = 0, expected_squares = 0;
    for (const Point& point : points) {
        if (!point.doubled) {
            single_squares += point.value * point.value;
            continue;
        }
        const double expected = sensitivity_at(first, point.phase);
        doubled_squares += point.value * point.value;
        expected_squares += expected * expected;
        cross += point.value * expected;
    }
    if (!(single_squares > 0) || !(doubled_squares > 0) || !(expected_squares > 0))
        throw Failure("ring noise: the kicks moved no edge");
    result.linearity = std::sqrt(doubled_squares / single_squares) - 1;
    result.correlation = cross / std::sqrt(doubled_squares * expected_squares);
    result.second_order = curvature * charge / std::sqrt((single_squares + doubled_squares) / (2 * n));
    return result;
}

// ----------------------------------------------------------------------------
// Device noise
// ----------------------------------------------------------------------------

RingPhaseNoise phase_noise(const std::vector<double>& frequency, const std::vector<DeviceNoise>& devices) {
    const size_t n = frequency.size();
    if (n < 2) throw Failure("ring noise: fewer than two frequencies");
    for (size_t k = 0; k < n; ++k)
        if (!(frequency[k] > 0) || (k > 0 && !(frequency[k] > frequency[k - 1])))
            throw Failure("ring noise: the frequencies do not rise");
    if (devices.empty()) throw Failure("ring noise: no device noise");

    RingPhaseNoise result;
    result.frequency = frequency;
    result.density.assign(n, 0);
    for (const std::string& group : ring_noise_groups) result.groups[group].assign(n, 0);
    for (const DeviceNoise& device : devices) {
        const size_t points = device.white.size();
        if (points == 0 || device.flicker.size() != points || (!device.sign.empty() && device.sign.size() != points))
            throw Failure("ring noise: a device's bias points do not match");
        auto group = result.groups.find(device.group);
        if (group == result.groups.end()) throw Failure("ring noise: unknown device group " + device.group);
        for (size_t f = 0; f < n; ++f) {
            double white = 0, flicker = 0;
            for (size_t j = 0; j < points; ++j) {
                if (device.white[j].size() != n || device.flicker[j].size() != n)
                    throw Failure("ring noise: a device's spectrum does not match the frequencies");
                const double w = device.white[j][f], v = device.flicker[j][f];
                if (!(w >= 0) || !(v >= 0) || !std::isfinite(w) || !std::isfinite(v))
                    throw Failure("ring noise: a density is negative or not a number");
                white += w;
                flicker += (device.sign.empty() ? 1.0 : device.sign[j]) * std::sqrt(v);
            }
            white /= points;
            flicker /= points;

            // rate of phase (rad/s)^2/Hz to phase, single-sided
            const double rate = white + device.weight * flicker * flicker;
            const double omega = two_pi * frequency[f];
            group->second[f] += rate / (omega * omega);
        }
    }
    for (const auto& [name, density] : result.groups)
        for (size_t f = 0; f < n; ++f) result.density[f] += density[f];
    return result;
}

NoisePoint read_noise_point(const meas::Table& data) {
    if (data.columns.empty() || data.rows() < 2) throw Failure("ring noise: the noise run wrote fewer than two points");
    NoisePoint point;
    point.frequency = data.columns.at(0);
    for (size_t k = 0; k < point.frequency.size(); ++k)
        if (!(point.frequency[k] > 0) || (k > 0 && !(point.frequency[k] > point.frequency[k - 1])))
            throw Failure("ring noise: the noise run's frequencies do not rise");

    auto column = [&](const std::string& name) -> const std::vector<double>& {
        if (!data.has(name)) throw Failure("ring noise: the noise run wrote no " + name);
        const auto& values = data.column(name);
        for (double value : values)
            if (!std::isfinite(value) || value < 0) throw Failure("ring noise: " + name + " is negative or not a number");
        return values;
    };
    const auto& output = column("onoise_spectrum");

    // a device is a vector that has a flicker part of its own
    const std::string prefix = "onoise_", suffix = "_1overf";
    std::vector<double> sum(output.size(), 0);
    for (const std::string& name : data.names) {
        if (name.rfind(prefix, 0) != 0 || name == "onoise_spectrum" || !data.has(name + suffix)) continue;
        const std::string device = name.substr(prefix.size());
        if (point.total.count(device)) continue;
        const auto& total = column(name);
        const auto& flicker = column(name + suffix);
        auto& total_squared = point.total[device];
        auto& flicker_squared = point.flicker[device];
        for (size_t k = 0; k < total.size(); ++k) {
            total_squared.push_back(total[k] * total[k]);
            flicker_squared.push_back(std::min(flicker[k] * flicker[k], total_squared.back()));
            sum[k] += total_squared.back();
        }
    }
    if (point.total.empty()) throw Failure("ring noise: the noise run named no device");
    for (size_t k = 0; k < sum.size(); ++k) {
        const double expected = output[k] * output[k];
        if (std::fabs(sum[k] - expected) > sum_tolerance * expected)
            throw Failure("ring noise: the devices' noise does not add up to the output");
    }

    for (const std::string name : {"tail1", "in1p", "in1n", "tail3", "in3p", "in3n"}) {
        const auto& values = column_signed(data, "transfer_" + name);
        for (double value : values)
            if (value != values.front()) throw Failure("ring noise: transfer_" + name + " changes along the table");
        point.transfer[name] = values.front();
    }
    return point;
}

DeviceKind device_kind(const std::string& name) {
    static const std::regex core(R"(n\.xring\.n(tail|in|diode|bias)([1-5])([pn]?))", std::regex::icase);
    static const std::regex band(R"(n\.xring\.n(sw|cap)[a-d]_\w+)", std::regex::icase);
    static const std::regex buffer(R"(n\.x(out|tap)\..+)", std::regex::icase);
    std::smatch found;
    DeviceKind kind;
    if (std::regex_match(name, found, core)) {
        std::string type = found[1];
        std::transform(type.begin(), type.end(), type.begin(), ::tolower);
        const std::string side = found[3];
        if ((type == "tail") != side.empty()) {
            kind.group = "other";
            return kind;
        }
        kind.stage = std::stoi(found[2]);
        kind.group = type == "tail" ? "tails" : type == "in" ? "input_pairs" : "loads";
        if (kind.stage != 1 && kind.stage != 3) return kind;
        const std::string stage = found[2];
        if (type == "tail") kind.transfer = "tail" + stage;
        else if (type == "in") kind.transfer = "in" + stage + side;
        else kind.transfer = kind.stage == 1 ? side + "1" : "tap" + side;
        return kind;
    }
    kind.group = std::regex_match(name, band) ? "band_segments" : std::regex_match(name, buffer) ? "d2s" : "other";
    return kind;
}

double phase_noise_dbc(double density) {
    if (!(density > 0) || !std::isfinite(density)) throw Failure("ring noise: no phase noise density");
    return 10 * std::log10(density / 2);
}

double figure_of_merit(double dbc, double carrier, double offset, double power) {
    if (!(carrier > 0 && offset > 0 && power > 0)) throw Failure("ring noise: no carrier, offset or power for the figure of merit");
    return dbc - 20 * std::log10(carrier / offset) + 10 * std::log10(power / 1e-3);
}

// ----------------------------------------------------------------------------
// Runs
// ----------------------------------------------------------------------------

namespace {

// The ring's cells with its inner stage outputs and the tails of stages 1
// and 3 brought out as ports, so that a deck can kick and hold them. The devices are the
// netlist's own.
fs::path probe_netlist(const Session& session) {
    const std::string text = read_text(session.netlist());
    static const std::regex head(R"(^\s*\.subckt\s+kitspan_ring\s+(.*\S)\s+(vdd)\s+(vss)\s*$)", std::regex::icase);
    static const std::regex tail(R"(^\s*\.ends\b.*$)", std::regex::icase);
    std::istringstream in(text);
    std::ostringstream probe;
    bool inside = false, found = false;
    for (std::string line; std::getline(in, line);) {
        std::smatch match;
        if (!inside && std::regex_match(line, match, head)) {
            inside = found = true;
            probe << ".subckt kitspan_ring_probe " << match[1] << " p1 n1 p2 n2 p4 n4 tail1 tail3 " << match[2] << ' '
                  << match[3] << '\n';
            continue;
        }
        if (!inside) continue;
        if (std::regex_match(line, tail)) {
            probe << ".ends kitspan_ring_probe\n";
            inside = false;
            continue;
        }
        probe << line << '\n';
    }
    if (!found || inside) throw Failure("ring noise: no whole kitspan_ring in " + session.netlist().string());

    const char* dir = std::getenv("SIGNOFF_DIR");
    if (!dir || !*dir) throw Failure("ring noise: the environment has no SIGNOFF_DIR");
    const fs::path path = fs::path(dir) / "ring_probe_cells.spice";
    std::ofstream out(path);
    out << text << '\n' << probe.str();
    if (!out) throw Failure("cannot write " + path.string());
    return path;
}

struct Kicked {
    KickSensitivity kicks;
    ShiftFit fit;
    double floor = 0;
    double symmetry = 0;
    double power = 0;
    std::array<double, ring_nodes.size()> offset{};     // cycles after p1
    std::vector<Params> bias;                            // node and bias voltages at each bias point
    std::vector<double> bias_phase;
    double cpu_seconds = 0;
};

Kicked run_kicks(Session& session, const LockPoint& point, double carrier) {
    const double vdd = session.corner().vdd;
    const double period = 1 / carrier;
    const double kick_start = settle_time + quiet_cycles * period;
    const double kick_every = 2 * period + period / kick_phases;
    const double kick_later = period + period / (2 * kick_phases);
    const double last_kick = kick_start + (kick_phases - 1) * kick_every + kick_later;

    // A stop time on a kick's breakpoint stalls the run on its last step, so
    // the stop is placed between edges and away from every kick.
    const double stop = last_kick + (tail_cycles + 0.3) * period;

    Params params = band_params(point.band);
    params["vctrl_set"] = point.vctrl;
    params["kick"] = kick_charge;
    params["kick_edge"] = kick_edge;
    params["kick_top"] = kick_top;
    params["kick_start"] = kick_start;
    params["kick_every"] = kick_every;
    params["kick_later"] = kick_later;
    params["kick_count"] = kick_phases;
    params["tstep"] = period / steps_a_cycle;
    params["tstop"] = stop;
    const Run run = run_guessed(session, "ring_isf", "bench/ring_isf.sp", params, stop);
    const auto& time = run.data.columns.at(0);
    const auto& clock = run.data.column("v(clk_out)");

    Kicked result;
    result.cpu_seconds = run.cpu_seconds;
    const auto rising = meas::crossings(time, clock, vdd / 2, meas::Edge::rising, settle_time);
    const auto falling = meas::crossings(time, clock, vdd / 2, meas::Edge::falling, settle_time);
    if (rising.size() < 4) throw Failure("ring noise: the ring does not run at the lock point");

    // Two unkicked instants before the kicks and two after them, fitted as
    // kicks, give the floor of the edges' timing.
    const double centre = kick_edge + kick_top / 2;
    std::vector<double> kicks = {settle_time + 2.1 * period, settle_time + 4.1 * period};
    for (int k = 0; k < kick_phases; ++k) {
        kicks.push_back(kick_start + centre + k * kick_every);
        kicks.push_back(kick_start + centre + k * kick_every + kick_later);
    }
    kicks.push_back(last_kick + 2.1 * period);
    kicks.push_back(last_kick + 4.1 * period);
    result.fit = fit_shifts(rising, falling, kicks, settle_cycles * period);
    if (std::fabs(result.fit.period * carrier - 1) > period_tolerance) {
        char text[160];
        std::snprintf(text, sizeof text, "ring noise: the ring runs at %.4g GHz, not at the lock point's %.4g GHz",
                      1e-9 / result.fit.period, carrier / 1e9);
        throw Failure(text);
    }

    std::vector<double> single_phase, single, doubled_phase, doubled;
    for (int k = 0; k < kick_phases; ++k) {
        single_phase.push_back(cycle_phase(rising, kicks[2 + 2 * k], result.fit.period));
        single.push_back(result.fit.shift[2 + 2 * k]);
        doubled_phase.push_back(cycle_phase(rising, kicks[3 + 2 * k], result.fit.period));
        doubled.push_back(result.fit.shift[3 + 2 * k]);
    }
    result.kicks = kick_sensitivity(single_phase, single, doubled_phase, doubled, kick_charge);

    double squares = 0;
    for (double shift : single) squares += shift * shift;
    const double rms = std::sqrt(squares / single.size());
    for (size_t k : {size_t(0), size_t(1), kicks.size() - 2, kicks.size() - 1})
        result.floor = std::max(result.floor, std::fabs(result.fit.shift[k]) / rms);

    // Each node's place in the cycle from its mid-level crossings in the
    // quiet stretch. By the ring's symmetry every node's sensitivity is
    // p1's, moved by that place.
    const double quiet_end = kick_start;
    auto quiet_crossings = [&](const std::string& node) {
        const auto& v = run.data.column("v(" + node + ")");
        double low = vdd, high = 0;
        for (size_t k = 0; k < time.size(); ++k)
            if (time[k] >= settle_time && time[k] < quiet_end) {
                low = std::min(low, v[k]);
                high = std::max(high, v[k]);
            }
        auto edges = meas::crossings(time, v, 0.5 * (low + high), meas::Edge::rising, settle_time);
        edges.erase(std::lower_bound(edges.begin(), edges.end(), quiet_end), edges.end());
        if (edges.size() < 3) throw Failure("ring noise: node " + node + " does not swing in the quiet stretch");
        return edges;
    };
    const auto reference = quiet_crossings("p1");
    for (size_t k = 0; k < ring_nodes.size(); ++k) {
        const auto edges = quiet_crossings(ring_nodes[k].name);
        const auto after = std::lower_bound(edges.begin(), edges.end(), reference.front() - 1e-15);
        if (after == edges.end()) throw Failure(std::string("ring noise: node ") + ring_nodes[k].name + " stops in the quiet stretch");
        result.offset[k] = wrap((*after - reference.front()) / result.fit.period);
        result.symmetry = std::max(result.symmetry, phase_distance(result.offset[k], ring_nodes[k].place));
    }

    // the ring's power over whole quiet cycles
    const double from = rising.front(), to = *(std::lower_bound(rising.begin(), rising.end(), quiet_end) - 1);
    if (!(to > from)) throw Failure("ring noise: no whole cycle in the quiet stretch");
    result.power = -vdd * meas::time_average(time, run.data.column("i(vring)"), from, to);

    // bias points over the first whole quiet cycle
    for (int j = 0; j < bias_points; ++j) {
        const double at = rising.front() + (j + 0.5) / bias_points * result.fit.period;
        Params bias;
        for (const Node& node : ring_nodes)
            bias[std::string("v_") + node.name] = interpolate(time, run.data.column(std::string("v(") + node.name + ")"), at);
        bias["vbn_set"] = interpolate(time, run.data.column("v(vbn)"), at);
        bias["vbp_set"] = interpolate(time, run.data.column("v(vbp)"), at);
        result.bias.push_back(bias);
        result.bias_phase.push_back(cycle_phase(rising, at, result.fit.period));
    }
    return result;
}

}  // namespace

RingPhaseNoise measure_ring_noise(Session& session, const LockPoint& point, double carrier) {
    if (point.band < 0 || point.band >= bands || !(carrier > 0)) throw Failure("ring noise: no lock point");
    Session probe = session.with_netlist(probe_netlist(session));
    const Kicked kicked = run_kicks(probe, point, carrier);

    char text[200];
    if (std::fabs(kicked.kicks.linearity) > linearity_limit || kicked.kicks.correlation < correlation_least) {
        std::snprintf(text, sizeof text,
                      "ring noise: kicks of -2q read %.1f%% off those of q in size, correlated by %.2f",
                      100 * kicked.kicks.linearity, kicked.kicks.correlation);
        throw Failure(text);
    }
    if (std::fabs(kicked.kicks.second_order) > second_limit) {
        std::snprintf(text, sizeof text, "ring noise: the kicks' response of either sign is %.1f%% of the linear one",
                      100 * kicked.kicks.second_order);
        throw Failure(text);
    }
    if (kicked.floor > floor_limit) {
        std::snprintf(text, sizeof text, "ring noise: the unkicked stretch shifts by %.1f%% of the kicks", 100 * kicked.floor);
        throw Failure(text);
    }
    if (kicked.symmetry > symmetry_limit) {
        std::snprintf(text, sizeof text, "ring noise: a node sits %.3f cycles from its place in the ring", kicked.symmetry);
        throw Failure(text);
    }

    // one noise run a bias point, each node weighted by its sensitivity there
    std::vector<NoisePoint> points(bias_points);
    std::vector<std::array<double, ring_nodes.size()>> weight(bias_points);
    std::vector<double> cpu(bias_points, 0);
    std::vector<std::function<void()>> jobs;
    for (int j = 0; j < bias_points; ++j) {
        for (size_t k = 0; k < ring_nodes.size(); ++k)
            weight[j][k] = sensitivity_at(kicked.kicks.isf, kicked.bias_phase[j] - kicked.offset[k]);
        jobs.push_back([&, j] {
            Params params = band_params(point.band);
            for (const auto& [name, value] : kicked.bias[j]) params[name] = value;
            for (size_t k = 0; k < ring_nodes.size(); ++k) params[std::string("h_") + ring_nodes[k].name] = weight[j][k];
            params["rsense"] = sense_ohms;
            char label[32];
            std::snprintf(label, sizeof label, "ring_noise_%02d", j);
            const Run run = probe.run(label, "bench/ring_noise.sp", params, 0);
            cpu[j] = run.cpu_seconds;
            points[j] = read_noise_point(run.data);
        });
    }
    side_by_side(jobs, bench_width("KITSPAN_JITTER_JOBS", 2));

    // every device at every bias point
    std::vector<DeviceNoise> devices;
    for (const auto& [name, total] : points.front().total) {
        const DeviceKind kind = device_kind(name);
        DeviceNoise device;
        device.group = kind.group;
        if (kind.stage > 0) device.weight = kind.stage == 1 ? dummy_stages : kind.stage == 3 ? buffer_stages : 0;
        for (int j = 0; j < bias_points; ++j) {
            const NoisePoint& at = points[j];
            if (at.frequency != points.front().frequency || !at.total.count(name))
                throw Failure("ring noise: the bias points' noise runs differ in frequencies or devices");
            const auto& all = at.total.at(name);
            const auto& flicker = at.flicker.at(name);
            std::vector<double> white(all.size());
            for (size_t f = 0; f < all.size(); ++f) white[f] = all[f] - flicker[f];
            device.white.push_back(white);
            device.flicker.push_back(flicker);
            if (!kind.transfer.empty()) {
                double transfer = 0;
                auto node = std::find_if(ring_nodes.begin(), ring_nodes.end(),
                                         [&](const Node& held) { return kind.transfer == held.name; });
                if (node != ring_nodes.end()) transfer = weight[j][node - ring_nodes.begin()];
                else transfer = at.transfer.at(kind.transfer);
                device.sign.push_back(transfer > 0 ? 1 : transfer < 0 ? -1 : 0);
            }
        }
        devices.push_back(device);
    }
    RingPhaseNoise result = phase_noise(points.front().frequency, devices);

    double squares = 0, sum = 0;
    const size_t n = kicked.kicks.isf.value.size();
    for (double value : kicked.kicks.isf.value) {
        squares += value * value;
        sum += value;
    }
    result.period = kicked.fit.period;
    result.ring_power = kicked.power;
    result.isf_rms = std::sqrt(squares / n);
    result.isf_mean = sum / n;
    result.linearity = kicked.kicks.linearity;
    result.correlation = kicked.kicks.correlation;
    result.second_order = kicked.kicks.second_order;
    result.floor = kicked.floor;
    result.symmetry = kicked.symmetry;
    result.l_1mhz = phase_noise_dbc(density_at(result.frequency, result.density, 1e6));
    result.merit = figure_of_merit(result.l_1mhz, carrier, 1e6, result.ring_power);
    result.cpu_seconds = kicked.cpu_seconds + std::accumulate(cpu.begin(), cpu.end(), 0.0);
    return result;
}

void print_ring_noise(const RingPhaseNoise& noise) {
    std::fprintf(stderr, "ring noise: an estimate from charge kicks and .noise at the cycle's bias points\n");
    print_figure("ring_l_1mhz_dbc", noise.l_1mhz);
    print_figure("ring_fom_dbc", noise.merit);
    for (const std::string& group : ring_noise_groups)
        print_figure("ring_" + group + "_l_1mhz_dbc", phase_noise_dbc(density_at(noise.frequency, noise.groups.at(group), 1e6)));
    print_figure("ring_isf_rms_rad_per_fc", noise.isf_rms * 1e-15);
    print_figure("ring_isf_mean_rad_per_fc", noise.isf_mean * 1e-15);
    print_figure("ring_kick_linearity_pct", 100 * noise.linearity);
    print_figure("ring_kick_correlation", noise.correlation);
    print_figure("ring_kick_second_order_pct", 100 * noise.second_order);
    print_figure("ring_kick_floor_pct", 100 * noise.floor);
    print_figure("ring_node_symmetry_cycles", noise.symmetry);
    print_figure("ring_period_ps", noise.period * 1e12);
    print_figure("ring_power_mw", noise.ring_power * 1e3);
    print_figure("ring_noise_cpu_s", noise.cpu_seconds);
}

}  // namespace kitspan::bench
