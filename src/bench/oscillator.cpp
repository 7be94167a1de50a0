// ----------------------------------------------------------------------------
// oscillator.cpp    control window and tuning curves
// ----------------------------------------------------------------------------
#include "oscillator.h"

#include <algorithm>
#include <iterator>
#include <atomic>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <exception>
#include <map>
#include <mutex>
#include <thread>

namespace kitspan::bench {

namespace {

constexpr int least_steps = 50;      // time points a ring cycle
constexpr int planned_steps = 60;
constexpr double settled_drift = 2e-3;   // first against last measured period
constexpr int resettles = 2;

struct Clocked {
    Run run;
    std::vector<double> edges;   // rising edges of clk_out after the settling time
    double frequency = 0;
    double settle = 0;           // s, settling time of the run that was kept
};

// Points already measured, by session and deck, so that every later run of
// the same deck takes its step and length from its neighbours
std::mutex known_lock;
std::map<std::pair<const Session*, std::string>, std::vector<KnownPoint>> known_points;

// pump 1's up current per volt of headroom against vctrl, from the pump sweep
std::map<const Session*, std::vector<std::pair<double, double>>> ring_speeds;

Estimate lookup(const Session& session, const std::string& deck, int band, double vctrl) {
    std::lock_guard<std::mutex> hold(known_lock);
    RingSpeed speed;
    auto sweep = ring_speeds.find(&session);
    if (sweep != ring_speeds.end()) {
        speed = [points = sweep->second](double level) {
            auto above = std::lower_bound(points.begin(), points.end(), std::make_pair(level, -HUGE_VAL));
            if (above == points.begin() || above == points.end()) return std::nan("");
            auto below = above - 1;
            const double share = (level - below->first) / (above->first - below->first);
            return below->second + share * (above->second - below->second);
        };
    }
    return estimate_frequency(known_points[{&session, deck}], band, vctrl, session.corner().vdd, speed);
}

void remember(const Session& session, const std::string& deck, int band, double vctrl, double frequency) {
    std::lock_guard<std::mutex> hold(known_lock);
    known_points[{&session, deck}].push_back({band, vctrl, frequency});
}

void log_run(const std::string& label, const std::string& reason) {
    std::fprintf(stderr, "run %s: %s\n", label.c_str(), reason.c_str());
}


// Step and length come from the estimate, so the normal case is one run. The
// checks behind it stay: a run with fewer than 50 time points a ring cycle, or
// with a step below the deck's limit that is not a sixtieth of the period it
// showed, is run again at a sixtieth of that period; a ring that crossed vdd/2
// but gave fewer than three edges is slower than the run is long (band 0 near
// the window's upper edge when cold), so it is run again long enough for the
// edges that its period calls for, or for two and a half times as long when it
// gave a single edge, rather than taken as stopped; and a ring whose last period
// still differs from its first by more than 0.2% is measured again with a
// longer settling time. The step never exceeds the deck's own limit, since larger
// steps stall at the bias generator's replica tail node.
Clocked run_clocked(Session& session, const std::string& label, const std::string& deck, Params params,
                    double settle, double step_limit, int band, double vctrl, bool remembered = true) {
    const double vdd = session.corner().vdd;
    RunPlan plan = plan_run(lookup(session, deck, band, vctrl), settle, step_limit);
    bool refined = false, extended = false, reread = false;
    int resettled = 0;
    char text[200];
    Clocked result;
    for (;;) {
        result.settle = settle;
        if (!reread) {
            params["tstep"] = plan.step;
            params["tstop"] = plan.stop;
            result.run = run_guessed(session, label, deck, params, plan.stop);
            std::snprintf(text, sizeof text, "%zu time points to %.3g ns", result.run.data.columns.at(0).size(),
                          plan.stop * 1e9);
            log_run(label, text);
        }
        reread = false;
        const auto& time = result.run.data.columns.at(0);
        result.edges = meas::crossings(time, result.run.data.column("v(clk_out)"), vdd / 2, meas::Edge::rising, settle);
        if (result.edges.size() < 3) {
            if (result.edges.empty() || extended) return result;
            extended = true;

            // The same deck and step give the same waveform again, so two
            // edges of this run place the third; one edge alone does not.
            const auto all = meas::crossings(time, result.run.data.column("v(clk_out)"), vdd / 2, meas::Edge::rising);
            const double period = all.size() >= 2 ? all.back() - all[all.size() - 2] : 0;
            if (period > 0)
                plan.stop = all.back() + (3 - double(result.edges.size())) * 1.1 * period;
            else
                plan.stop = settle + 2.5 * (plan.stop - settle);
            std::snprintf(text, sizeof text, "%zu edges after the settling time; again to %.3g ns",
                          result.edges.size(), plan.stop * 1e9);
            log_run(label, text);
            continue;
        }
        result.frequency = meas::mean_frequency(result.edges);

        const auto first = std::lower_bound(time.begin(), time.end(), result.edges.front());
        const double cycles = (time.back() - result.edges.front()) * result.frequency;
        const double steps = double(time.end() - first) / cycles;
        // Below the deck's limit the step must be a sixtieth of the period the
        // ring showed, within 5%, since the frequency moves with the step there.
        const bool off_step = plan.step < step_limit && std::fabs(plan.step * planned_steps * result.frequency - 1) > 0.05;
        if (steps < least_steps || (off_step && !refined)) {
            if (refined) {
                std::snprintf(text, sizeof text, "%s: %.0f time points a ring cycle at %.3g GHz, fewer than %d",
                              label.c_str(), steps, result.frequency / 1e9, least_steps);
                throw Failure(text);
            }
            refined = true;
            plan.step = std::min(step_limit, 1 / (planned_steps * result.frequency));

            // A run planned for a faster ring can end short of the third edge
            // at the period it showed, so the run is lengthened along with the step.
            plan.stop = std::max(plan.stop, settle + 3.3 / result.frequency);
            std::snprintf(text, sizeof text, "%.0f time points a ring cycle; again with a step limit of %.3g ps",
                          steps, plan.step * 1e12);
            log_run(label, text);
            continue;
        }

        const double drift = period_drift(result.edges);
        if (drift > settled_drift) {
            if (resettled == resettles) {
                std::snprintf(text, sizeof text, "%s: the ring period still drifts %.2f%% after %.3g ns", label.c_str(),
                              100 * drift, settle * 1e9);
                throw Failure(text);
            }
            ++resettled;
            settle += 1.5e-9;

            // A run that already holds three edges after the longer settling
            // time is read again from there. Otherwise the run is repeated
            // long enough for three of them, which the same waveform places,
            // since fewer would read a running ring as stopped (band 7 at
            // 0.465 V at ss, 2.1 ns a period).
            const auto later = meas::crossings(time, result.run.data.column("v(clk_out)"), vdd / 2, meas::Edge::rising, settle);
            if (later.size() >= 3) {
                reread = true;
                std::snprintf(text, sizeof text, "period drifts %.2f%%; read again settling %.3g ns", 100 * drift,
                              settle * 1e9);
                log_run(label, text);
                continue;
            }
            const double period = 1 / result.frequency;
            const double first = later.empty() ? settle + period : later.front();
            plan.stop = std::max(plan.stop + 1.5e-9, first + 2.2 * period);
            std::snprintf(text, sizeof text, "period drifts %.2f%%; again settling %.3g ns", 100 * drift, settle * 1e9);
            log_run(label, text);
            continue;
        }
        if (remembered) remember(session, deck, band, vctrl, result.frequency);
        return result;
    }
}

}  // namespace

// The operating point of the oscillator decks fails now and then at one bias
// level for a given first guess on vbn (band 7 at vdd/2 at ff and 100 C with
// 0.63 vdd), and converges from a guess a few tens of millivolts away, so a
// failed run is tried again from two other guesses.
Run run_guessed(Session& session, const std::string& label, const std::string& deck, Params params, double stop) {
    const double guesses[] = {0.63, 0.55, 0.70};
    for (size_t k = 0;; ++k) {
        params["vbn_guess"] = guesses[k];
        try {
            return session.run(label, deck, params, stop);
        } catch (const Failure& failure) {
            if (k + 1 == std::size(guesses)) throw;
            char text[200];
            std::snprintf(text, sizeof text, "run %s: %s; again with vbn guessed at %.2f vdd", label.c_str(),
                          failure.what(), guesses[k + 1]);
            std::fprintf(stderr, "%s\n", text);
        }
    }
}

Params band_params(int band) {
    return {{"b0", double(band & 1)}, {"b1", double((band >> 1) & 1)}, {"b2", double((band >> 2) & 1)}};
}

Estimate estimate_frequency(const std::vector<KnownPoint>& known, int band, double vctrl, double vdd,
                            const RingSpeed& speed) {
    const double band_ratio = 1.18;   // the band plan's step
    const double log_slope = -9;      // per volt, band 0 at tt over the window
    const double same = 1e-4;         // V

    // frequency at `to` over that at `from` for the same band
    auto usable = [&](double level) {
        if (!speed) return false;
        const double value = speed(level);
        return value > 0 && std::isfinite(value);
    };
    auto scale = [&](double from, double to) {
        if (usable(from) && usable(to)) return speed(to) / speed(from);
        return std::exp(log_slope * (to - from));
    };

    std::vector<KnownPoint> points;
    for (const KnownPoint& point : known)
        if (point.frequency > 0 && std::isfinite(point.frequency)) points.push_back(point);
    if (points.empty()) return {2.0e9 * std::pow(band_ratio, band) * std::exp(log_slope * (vctrl - vdd / 2)), 1.0};

    // the same level: the point itself, or the nearest bands on either side
    const KnownPoint* below = nullptr;
    const KnownPoint* above = nullptr;
    for (const KnownPoint& point : points) {
        if (std::fabs(point.vctrl - vctrl) > same) continue;
        if (point.band == band) return {point.frequency, 0.05};
        if (point.band < band && (!below || point.band > below->band)) below = &point;
        if (point.band > band && (!above || point.band < above->band)) above = &point;
    }
    if (below && above) {
        const double share = double(band - below->band) / (above->band - below->band);
        return {below->frequency * std::pow(above->frequency / below->frequency, share), 0.08};
    }

    // the band's own curve through its two nearest levels
    std::vector<KnownPoint> own;
    for (const KnownPoint& point : points)
        if (point.band == band) own.push_back(point);
    std::sort(own.begin(), own.end(), [vctrl](const KnownPoint& a, const KnownPoint& b) {
        return std::fabs(a.vctrl - vctrl) < std::fabs(b.vctrl - vctrl);
    });
    for (size_t k = 1; k < own.size(); ++k) {
        if (std::fabs(own[k].vctrl - own[0].vctrl) <= same) continue;
        const bool inside = (vctrl - own[0].vctrl) * (vctrl - own[k].vctrl) < 0;
        const double spread = inside ? 0.1 : 0.25;

        // the frequency over the ring's speed, log-linear
        if (usable(own[0].vctrl) && usable(own[k].vctrl) && usable(vctrl)) {
            const double first = own[0].frequency / speed(own[0].vctrl);
            const double second = own[k].frequency / speed(own[k].vctrl);
            const double slope = std::log(second / first) / (own[k].vctrl - own[0].vctrl);
            return {speed(vctrl) * first * std::exp(slope * (vctrl - own[0].vctrl)), spread};
        }
        const double slope = std::log(own[k].frequency / own[0].frequency) / (own[k].vctrl - own[0].vctrl);
        return {own[0].frequency * std::exp(slope * (vctrl - own[0].vctrl)), spread};
    }

    // one side of the same level, a band step at a time
    if (below || above) {
        const KnownPoint& near = below ? *below : *above;
        return {near.frequency * std::pow(band_ratio, band - near.band), 0.25};
    }
    if (!own.empty()) return {own[0].frequency * scale(own[0].vctrl, vctrl), 0.5};

    // the nearest level of any band
    const KnownPoint* near = &points.front();
    for (const KnownPoint& point : points)
        if (std::fabs(point.vctrl - vctrl) < std::fabs(near->vctrl - vctrl)) near = &point;
    return {near->frequency * std::pow(band_ratio, band - near->band) * scale(near->vctrl, vctrl), 0.6};
}

RunPlan plan_run(const Estimate& estimate, double settle, double step_limit) {
    if (!(estimate.frequency > 0) || !std::isfinite(estimate.frequency) || !(estimate.spread >= 0))
        throw Failure("no usable frequency estimate to plan a run");
    const double period = 1 / estimate.frequency;
    const double least_measure = 0.3e-9;   // s, a few cycles of the fastest rings
    const double slowest = period * (1 + estimate.spread);
    const double fastest = period / (1 + estimate.spread);
    // The deck's own limit while it gives 50 time points a cycle, as a run
    // checked afterwards would keep it; a finer step moves a ring's frequency
    // up by several tenths of a percent at 60 points a cycle.
    RunPlan plan;
    plan.step = period / step_limit >= least_steps ? step_limit : period / planned_steps;
    plan.stop = settle + std::max(3 * slowest, least_measure);

    // The ring starts tipped, and clk_out rises first 0.62 to 0.68 of a period
    // in for rings slower than 1 GHz, so a ring whose first edge comes after
    // the settling time gives three edges within 2.75 periods.
    if (0.6 * fastest >= settle) plan.stop = 2.75 * slowest;
    return plan;
}

double period_drift(const std::vector<double>& edges) {
    if (edges.size() < 3) throw Failure("fewer than three edges to judge settling");
    const double first = edges[1] - edges[0];
    const double last = edges.back() - edges[edges.size() - 2];
    const double mean = (edges.back() - edges.front()) / double(edges.size() - 1);
    return std::fabs(last - first) / mean;
}

Window pump_window(Session& session, double tolerance) {
    const double vdd = session.corner().vdd;
    // below 0.1 V the bias generator has long saturated, so the ring runs no faster there
    Run run = session.run("pump_match", "bench/pump.sp", {{"vctrl_from", 0.1}, {"vctrl_to", vdd - 0.05}}, 0);
    const auto& vctrl = run.data.columns.at(0);
    const auto* currents = &run.data.column("up1");
    std::array<const std::vector<double>*, 4> pump = {currents, &run.data.column("dn1"), &run.data.column("up2"),
                                                     &run.data.column("dn2")};

    auto matched = [&](size_t k) {
        for (int p = 0; p < 2; ++p) {
            double up = (*pump[2 * p])[k], down = (*pump[2 * p + 1])[k];
            if (up <= 0 || down <= 0) return false;
            if (std::fabs(up - down) > tolerance * 0.5 * (up + down)) return false;
        }
        return true;
    };

    size_t middle = 0;
    for (size_t k = 1; k < vctrl.size(); ++k)
        if (std::fabs(vctrl[k] - vdd / 2) < std::fabs(vctrl[middle] - vdd / 2)) middle = k;
    if (!matched(middle)) {
        char text[160];
        std::snprintf(text, sizeof text, "the pumps do not match within %.0f%% at vdd/2 (up %.3g A, down %.3g A)",
                      100 * tolerance, (*pump[0])[middle], (*pump[1])[middle]);
        throw Failure(text);
    }

    size_t low = middle, high = middle;
    while (low > 0 && matched(low - 1)) --low;
    while (high + 1 < vctrl.size() && matched(high + 1)) ++high;

    // with up held on, vctrl falls until pump 1 runs out of headroom
    size_t floor = low;
    while (floor > 0 && (*pump[0])[floor - 1] > 0.1 * (*pump[0])[middle]) --floor;

    std::vector<std::pair<double, double>> speed;
    for (size_t k = 0; k < vctrl.size(); ++k)
        if (vctrl[k] < vdd && (*pump[0])[k] > 0) speed.emplace_back(vctrl[k], (*pump[0])[k] / (vdd - vctrl[k]));
    {
        std::lock_guard<std::mutex> hold(known_lock);
        ring_speeds[&session] = speed;
    }
    return {vctrl[low], vctrl[high], vctrl[floor]};
}

TuningPoint tune(Session& session, int band, double vctrl, const std::string& label, double vbp_shift) {
    const double step_limit = 3e-12;   // the deck's own tstep
    Params params = band_params(band);
    params["vctrl_set"] = vctrl;
    params["vbp_shift"] = vbp_shift;
    Clocked clocked = run_clocked(session, label, "bench/vco.sp", params, 1e-9, step_limit, band, vctrl, vbp_shift == 0);
    const double settle = clocked.settle;

    const auto& time = clocked.run.data.columns.at(0);
    const auto& outp = clocked.run.data.column("v(outp)");
    const double vdd = session.corner().vdd;
    TuningPoint point;
    point.vctrl = vctrl;
    double lowest = vdd, highest = 0;
    for (size_t k = 0; k < time.size(); ++k)
        if (time[k] >= settle) {
            lowest = std::min(lowest, outp[k]);
            highest = std::max(highest, outp[k]);
        }
    point.swing = highest - lowest;
    point.lowest = lowest;

    // Full swing: the outputs reach most of the way from vdd to vctrl, and the
    // low level still follows vctrl, so the bias generator is in regulation.
    const bool running = clocked.edges.size() >= 3;
    point.frequency = clocked.frequency;
    point.full_swing = running && point.swing >= 0.8 * (vdd - vctrl) && std::fabs(lowest - vctrl) <= 0.025;

    // with the load gates moved alone the low level leaves vctrl by design
    if (vbp_shift != 0) point.full_swing = running;
    return point;
}

TuningPoint tune_running(Session& session, int band, double vctrl, const std::string& label, double vbp_shift) {
    TuningPoint point = tune(session, band, vctrl, label, vbp_shift);
    if (!point.full_swing) {
        char text[160];
        std::snprintf(text, sizeof text, "band %d at vctrl %.3f V: the ring does not run with full swing (%.3f V)",
                      band, vctrl, point.swing);
        throw Failure(text);
    }
    return point;
}

std::vector<double> bisection_levels(double inside, double outside, double resolution) {
    std::vector<double> levels = {inside};
    std::function<void(double, double)> split = [&](double from, double to) {
        if (std::fabs(to - from) <= resolution) return;
        const double middle = std::round(0.5 * (from + to) * 1e4) / 1e4;
        split(from, middle);
        levels.push_back(middle);
        split(middle, to);
    };
    split(inside, outside);
    levels.push_back(outside);
    return levels;
}

double swing_margin(const TuningPoint& point, double vdd) {
    if (!(point.frequency > 0)) return std::nan("");
    return std::min(point.swing - 0.8 * (vdd - point.vctrl), 0.025 - std::fabs(point.lowest - point.vctrl));
}

size_t last_full_swing(const std::vector<double>& levels, size_t pass, size_t fail,
                       const std::function<bool(size_t)>& full_swing) {
    if (pass >= fail || fail >= levels.size()) throw Failure("edge search: no span of levels between a pass and a fail");
    while (fail - pass > 1) {
        const size_t middle = (pass + fail) / 2;
        (full_swing(middle) ? pass : fail) = middle;
    }
    return pass;
}

Window control_window(Session& session, std::map<std::pair<int, double>, TuningPoint>& runs) {
    const double vdd = session.corner().vdd;
    const double resolution = 0.01;
    const int width = bench_width("KITSPAN_VCO_JOBS", 4);
    Window window = pump_window(session, 0.10);
    std::mutex lock;
    auto point_at = [&](int band, double level) {
        level = std::round(level * 1e4) / 1e4;
        auto key = std::make_pair(band, level);
        {
            std::lock_guard<std::mutex> hold(lock);
            if (runs.count(key)) return runs[key];
        }
        char label[48];
        std::snprintf(label, sizeof label, "band%d_%03.0fmV", band, 1000 * level);
        TuningPoint point = tune(session, band, level, label);
        std::lock_guard<std::mutex> hold(lock);
        runs[key] = point;
        return point;
    };
    auto margin_at = [&](int band, double level) { return swing_margin(point_at(band, level), vdd); };
    const int sides[] = {0, bands - 1};

    // Bands 0 and 7 at the pumps' own edges, both lower edges first so that
    // each later run has a neighbour to take its step and length from
    std::vector<std::function<void()>> jobs;
    for (double edge : {window.low, window.high})
        for (int band : sides) jobs.push_back([&, band, edge] { point_at(band, edge); });
    side_by_side(jobs, width);

    // vdd/2 of each band that loses full swing at an edge, once
    jobs.clear();
    for (int band : sides) {
        if (point_at(band, window.low).full_swing && point_at(band, window.high).full_swing) continue;
        jobs.push_back([&, band] {
            if (!point_at(band, vdd / 2).full_swing)
                throw Failure("band " + std::to_string(band) + " does not run with full swing at vdd/2");
        });
    }
    side_by_side(jobs, width);

    // Each edge is searched over the levels that bisecting between vdd/2 and
    // the pumps' edge at 10 mV would visit. The window keeps the edge nearer
    // vdd/2, so the band that loses full swing nearer vdd/2 by the margins is
    // searched first, and the other band is only asked whether it runs with
    // full swing at that level.
    auto search_edge = [&](double outside) {
        const std::vector<double> levels = bisection_levels(vdd / 2, outside, resolution);
        const size_t last = levels.size() - 1;
        std::vector<int> failing;
        for (int band : sides)
            if (!point_at(band, outside).full_swing) failing.push_back(band);
        if (failing.empty()) return outside;

        auto guess = [&](int band) {
            const double inner = margin_at(band, vdd / 2), outer = margin_at(band, outside);
            return outer < 0 ? inner / (inner - outer) : 0.5;
        };
        if (failing.size() == 2 && guess(failing[1]) < guess(failing[0])) std::swap(failing[0], failing[1]);
        size_t edge = last;
        for (int band : failing)
            if (edge > 0 && !point_at(band, levels[edge]).full_swing)
                edge = last_full_swing(levels, 0, edge, [&, band](size_t k) { return point_at(band, levels[k]).full_swing; });
        return levels[edge];
    };
    std::vector<double> edges = {window.low, window.high};
    jobs.clear();
    for (double& edge : edges) jobs.push_back([&] { edge = search_edge(edge); });
    side_by_side(jobs, width);

    window.low = std::round(edges[0] * 1e4) / 1e4;
    window.high = std::round(edges[1] * 1e4) / 1e4;
    return window;
}

std::vector<double> tuning_levels(const Window& window, double vdd, int points) {
    if (!(window.low < vdd / 2) || !(window.high > vdd / 2)) throw Failure("tuning levels: vdd/2 lies outside the window");
    if (points == 2) return {window.low, window.high};
    if (points < 3 || points % 2 == 0) throw Failure("tuning levels: two points, or an odd count of at least three");
    std::vector<double> levels;
    const int half = points / 2;
    for (int k = 0; k < half; ++k) levels.push_back(window.low + (vdd / 2 - window.low) * k / half);
    levels.push_back(vdd / 2);
    for (int k = half - 1; k >= 0; --k) levels.push_back(window.high - (window.high - vdd / 2) * k / half);
    return levels;
}

int search_band(const std::function<double(int)>& frequency, double target) {
    int band = 0;
    for (int bit = 2; bit >= 0; --bit)
        if (frequency(band | (1 << bit)) < target) band |= 1 << bit;
    if (band < bands - 1 && std::fabs(frequency(band + 1) - target) < std::fabs(frequency(band) - target)) ++band;
    return band;
}

std::set<int> bands_to_run(const std::map<int, double>& known, double margin) {
    if (known.empty()) throw Failure("bands to run: no band is known to guess the others from");
    for (const auto& [band, frequency] : known)
        if (band < 0 || band >= bands || !(frequency >= 0) || !std::isfinite(frequency))
            throw Failure("bands to run: band " + std::to_string(band) + " holds no frequency");
    if (!(margin >= 0)) throw Failure("bands to run: the margin is not a share");

    // Known bands as they are, the others geometric between their nearest
    // running neighbours or stepped by the plan's ratio beyond them. A
    // stopped band (0 Hz) is no neighbour, and with none running every
    // guess is 0 Hz.
    const double band_ratio = 1.18;
    std::map<int, double> running;
    for (const auto& [band, frequency] : known)
        if (frequency > 0) running[band] = frequency;
    std::array<double, bands> guess{};
    for (int band = 0; band < bands; ++band) {
        auto above = running.lower_bound(band);
        if (known.count(band)) {
            guess[band] = known.at(band);
        } else if (running.empty()) {
            guess[band] = 0;
        } else if (above == running.begin()) {
            guess[band] = above->second * std::pow(band_ratio, band - above->first);
        } else {
            auto below = std::prev(above);
            if (above == running.end()) {
                guess[band] = below->second * std::pow(band_ratio, band - below->first);
            } else {
                const double share = double(band - below->first) / (above->first - below->first);
                guess[band] = below->second * std::pow(above->second / below->second, share);
            }
        }
    }

    std::set<int> wanted;
    std::function<void(int, int, double)> follow = [&](int band, int bit, double target) {
        if (bit < 0) {
            wanted.insert(band);
            if (band < bands - 1) wanted.insert(band + 1);
            return;
        }
        const int tried = band | (1 << bit);
        wanted.insert(tried);
        const double value = guess[tried];
        const bool slow = value < target;
        if (!known.count(tried) && std::fabs(value / target - 1) < margin) {
            follow(band, bit - 1, target);
            follow(tried, bit - 1, target);
            return;
        }
        follow(slow ? tried : band, bit - 1, target);
    };
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) follow(0, 2, ratio * reference_hz);

    std::set<int> unknown;
    for (int band : wanted)
        if (!known.count(band)) unknown.insert(band);
    return unknown;
}

SearchCount search_count(const std::function<double(int)>& frequency, int ratio) {
    const double target = ratio * reference_hz;
    SearchCount result;
    result.ratio = ratio;
    result.band = search_band(frequency, target);
    result.count = count_cycles * frequency(result.band) / target;
    return result;
}

const SearchCount& worst_count(const std::vector<SearchCount>& counts) {
    if (counts.empty()) throw Failure("no search counts to judge");
    const SearchCount* worst = &counts.front();
    for (const SearchCount& count : counts) {
        if (!std::isfinite(count.count)) throw Failure("search count of N = " + std::to_string(count.ratio) + " is not a number");
        if (std::fabs(count.count - count_cycles) > std::fabs(worst->count - count_cycles)) worst = &count;
    }
    return *worst;
}

HoldPoint hold_point(Session& session, int band, const std::string& label) {
    const double step_limit = 2e-12;   // the deck's own tstep
    Clocked clocked = run_clocked(session, label, "bench/search.sp", band_params(band), 1e-9, step_limit, band,
                                  session.corner().vdd / 2);
    const double settle = clocked.settle;

    HoldPoint point;
    point.frequency = clocked.frequency;
    point.cpu_seconds = clocked.run.cpu_seconds;
    const auto& time = clocked.run.data.columns.at(0);
    const auto& vctrl = clocked.run.data.column("v(vctrl)");
    const double from = clocked.edges.empty() ? settle : clocked.edges.front();
    const double to = clocked.edges.size() < 3 ? time.back() : clocked.edges.back();
    point.vctrl = meas::time_average(time, vctrl, from, to);
    return point;
}

void side_by_side(const std::vector<std::function<void()>>& jobs, int width) {
    std::atomic<size_t> next{0};
    std::mutex lock;
    std::exception_ptr first_failure;
    auto worker = [&] {
        for (size_t k = next++; k < jobs.size(); k = next++) {
            try {
                jobs[k]();
            } catch (...) {
                std::lock_guard<std::mutex> hold(lock);
                if (!first_failure) first_failure = std::current_exception();
            }
        }
    };
    std::vector<std::thread> workers;
    for (int k = 0; k < std::max(1, width); ++k) workers.emplace_back(worker);
    for (auto& thread : workers) thread.join();
    if (first_failure) std::rethrow_exception(first_failure);
}

int bench_width(const char* variable, int fallback) {
    const char* text = std::getenv(variable);
    if (!text || !*text) return fallback;
    char* end = nullptr;
    long width = std::strtol(text, &end, 10);
    if (*end != '\0' || width < 1 || width > 64) throw Failure(std::string(variable) + " must be a count of runs from 1 to 64");
    return int(width);
}

bool design_runs(const char* variable) {
    const char* text = std::getenv(variable);
    if (!text || !*text || std::string(text) == "0") return false;
    if (std::string(text) == "1") return true;
    throw Failure(std::string(variable) + " must be 1 or 0, not '" + text + "'");
}

}  // namespace kitspan::bench
