// ----------------------------------------------------------------------------
// wrdata_test.cpp    reading ngspice wrdata tables
// ----------------------------------------------------------------------------
#include <cmath>

#include <gtest/gtest.h>

#include "meas.h"
#include "signals.h"

namespace kitspan::meas {
namespace {

constexpr double mid   = 0.35;
constexpr double lag   = 25e-12;
constexpr double exact = 1e-15;

// ----------------------------------------------------------------------------
// Clean clock from ngspice
// ----------------------------------------------------------------------------

TEST(ReadWrdata, NgspiceNamesAndRows)
{
    const Table table = read_wrdata(test::case_path("ngspice_clock.txt"));

    ASSERT_EQ(table.names, (std::vector<std::string>{"time", "v(ref)", "v(fb)"}));
    ASSERT_EQ(table.columns.size(), 3u);
    EXPECT_EQ(table.rows(), 161u);
    for (const auto& column : table.columns)
        EXPECT_EQ(column.size(), 161u);
    EXPECT_EQ(table.column("time").front(), 0.0);
    EXPECT_DOUBLE_EQ(table.column("time").back(), 3.6e-9);
    EXPECT_DOUBLE_EQ(table.column("v(ref)")[3], 0.0);
}

TEST(ReadWrdata, NgspiceClockMeasurements)
{
    const Table table = read_wrdata(test::case_path("ngspice_clock.txt"));
    const auto& t     = table.column("time");
    const auto  ref   = crossings(t, table.column("v(ref)"), mid, Edge::rising);
    const auto  fb    = crossings(t, table.column("v(fb)"), mid, Edge::rising);

    ASSERT_EQ(ref.size(), 4u);
    for (std::size_t k = 0; k < ref.size(); ++k)
        EXPECT_NEAR(ref[k], 0.5e-9 + 1e-9 * static_cast<double>(k), exact);
    EXPECT_NEAR(mean_frequency(ref), 1e9, 1e6);

    for (const double error : phase_errors(ref, fb))
        EXPECT_NEAR(error, lag, exact);
    for (const double error : phase_errors(fb, ref))
        EXPECT_NEAR(error, -lag, exact);

    EXPECT_NEAR(duty_cycle_pct(t, table.column("v(ref)"), mid, 0.0, 3.6e-9), 50.0, 1e-3);
    EXPECT_NEAR(duty_cycle_pct(t, table.column("v(fb)"), mid, 0.0, 3.6e-9), 30.0, 1e-3);
}

TEST(ReadWrdata, ColumnLookupIgnoresCase)
{
    const Table table = read_wrdata(test::case_path("ngspice_clock.txt"));

    EXPECT_EQ(&table.column("V(REF)"), &table.column("v(ref)"));
    EXPECT_TRUE(table.has("V(fb)"));
    EXPECT_FALSE(table.has("v(out)"));
}

TEST(ReadWrdata, RepeatedTimeKeepsLastRow)
{
    const Table table = read_wrdata(test::case_path("time_repeated.txt"));
    ASSERT_EQ(table.rows(), 2u);
    EXPECT_DOUBLE_EQ(table.column("time")[1], 1e-11);
    EXPECT_DOUBLE_EQ(table.column("v(ref)")[1], 0.7);
    EXPECT_DOUBLE_EQ(table.column("v(fb)")[1], 0.35);
}

TEST(ReadWrdata, MissingVectorIsNamed)
{
    const Table table = read_wrdata(test::case_path("ngspice_clock.txt"));

    test::expect_error([&] { table.column("v(out)"); }, "no vector v(out)");
}

// ----------------------------------------------------------------------------
// Written and read back
// ----------------------------------------------------------------------------

TEST(ReadWrdata, RoundTripKeepsSpur)
{
    const double beta = 0.02;
    const auto   t    = test::uneven_grid(0.0, 40e-9, 1e-12);
    const auto   v    = test::phase_modulated(t, 4e9, 250e6, beta, test::Shape::square);
    const auto   path = test::scratch_path("phase_modulated.txt");
    test::write_wrdata(path, {"time", "v(clk_out)"}, {t, v});

    const Table  table    = read_wrdata(path);
    const double expected = 20.0 * std::log10(std::cyl_bessel_j(1.0, beta) / std::cyl_bessel_j(0.0, beta));
    ASSERT_EQ(table.rows(), t.size());
    EXPECT_NEAR(spur_dbc(table.column("time"), table.column("v(clk_out)"), 4e-9, 36e-9, 4e9, 250e6), expected, 0.1);
}

TEST(ReadWrdata, WindowsLineEndings)
{
    const auto path = test::scratch_path("crlf.txt");
    {
        std::FILE* file = std::fopen(path.c_str(), "wb");
        ASSERT_NE(file, nullptr);
        std::fputs(" time  v(a)\r\n 0.0  1.0\r\n 1.0e-9  2.0\r\n\r\n", file);
        std::fclose(file);
    }

    const Table table = read_wrdata(path);
    EXPECT_EQ(table.names, (std::vector<std::string>{"time", "v(a)"}));
    EXPECT_EQ(table.column("v(a)"), (std::vector<double>{1.0, 2.0}));
}

// ----------------------------------------------------------------------------
// Missing or garbled input
// ----------------------------------------------------------------------------

struct Garbled {
    const char* file;
    const char* fragment;
};

void PrintTo(const Garbled& garbled, std::ostream* out)
{
    *out << garbled.file;
}

class ReadWrdataGarbled : public testing::TestWithParam<Garbled> {};

TEST_P(ReadWrdataGarbled, FailsNamingTheProblem)
{
    const auto path = test::case_path(GetParam().file);

    test::expect_error([&] { read_wrdata(path); }, GetParam().fragment);
    test::expect_error([&] { read_wrdata(path); }, GetParam().file);
}

INSTANTIATE_TEST_SUITE_P(
    Cases, ReadWrdataGarbled,
    testing::Values(Garbled{"missing.txt",        "cannot open"},
                    Garbled{"empty.txt",          "is empty"},
                    Garbled{"header_only.txt",    "no data rows"},
                    Garbled{"no_header.txt",      "line 1: no header"},
                    Garbled{"short_row.txt",      "line 4: row holds 2 values, expected 3"},
                    Garbled{"cut_short.txt",      "line 4: last row has no line end"},
                    Garbled{"long_row.txt",       "line 3: row holds 4 values, expected 3"},
                    Garbled{"not_a_number.txt",   "'3.50000000e-01V' in v(ref) is not a number"},
                    Garbled{"nan.txt",            "line 3: v(fb) is NaN"},
                    Garbled{"infinite.txt",       "line 3: v(ref) is infinite"},
                    Garbled{"time_backwards.txt", "line 4: time does not increase"}),
    [](const testing::TestParamInfo<Garbled>& info) {
        std::string name = info.param.file;
        return name.substr(0, name.find('.'));
    });

}  // namespace
}  // namespace kitspan::meas
