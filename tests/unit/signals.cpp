// ----------------------------------------------------------------------------
// signals.cpp    test waveforms and error checks
// ----------------------------------------------------------------------------
#include "signals.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <filesystem>
#include <random>
#include <stdexcept>

#include <gtest/gtest.h>

#include "meas.h"

namespace kitspan::test {

std::vector<double> uniform_grid(double start, double stop, double step)
{
    const auto          count = static_cast<std::size_t>(std::llround((stop - start) / step));
    std::vector<double> t(count + 1);
    for (std::size_t k = 0; k <= count; ++k)
        t[k] = start + step * static_cast<double>(k);
    return t;
}

std::vector<double> uneven_grid(double start, double stop, double step, unsigned seed)
{
    // mt19937 output is fixed by the standard, the distributions are not
    std::mt19937        generator(seed);
    std::vector<double> t{start};
    while (t.back() < stop) {
        const double fraction = static_cast<double>(generator()) / 4294967296.0;
        t.push_back(std::min(stop, t.back() + step * (0.5 + fraction)));
    }
    return t;
}

std::vector<double> sine(const std::vector<double>& t, double amplitude, double frequency, double phase,
                         double offset)
{
    std::vector<double> v(t.size());
    for (std::size_t k = 0; k < t.size(); ++k)
        v[k] = offset + amplitude * std::sin(2.0 * pi * frequency * t[k] + phase);
    return v;
}

std::vector<double> clock(const std::vector<double>& t, const Clock& shape)
{
    const double half_edge = 0.5 * shape.edge;
    const double swing     = shape.high - shape.low;
    const double fall_at   = shape.duty * shape.period;

    std::vector<double> v(t.size());
    for (std::size_t k = 0; k < t.size(); ++k) {
        const double cycle = std::floor((t[k] - shape.delay + half_edge) / shape.period);
        const double u     = t[k] - shape.delay - cycle * shape.period;
        if (u < half_edge)
            v[k] = shape.low + swing * (u + half_edge) / shape.edge;
        else if (u < fall_at - half_edge)
            v[k] = shape.high;
        else if (u < fall_at + half_edge)
            v[k] = shape.high - swing * (u - fall_at + half_edge) / shape.edge;
        else
            v[k] = shape.low;
    }
    return v;
}

std::vector<double> phase_modulated(const std::vector<double>& t, double carrier_hz, double offset_hz,
                                    double beta, Shape shape, double amplitude, double dc)
{
    std::vector<double> v(t.size());
    for (std::size_t k = 0; k < t.size(); ++k) {
        const double s = std::sin(2.0 * pi * carrier_hz * t[k] + beta * std::sin(2.0 * pi * offset_hz * t[k]));
        v[k]           = dc + amplitude * (shape == Shape::sine ? s : std::clamp(4.0 * s, -1.0, 1.0));
    }
    return v;
}

std::vector<double> scaled(std::vector<double> values, double factor)
{
    for (double& value : values)
        value *= factor;
    return values;
}

void write_wrdata(const std::string& path, const std::vector<std::string>& names,
                  const std::vector<std::vector<double>>& columns)
{
    std::FILE* file = std::fopen(path.c_str(), "w");
    if (!file)
        throw std::runtime_error("cannot write " + path);

    for (const auto& name : names)
        std::fprintf(file, " %-15s", name.c_str());
    std::fprintf(file, "\n");
    for (std::size_t row = 0; row < columns.front().size(); ++row) {
        for (const auto& column : columns)
            std::fprintf(file, " % .8e ", column[row]);
        std::fprintf(file, "\n");
    }
    std::fclose(file);
}

void expect_error(const std::function<void()>& call, const std::string& fragment)
{
    try {
        call();
        ADD_FAILURE() << "no error thrown, expected one naming '" << fragment << "'";
    } catch (const meas::Error& error) {
        EXPECT_NE(std::string(error.what()).find(fragment), std::string::npos) << error.what();
    }
}

std::string case_path(const std::string& name)
{
    return std::string(KITSPAN_CASES_DIR) + "/" + name;
}

std::string scratch_path(const std::string& name)
{
    std::filesystem::create_directories(KITSPAN_SCRATCH_DIR);
    return std::string(KITSPAN_SCRATCH_DIR) + "/" + name;
}

}  // namespace kitspan::test
