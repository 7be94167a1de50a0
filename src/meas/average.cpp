// ----------------------------------------------------------------------------
// average.cpp    statistics, time averages and supply power
// ----------------------------------------------------------------------------
#include <algorithm>

#include "meas.h"
#include "trace.h"

namespace kitspan::meas {

namespace {

double average_in_window(const std::vector<double>& t, const std::vector<double>& x, double from, double to)
{
    // first and inner segments
    std::size_t k      = static_cast<std::size_t>(std::upper_bound(t.begin(), t.end(), from) - t.begin());
    double      time   = from;
    double      value  = detail::interpolate(t, x, from);
    double      area   = 0.0;
    for (; k < t.size() && t[k] < to; ++k) {
        area += 0.5 * (value + x[k]) * (t[k] - time);
        time  = t[k];
        value = x[k];
    }

    // last partial segment
    area += 0.5 * (value + detail::interpolate(t, x, to)) * (to - time);
    return area / (to - from);
}

}  // namespace

Stats stats(const std::vector<double>& values)
{
    if (values.empty())
        throw Error("stats: no values");

    Stats  result{0.0, values.front(), values.front(), 0.0};
    double sum = 0.0;
    for (const double value : values) {
        sum += value;
        result.min = std::min(result.min, value);
        result.max = std::max(result.max, value);
    }
    result.mean         = sum / static_cast<double>(values.size());
    result.peak_to_peak = result.max - result.min;
    return result;
}

double time_average(const std::vector<double>& t, const std::vector<double>& x, double from, double to)
{
    detail::check_trace(t, x, "time_average");
    detail::check_window(t, from, to, "time_average");
    return average_in_window(t, x, from, to);
}

double mean_power(const std::vector<double>& t, const std::vector<double>& v, const std::vector<double>& i,
                  double from, double to)
{
    detail::check_trace(t, v, "mean_power");
    detail::check_trace(t, i, "mean_power");
    detail::check_window(t, from, to, "mean_power");

    std::vector<double> power(t.size());
    for (std::size_t k = 0; k < t.size(); ++k)
        power[k] = v[k] * i[k];
    return average_in_window(t, power, from, to);
}

}  // namespace kitspan::meas
