// ----------------------------------------------------------------------------
// search.cpp    band search counts with the start-up pull on vctrl
// ----------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <string>
#include <vector>

#include "benches.h"
#include "oscillator.h"

namespace kitspan::bench {

int run_search(Session& session) {
    const double vdd = session.corner().vdd;
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();

    // Every band at the hold level. Band 7 goes first, since its first guess
    // costs the least, then band 0 from it, so that the bands between take
    // their step and length from both.
    std::vector<HoldPoint> points(bands);
    std::vector<std::function<void()>> jobs;
    std::vector<int> order = {bands - 1, 0};
    for (int band = 1; band < bands - 1; ++band) order.push_back(band);
    for (int band : order)
        jobs.push_back([&session, &points, band] { points[band] = hold_point(session, band, "hold_band" + std::to_string(band)); });
    side_by_side(jobs, bench_width("KITSPAN_SEARCH_JOBS", 4));

    double offset = 0;
    double largest_step = 0;
    for (int band = 0; band < bands; ++band) {
        const HoldPoint& point = points[band];
        print_figure("band" + std::to_string(band) + "_ghz", point.frequency / 1e9);
        if (std::fabs(point.vctrl - vdd / 2) > std::fabs(offset)) offset = point.vctrl - vdd / 2;
        if (band > 0 && points[band - 1].frequency > 0)
            largest_step = std::max(largest_step, point.frequency / points[band - 1].frequency);
    }
    print_figure("hold_offset_mv", 1000 * offset);
    print_figure("step_largest", largest_step);

    // the search as the sequencer runs it, for every ratio
    std::vector<SearchCount> counts;
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
        counts.push_back(search_count([&points](int band) { return points.at(band).frequency; }, ratio));
        const std::string suffix = "_n" + std::to_string(ratio);
        print_figure("band" + suffix, counts.back().band);
        print_figure("count" + suffix, counts.back().count);
    }
    print_figure("search_count_worst", worst_count(counts).count);

    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
