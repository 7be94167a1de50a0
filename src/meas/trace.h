// ----------------------------------------------------------------------------
// trace.h    shared checks for sampled waveforms
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

namespace kitspan::meas::detail {

// Throws unless t and v match in length, hold 2 samples and t rises strictly
void check_trace(const std::vector<double>& t, const std::vector<double>& v, const std::string& who);

// Throws unless [from, to] is a non-empty window inside t
void check_window(const std::vector<double>& t, double from, double to, const std::string& who);

double      interpolate(const std::vector<double>& t, const std::vector<double>& v, double at);
std::string number(double value);

}  // namespace kitspan::meas::detail
