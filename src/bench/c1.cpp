// ----------------------------------------------------------------------------
// c1.cpp    C1 bench: capacitance and leakage on vctrl
// ----------------------------------------------------------------------------
#include <chrono>
#include <cmath>
#include <string>

#include "benches.h"
#include "filter.h"

namespace kitspan::bench {

int run_c1(Session& session) {
    const auto start = std::chrono::steady_clock::now();
    const double cpu_start = ngspice_cpu_seconds();

    const Filter filter = measure_c1(session);

    // every band, leakage as the copy draws it
    double leak = 0;
    for (int band = 0; band < model::bands; ++band) {
        const std::string name = "band" + std::to_string(band);
        print_figure(name + "_c1_pf", filter.c1[band] * 1e12);
        print_figure(name + "_leak_na", (filter.leak[band] + filter.counted) * 1e9);
        if (std::fabs(filter.leak[band]) > std::fabs(leak)) leak = filter.leak[band];
    }

    // what the loop model takes, less the part in the charge per cycle
    print_figure("c1_leak_na", leak * 1e9);
    print_figure("c1_leak_counted_na", filter.counted * 1e9);

    print_figure("c1_span", filter.c1.front() / filter.c1.back());

    print_figure("bench_cpu_s", ngspice_cpu_seconds() - cpu_start);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
