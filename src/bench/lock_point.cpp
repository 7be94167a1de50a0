// ----------------------------------------------------------------------------
// lock_point.cpp    band and vctrl of one output frequency
// ----------------------------------------------------------------------------
#include "lock_point.h"

#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <utility>
#include <vector>

#include "filter.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

constexpr double first_step     = 0.03;     // V from vdd/2 towards the target
constexpr double lock_tolerance = 2e-3;     // share of the target
constexpr int    lock_passes    = 5;
constexpr double slope_step     = 0.01;     // V either side of the lock point
constexpr double vbp_step       = 0.01;     // V on the ring's load gates alone, either side

}  // namespace

double BandMiddles::frequency(int band, const std::function<double()>& measure) {
    std::promise<double> promise;
    std::shared_future<double> run;
    bool first = false;
    {
        std::lock_guard<std::mutex> hold(lock_);
        auto found = runs_.find(band);
        if (found == runs_.end()) {
            run = runs_[band] = promise.get_future().share();
            first = true;
        } else {
            run = found->second;
        }
    }
    if (first) {
        try {
            promise.set_value(measure());
        } catch (...) {
            promise.set_exception(std::current_exception());
        }
    }
    return run.get();
}

LockPoint find_lock_point(Session& session, double target, const std::string& prefix, BandMiddles* middles) {
    const double vdd = session.corner().vdd;

    std::map<int, double> middle;
    auto frequency_at_middle = [&](int band) {
        if (!middle.count(band)) {
            char label[32];
            std::snprintf(label, sizeof label, "band%d_mid", band);
            const std::string name = middles ? std::string(label) : prefix + label;
            auto measure = [&session, band, vdd, &name] { return tune_running(session, band, vdd / 2, name).frequency; };
            middle[band] = middles ? middles->frequency(band, measure) : measure();
        }
        return middle[band];
    };
    LockPoint result;
    result.band = search_band(frequency_at_middle, target);

    std::vector<std::pair<double, double>> points = {{vdd / 2, middle.at(result.band)}};
    double level = vdd / 2 + (points.back().second > target ? first_step : -first_step);
    for (int pass = 0; std::fabs(points.back().second - target) >= lock_tolerance * target; ++pass) {
        if (pass == lock_passes) throw Failure("lock point: no vctrl within 0.2% of the target after the secant steps");
        if (!(std::fabs(level - vdd / 2) < vdd / 2)) throw Failure("lock point: the secant step left the supply");
        char label[40];
        std::snprintf(label, sizeof label, "lock%d_%03.0fmV", pass, 1000 * level);
        points.emplace_back(level, tune_running(session, result.band, level, prefix + label).frequency);
        const auto& [v0, f0] = points[points.size() - 2];
        const auto& [v1, f1] = points.back();
        if (f1 == f0) throw Failure("lock point: two levels of the secant gave one frequency");
        level = std::round((v1 + (target - f1) * (v1 - v0) / (f1 - f0)) * 1e4) / 1e4;
    }
    result.vctrl = points.back().first;
    return result;
}

// The load gates move alone to both sides, as the model bench takes the
// gain from vbp.
RingGains ring_gains(Session& session, const LockPoint& point, int width, const std::string& prefix) {
    double above = 0, below = 0, vbp_above = 0, vbp_below = 0;
    std::vector<std::function<void()>> jobs = {
        [&] { above = tune_running(session, point.band, point.vctrl + slope_step, prefix + "gain_above").frequency; },
        [&] { below = tune_running(session, point.band, point.vctrl - slope_step, prefix + "gain_below").frequency; },
        [&] { vbp_above = tune_running(session, point.band, point.vctrl, prefix + "gain_vbp_above", vbp_step).frequency; },
        [&] { vbp_below = tune_running(session, point.band, point.vctrl, prefix + "gain_vbp_below", -vbp_step).frequency; },
    };
    side_by_side(jobs, width);
    RingGains gains;
    gains.kvco = (above - below) / (2 * slope_step);
    gains.kvbp = -central_kvbp(vbp_below, vbp_above, vbp_step);
    if (!(gains.kvco < 0) || !(gains.kvbp < 0))
        throw Failure("lock point: the ring does not slow as vctrl and vbp rise");
    return gains;
}

}  // namespace kitspan::bench
