// ----------------------------------------------------------------------------
// search.cpp    band search counts with the start-up pull on vctrl
// ----------------------------------------------------------------------------
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <functional>
#include <map>
#include <mutex>
#include <set>
#include <string>
#include <vector>

#include "benches.h"
#include "oscillator.h"

namespace kitspan::bench {

namespace {

constexpr double guess_margin = 0.05;   // share of a target within which a guessed band runs both ways

}  // namespace

int run_search(Session& session) {
    const double vdd = session.corner().vdd;
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();

    const int width = bench_width("KITSPAN_SEARCH_JOBS", 4);
    const bool all_bands = design_runs("KITSPAN_SEARCH_ALL_BANDS");
    std::map<int, HoldPoint> points;
    std::mutex lock;
    auto run_bands = [&](const std::vector<int>& order) {
        std::vector<std::function<void()>> jobs;
        for (int band : order)
            jobs.push_back([&, band] {
                const HoldPoint point = hold_point(session, band, "hold_band" + std::to_string(band));
                std::lock_guard<std::mutex> hold(lock);
                points[band] = point;
            });
        side_by_side(jobs, width);
    };

    // Only the bands that the search reads for N = 10 to 16 run, in rounds.
    // Band 4 is always read and band 2 or 6 next, so the three go first side
    // by side, and each later round takes every band that the searches may
    // read next on guesses from the bands run. The wire-load report asks for
    // every band (KITSPAN_SEARCH_ALL_BANDS=1), band 7 first, then band 0, so
    // that the bands between take their step and length from both.
    if (all_bands) {
        std::vector<int> order = {bands - 1, 0};
        for (int band = 1; band < bands - 1; ++band) order.push_back(band);
        run_bands(order);
    } else {
        std::set<int> next = {2, 4, 6};
        while (!next.empty()) {
            run_bands({next.begin(), next.end()});
            std::map<int, double> known;
            for (const auto& [band, point] : points) known[band] = point.frequency;
            next = bands_to_run(known, guess_margin);
        }
    }

    for (const auto& [band, point] : points) print_figure("band" + std::to_string(band) + "_ghz", point.frequency / 1e9);
    if (all_bands) {
        double offset = 0;
        double largest_step = 0;
        for (int band = 0; band < bands; ++band) {
            const HoldPoint& point = points.at(band);
            if (std::fabs(point.vctrl - vdd / 2) > std::fabs(offset)) offset = point.vctrl - vdd / 2;
            if (band > 0 && points.at(band - 1).frequency > 0)
                largest_step = std::max(largest_step, point.frequency / points.at(band - 1).frequency);
        }
        print_figure("hold_offset_mv", 1000 * offset);
        print_figure("step_largest", largest_step);
    }

    // the search as the sequencer runs it, for every ratio
    std::vector<SearchCount> counts;
    for (int ratio = lowest_ratio; ratio <= highest_ratio; ++ratio) {
        counts.push_back(search_count([&points](int band) {
            auto found = points.find(band);
            if (found == points.end()) throw Failure("search: band " + std::to_string(band) + " was read but not run");
            return found->second.frequency;
        }, ratio));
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
