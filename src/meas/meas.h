// ----------------------------------------------------------------------------
// meas.h    waveform measurements for the kitspan benches
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <stdexcept>
#include <string>
#include <vector>

namespace kitspan::meas {

struct Error : std::runtime_error {
    using std::runtime_error::runtime_error;
};

// ----------------------------------------------------------------------------
// ngspice tables
// ----------------------------------------------------------------------------

// Output of wrdata with wr_singlescale and wr_vecnames set, the scale first.
// Vector names match without regard to case, as in ngspice.
struct Table {
    std::vector<std::string>         names;
    std::vector<std::vector<double>> columns;    // columns[k][row]

    const std::vector<double>& column(const std::string& name) const;
    bool                       has(const std::string& name) const;
    std::size_t                rows() const;
};

// The scale must rise strictly. wrdata prints 9 significant digits unless
// numdgt is raised, which resolves 10 fs steps up to about 1 us.
Table read_wrdata(const std::string& path);

// ----------------------------------------------------------------------------
// Edges and timing
// ----------------------------------------------------------------------------

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& t, const std::vector<double>& v,
                              double level, Edge edge, double from = -1e300);
std::vector<double> periods(const std::vector<double>& edges);
double              mean_frequency(const std::vector<double>& edges);

// One value t_fb - t_ref for each reference edge from `from` on, in order, so
// it is positive while fb lags. The list ends early at a reference edge past
// the last feedback edge whose nearest feedback edge is over half a
// reference period away, because its partner fell after the end of the run.
std::vector<double> phase_errors(const std::vector<double>& ref_edges,
                                 const std::vector<double>& fb_edges,
                                 double from = -1e300);

// Percent high time over whole periods between rising edges in [from, to]
double duty_cycle_pct(const std::vector<double>& t, const std::vector<double>& v,
                      double level, double from, double to);

// ----------------------------------------------------------------------------
// Statistics and averages
// ----------------------------------------------------------------------------

struct Stats {
    double mean, min, max, peak_to_peak;
};

Stats stats(const std::vector<double>& values);

// Trapezoid rule, interpolated at the window ends
double time_average(const std::vector<double>& t, const std::vector<double>& x,
                    double from, double to);

// Pass the current flowing out of the supply. ngspice reports i(vdd) into
// the positive terminal, so a supply that delivers power shows it negative.
double mean_power(const std::vector<double>& t, const std::vector<double>& v,
                  const std::vector<double>& i, double from, double to);

// ----------------------------------------------------------------------------
// Spectrum
// ----------------------------------------------------------------------------

// Larger first sideband at carrier +/- offset_hz in dBc, from a Hann-windowed
// FFT of the signal resampled uniformly over [from, to]. Carrier and spur
// land on bins, and the carrier does not leak into the spur bins, when the
// window is a whole number of offset periods and the carrier a multiple of
// the offset, as for a locked loop measured over whole reference cycles.
// Calls must not overlap across threads, because the FFTW planner is shared.
double spur_dbc(const std::vector<double>& t, const std::vector<double>& v,
                double from, double to, double carrier_hz, double offset_hz);

}  // namespace kitspan::meas
