// ----------------------------------------------------------------------------
// vco.cpp    oscillator bench: window, tuning curves, range and overlap
// ----------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <map>
#include <string>

#include "benches.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

struct Range {
    double low = 0;
    double high = 0;
    double width() const { return high - low; }
};

// Points per tuning curve. The rows read only the window's edges, so a
// whole run takes those alone, and the plots ask for vdd/2 and more.
int curve_points() {
    const char* text = std::getenv("KITSPAN_TUNING_POINTS");
    if (!text || !*text) return 2;
    char* end = nullptr;
    const long points = std::strtol(text, &end, 10);
    if (*end || !(points == 2 || (points >= 3 && points <= 63 && points % 2 == 1)))
        throw Failure("KITSPAN_TUNING_POINTS must be 2, or odd from 3 to 63");
    return int(points);
}

}  // namespace

int run_vco(Session& session) {
    const double vdd = session.corner().vdd;
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();
    std::map<std::pair<int, double>, TuningPoint> runs;
    Window window = control_window(session, runs);
    print_figure("window_low_v", window.low);
    print_figure("window_high_v", window.high);

    const int points = curve_points();
    const std::vector<double> levels = tuning_levels(window, vdd, points);
    const bool middle_run = points > 2;

    std::ofstream table(std::string(std::getenv("SIGNOFF_DIR")) + "/tuning.csv");
    table << "band,vctrl_v,frequency_ghz,swing_v\n";

    // Every point of every curve, side by side. Bands 0 and 7 go first, so
    // that the bands between them take their step and length from both.
    std::vector<std::vector<TuningPoint>> curves(bands, std::vector<TuningPoint>(levels.size()));
    std::vector<std::function<void()>> jobs;
    std::vector<int> order = {0, bands - 1};
    for (int band = 1; band < bands - 1; ++band) order.push_back(band);
    for (int band : order)
        for (size_t k = 0; k < levels.size(); ++k) {
            auto cached = runs.find({band, std::round(levels[k] * 1e4) / 1e4});
            if (cached != runs.end()) {
                curves[band][k] = cached->second;
                continue;
            }
            jobs.push_back([&session, &curves, &levels, band, k] {
                char label[48];
                std::snprintf(label, sizeof label, "band%d_%03.0fmV", band, 1000 * levels[k]);
                curves[band][k] = tune(session, band, levels[k], label);
            });
        }
    side_by_side(jobs, bench_width("KITSPAN_VCO_JOBS", 4));

    std::vector<Range> ranges(bands);
    std::vector<double> middles(bands);
    double least_swing = 1e9;
    for (int band = 0; band < bands; ++band) {
        const std::vector<TuningPoint>& curve = curves[band];
        for (const TuningPoint& point : curve) {
            if (!point.full_swing) {
                char text[128];
                std::snprintf(text, sizeof text, "band %d does not run with full swing at vctrl %.3f V inside the window",
                              band, point.vctrl);
                throw Failure(text);
            }
            table << band << ',' << point.vctrl << ',' << point.frequency / 1e9 << ',' << point.swing << '\n';
            least_swing = std::min(least_swing, point.swing / (vdd - point.vctrl));
        }
        auto [slowest, fastest] = std::minmax_element(curve.begin(), curve.end(),
            [](const TuningPoint& a, const TuningPoint& b) { return a.frequency < b.frequency; });
        ranges[band] = {slowest->frequency, fastest->frequency};

        const double gain = (curve.front().frequency - curve.back().frequency) / (window.high - window.low);
        print_figure("band" + std::to_string(band) + "_kvco_ghz_per_v", gain / 1e9);
        if (!middle_run) continue;
        const TuningPoint& middle = curve[points / 2];
        middles[band] = middle.frequency;
        print_figure("band" + std::to_string(band) + "_mid_ghz", middle.frequency / 1e9);
        print_figure("band" + std::to_string(band) + "_down_pct", 100 * (1 - ranges[band].low / middle.frequency));
        print_figure("band" + std::to_string(band) + "_up_pct", 100 * (ranges[band].high / middle.frequency - 1));
    }

    double overlap = 1e9;
    for (int band = 0; band + 1 < bands; ++band) {
        const Range& a = ranges[band];
        const Range& b = ranges[band + 1];
        double shared = std::min(a.high, b.high) - std::max(a.low, b.low);
        overlap = std::min(overlap, 100 * shared / std::min(a.width(), b.width()));
    }

    // the count that the search would end on with vctrl held at vdd/2 by a source
    if (middle_run) {
        std::vector<SearchCount> counts;
        for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio)
            counts.push_back(search_count([&middles](int band) { return middles.at(band); }, ratio));
        print_figure("search_count_worst", worst_count(counts).count);
    }

    print_figure("swing_least_pct", 100 * least_swing);
    print_figure("fmin_ghz", ranges.front().low / 1e9);
    print_figure("fmax_ghz", ranges.back().high / 1e9);
    print_figure("overlap_pct", overlap);
    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
