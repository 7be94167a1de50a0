// ----------------------------------------------------------------------------
// signals.h    test waveforms and error checks
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

namespace kitspan::test {

constexpr double pi = 3.14159265358979323846;

std::vector<double> uniform_grid(double start, double stop, double step);

// Steps drawn between 0.5 and 1.5 times `step` from a fixed seed, to
// stand in for the uneven time points of an ngspice transient
std::vector<double> uneven_grid(double start, double stop, double step, unsigned seed = 1);

std::vector<double> sine(const std::vector<double>& t, double amplitude, double frequency,
                         double phase = 0.0, double offset = 0.0);

// Trapezoid clock whose rising edges cross mid level at delay + k*period and
// whose falling edges cross it duty*period later
struct Clock {
    double low    = 0.0;
    double high   = 0.7;
    double period = 250e-12;
    double duty   = 0.5;
    double edge   = 20e-12;
    double delay  = 0.0;
};
std::vector<double> clock(const std::vector<double>& t, const Clock& shape);

// Carrier phase-modulated by beta*sin(2*pi*offset*t). The square shape clips a
// sine, which keeps every sideband of the fundamental in the same ratio.
enum class Shape { sine, square };
std::vector<double> phase_modulated(const std::vector<double>& t, double carrier_hz, double offset_hz,
                                    double beta, Shape shape, double amplitude = 0.35, double dc = 0.35);

std::vector<double> scaled(std::vector<double> values, double factor);

// wrdata layout with numdgt at its default of 8 decimals
void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<double>>& columns);

// Fails the test unless `call` throws meas::Error naming `fragment`
void expect_error(const std::function<void()>& call, const std::string& fragment);

std::string case_path(const std::string& name);
std::string scratch_path(const std::string& name);

}  // namespace kitspan::test
