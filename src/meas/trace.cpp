// ----------------------------------------------------------------------------
// trace.cpp    shared checks for sampled waveforms
// ----------------------------------------------------------------------------
#include "trace.h"

#include <algorithm>
#include <cstdio>

#include "meas.h"

namespace kitspan::meas::detail {

void check_trace(const std::vector<double>& t, const std::vector<double>& v, const std::string& who)
{
    if (t.size() != v.size())
        throw Error(who + ": time has " + std::to_string(t.size()) + " samples but the signal has " +
                    std::to_string(v.size()));
    if (t.size() < 2)
        throw Error(who + ": " + std::to_string(t.size()) + " samples, at least 2 needed");

    for (std::size_t k = 1; k < t.size(); ++k)
        if (!(t[k] > t[k - 1]))
            throw Error(who + ": time does not increase at sample " + std::to_string(k) + " (" +
                        number(t[k - 1]) + " then " + number(t[k]) + ")");
}

void check_window(const std::vector<double>& t, double from, double to, const std::string& who)
{
    if (!(from < to))
        throw Error(who + ": empty window [" + number(from) + ", " + number(to) + "] s");
    if (from < t.front() || to > t.back())
        throw Error(who + ": window [" + number(from) + ", " + number(to) + "] s is outside the data [" +
                    number(t.front()) + ", " + number(t.back()) + "] s");
}

double interpolate(const std::vector<double>& t, const std::vector<double>& v, double at)
{
    const auto after = std::upper_bound(t.begin(), t.end(), at);
    if (after == t.begin())
        return v.front();
    if (after == t.end())
        return v.back();

    const std::size_t k = static_cast<std::size_t>(after - t.begin());
    return v[k - 1] + (v[k] - v[k - 1]) * (at - t[k - 1]) / (t[k] - t[k - 1]);
}

std::string number(double value)
{
    char text[32];
    std::snprintf(text, sizeof text, "%.9g", value);
    return text;
}

}  // namespace kitspan::meas::detail
