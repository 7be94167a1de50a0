// ----------------------------------------------------------------------------
// spur.cpp    reference spur from a windowed FFT
// ----------------------------------------------------------------------------
#include <fftw3.h>

#include <algorithm>
#include <cmath>
#include <memory>

#include "meas.h"
#include "trace.h"

namespace kitspan::meas {

namespace {

constexpr double pi                   = 3.14159265358979323846;
constexpr double samples_per_carrier  = 32.0;
constexpr double min_offset_periods   = 4.0;
constexpr double carrier_search_ratio = 0.10;
constexpr double carrier_floor_ratio  = 0.01;

struct FftwFree {
    void operator()(void* memory) const { fftw_free(memory); }
};

struct PlanDestroy {
    void operator()(fftw_plan plan) const { fftw_destroy_plan(plan); }
};

// FFTW is fastest on lengths with small prime factors
std::size_t smooth_length(std::size_t n)
{
    for (;; ++n) {
        std::size_t rest = n;
        for (const std::size_t factor : {2, 3, 5, 7})
            while (rest % factor == 0)
                rest /= factor;
        if (rest == 1)
            return n;
    }
}

std::size_t largest_bin(const std::vector<double>& magnitude, std::size_t first, std::size_t last)
{
    std::size_t best = first;
    for (std::size_t k = first; k <= last; ++k)
        if (magnitude[k] > magnitude[best])
            best = k;
    return best;
}

}  // namespace

double spur_dbc(const std::vector<double>& t, const std::vector<double>& v, double from, double to,
                double carrier_hz, double offset_hz)
{
    using detail::number;

    detail::check_trace(t, v, "spur_dbc");
    detail::check_window(t, from, to, "spur_dbc");
    if (!(carrier_hz > 0.0) || !(offset_hz > 0.0) || !(offset_hz < carrier_hz))
        throw Error("spur_dbc: need 0 < offset < carrier, got carrier " + number(carrier_hz) + " Hz and offset " +
                    number(offset_hz) + " Hz");

    const double span = to - from;
    if (span * offset_hz < min_offset_periods * (1.0 - 1e-9))
        throw Error("spur_dbc: window of " + number(span) + " s holds " + number(span * offset_hz) +
                    " periods of " + number(offset_hz) + " Hz, at least 4 needed");

    // sample count
    const auto  first_inside = std::lower_bound(t.begin(), t.end(), from);
    const auto  last_inside  = std::upper_bound(t.begin(), t.end(), to);
    std::size_t length       = static_cast<std::size_t>(std::ceil(samples_per_carrier * carrier_hz * span));
    length                   = smooth_length(std::max(length, static_cast<std::size_t>(last_inside - first_inside)));

    // resample, remove the mean, Hann window
    std::unique_ptr<double[], FftwFree>       samples(fftw_alloc_real(length));
    std::unique_ptr<fftw_complex[], FftwFree> spectrum(fftw_alloc_complex(length / 2 + 1));
    if (!samples || !spectrum)
        throw Error("spur_dbc: cannot allocate " + std::to_string(length) + " samples");
    std::unique_ptr<fftw_plan_s, PlanDestroy> plan(
        fftw_plan_dft_r2c_1d(static_cast<int>(length), samples.get(), spectrum.get(), FFTW_ESTIMATE));
    if (!plan)
        throw Error("spur_dbc: no FFTW plan for " + std::to_string(length) + " samples");

    const double step          = span / static_cast<double>(length);
    std::size_t  k             = std::max<std::size_t>(static_cast<std::size_t>(first_inside - t.begin()), 1);
    double       mean          = 0.0;
    double       largest_value = 0.0;
    for (std::size_t n = 0; n < length; ++n) {
        const double at = from + step * static_cast<double>(n);
        while (k + 1 < t.size() && t[k] < at)
            ++k;
        samples[n] = v[k - 1] + (v[k] - v[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1]);
        mean += samples[n];
        largest_value = std::max(largest_value, std::fabs(samples[n]));
    }
    mean /= static_cast<double>(length);

    // Periodic Hann form, so an on-bin tone leaks into its two neighbours only
    for (std::size_t n = 0; n < length; ++n)
        samples[n] = (samples[n] - mean) * (0.5 - 0.5 * std::cos(2.0 * pi * static_cast<double>(n) / length));

    fftw_execute(plan.get());

    const std::size_t   last_bin = length / 2;
    std::vector<double> magnitude(last_bin + 1);
    for (std::size_t n = 0; n <= last_bin; ++n)
        magnitude[n] = std::hypot(spectrum[n][0], spectrum[n][1]);

    // carrier
    const double      bin_hz      = 1.0 / span;
    const std::size_t offset_bins = static_cast<std::size_t>(std::lround(offset_hz / bin_hz));
    const std::size_t low = static_cast<std::size_t>(std::ceil((1.0 - carrier_search_ratio) * carrier_hz / bin_hz));
    const std::size_t high =
        std::min(last_bin - 1, static_cast<std::size_t>((1.0 + carrier_search_ratio) * carrier_hz / bin_hz));
    const std::size_t strongest = largest_bin(magnitude, offset_bins / 2, last_bin);
    const std::size_t carrier   = largest_bin(magnitude, low, high);

    // A flat or missing carrier still has a largest bin, so it must also be a
    // local peak, near the strongest tone and clear of rounding noise. An
    // on-bin tone of amplitude A shows A*length/4 through the Hann window.
    const double level     = magnitude[carrier];
    const double amplitude = 4.0 * level / static_cast<double>(length);
    if (!(level > 0.0) || level < magnitude[carrier - 1] || level < magnitude[carrier + 1] ||
        level < carrier_floor_ratio * magnitude[strongest] || amplitude < carrier_floor_ratio * largest_value)
        throw Error("spur_dbc: no carrier within 10% of " + number(carrier_hz) + " Hz");

    // sidebands, one bin either side for leakage
    double spur = 0.0;
    if (carrier + offset_bins + 1 <= last_bin)
        spur = std::max(spur, magnitude[largest_bin(magnitude, carrier + offset_bins - 1, carrier + offset_bins + 1)]);
    if (carrier > offset_bins + 1)
        spur = std::max(spur, magnitude[largest_bin(magnitude, carrier - offset_bins - 1, carrier - offset_bins + 1)]);

    return 20.0 * std::log10(spur / level);
}

}  // namespace kitspan::meas
