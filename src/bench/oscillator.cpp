// ----------------------------------------------------------------------------
// oscillator.cpp    control window and tuning curves
// ----------------------------------------------------------------------------
#include "oscillator.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <map>

namespace kitspan::bench {

Params band_params(int band) {
    return {{"b0", double(band & 1)}, {"b1", double((band >> 1) & 1)}, {"b2", double((band >> 2) & 1)}};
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
    return {vctrl[low], vctrl[high], vctrl[floor]};
}

TuningPoint tune(Session& session, int band, double vctrl, const std::string& label, double vbp_shift) {
    const double stop = 4.5e-9;
    const double settle = 1.5e-9;
    Params params = band_params(band);
    params["vctrl_set"] = vctrl;
    params["tstop"] = stop;
    params["vbp_shift"] = vbp_shift;
    Run run = session.run(label, "bench/vco.sp", params, stop);

    const auto& time = run.data.columns.at(0);
    const auto& clock = run.data.column("v(clk_out)");
    const auto& outp = run.data.column("v(outp)");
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

    // Full swing: the outputs reach most of the way from vdd to vctrl, and the
    // low level still follows vctrl, so the bias generator is in regulation.
    auto edges = meas::crossings(time, clock, vdd / 2, meas::Edge::rising, settle);
    if (edges.size() >= 3) point.frequency = meas::mean_frequency(edges);
    point.full_swing = edges.size() >= 3 && point.swing >= 0.8 * (vdd - vctrl) && std::fabs(lowest - vctrl) <= 0.025;

    // with the load gates moved alone the low level leaves vctrl by design
    if (vbp_shift != 0) point.full_swing = edges.size() >= 3;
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

Window control_window(Session& session, std::map<std::pair<int, double>, TuningPoint>& runs) {
    const double vdd = session.corner().vdd;
    const double resolution = 0.01;
    Window window = pump_window(session, 0.10);
    auto runs_at = [&](int band, double level) {
        level = std::round(level * 1e4) / 1e4;
        auto key = std::make_pair(band, level);
        if (!runs.count(key)) {
            char label[48];
            std::snprintf(label, sizeof label, "band%d_%03.0fmV", band, 1000 * level);
            runs[key] = tune(session, band, level, label);
        }
        return runs[key].full_swing;
    };

    // bisect each edge between vdd/2 and the pump's limit, keeping the side
    // where the ring still runs with full swing
    auto bisect = [&](int band, double edge) {
        if (runs_at(band, edge)) return edge;
        double inside = vdd / 2, outside = edge;
        if (!runs_at(band, inside)) throw Failure("band " + std::to_string(band) + " does not run with full swing at vdd/2");
        while (std::fabs(outside - inside) > resolution) {
            double middle = std::round(0.5 * (inside + outside) * 1e4) / 1e4;
            (runs_at(band, middle) ? inside : outside) = middle;
        }
        return inside;
    };
    for (int band : {0, bands - 1}) {
        window.low = bisect(band, window.low);
        window.high = bisect(band, window.high);
    }
    window.low = std::round(window.low * 1e4) / 1e4;
    window.high = std::round(window.high * 1e4) / 1e4;
    return window;
}

int search_band(const std::function<double(int)>& frequency, double target) {
    int band = 0;
    for (int bit = 2; bit >= 0; --bit)
        if (frequency(band | (1 << bit)) < target) band |= 1 << bit;
    if (band < bands - 1 && std::fabs(frequency(band + 1) - target) < std::fabs(frequency(band) - target)) ++band;
    return band;
}

}  // namespace kitspan::bench
