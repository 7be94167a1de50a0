// ----------------------------------------------------------------------------
// model_parameters_test.cpp    loop model parameter files
// ----------------------------------------------------------------------------
#include <cmath>
#include <filesystem>
#include <fstream>
#include <stdexcept>
#include <string>

#include <gtest/gtest.h>

#include "model/parameters.h"

namespace kitspan::model {
namespace {

std::string case_path(const std::string& name) {
    return std::string(KITSPAN_CASES_DIR) + "/" + name;
}

// Runs the read and returns its message, or "" when it did not throw
std::string refusal(const std::string& name) {
    try {
        read_parameters(case_path(name));
    } catch (const std::runtime_error& failure) {
        return failure.what();
    }
    return "";
}

// ----------------------------------------------------------------------------
// Good file
// ----------------------------------------------------------------------------

TEST(ModelParameters, ReadsTheLinearLoop)
{
    const Parameters p = read_parameters(case_path("model_linear.params"));

    EXPECT_EQ(p.corner, "tt");
    EXPECT_DOUBLE_EQ(p.vdd, 0.7);
    ASSERT_EQ(p.charge_c1.x.size(), 5u);
    EXPECT_DOUBLE_EQ(p.charge_c1.x.front(), -200e-12);
    EXPECT_LT(p.charge_c1.y.back(), 0.0);
    ASSERT_EQ(p.band[4].frequency.y.size(), 3u);
    EXPECT_DOUBLE_EQ(p.band[4].frequency.y[1], 4e9);
    EXPECT_DOUBLE_EQ(p.band[4].kvbp, 9.3e9);
    EXPECT_DOUBLE_EQ(p.band[4].c1, 24e-12);
    EXPECT_EQ(p.pump2_dn.x, p.pump1_up.x);
    ASSERT_EQ(p.vbp_resistance.y.size(), 1u);
    EXPECT_DOUBLE_EQ(p.vbp_resistance.x[0], 0.35);
    EXPECT_DOUBLE_EQ(p.vbp_resistance.y[0], 1000);
    EXPECT_DOUBLE_EQ(p.reset_pulse, 60e-12);
    EXPECT_DOUBLE_EQ(p.startup_time, 200e-9);
}

TEST(ModelParameters, WrittenFileReadsBack)
{
    Parameters p = read_parameters(case_path("model_linear.params"));
    p.corner = "ss";
    p.c1_leak = -1.234567e-9;
    p.band[7].frequency.y[0] = 7.123456789e9;
    const auto path = std::filesystem::path(::testing::TempDir()) / "model_round_trip.params";
    write_parameters(p, path.string());

    const Parameters back = read_parameters(path.string());
    EXPECT_EQ(back.corner, "ss");
    EXPECT_NEAR(back.c1_leak, p.c1_leak, 1e-20);
    EXPECT_NEAR(back.band[7].frequency.y[0], 7.123456789e9, 1e-2);
    EXPECT_EQ(back.charge_vbp.x, p.charge_vbp.x);
    for (std::size_t k = 0; k < p.charge_vbp.y.size(); ++k)
        EXPECT_NEAR(back.charge_vbp.y[k], p.charge_vbp.y[k], 1e-11 * std::fabs(p.charge_vbp.y[0]));
    std::filesystem::remove(path);
}

// ----------------------------------------------------------------------------
// Refused files
// ----------------------------------------------------------------------------

TEST(ModelParameters, MissingKeyFails)
{
    const std::string message = refusal("model_missing.params");
    EXPECT_NE(message.find("model_missing.params"), std::string::npos) << message;
    EXPECT_NE(message.find("vbp_pole_hz"), std::string::npos) << message;
    EXPECT_NE(message.find("missing"), std::string::npos) << message;
}

TEST(ModelParameters, RepeatedKeyFails)
{
    const std::string message = refusal("model_repeated.params");
    EXPECT_NE(message.find("model_repeated.params:32"), std::string::npos) << message;
    EXPECT_NE(message.find("band3_c1_f"), std::string::npos) << message;
    EXPECT_NE(message.find("more than once"), std::string::npos) << message;
}

TEST(ModelParameters, GarbledValueFails)
{
    const std::string message = refusal("model_garbled.params");
    EXPECT_NE(message.find("model_garbled.params"), std::string::npos) << message;
    EXPECT_NE(message.find("reset_pulse_s"), std::string::npos) << message;
    EXPECT_NE(message.find("'60ps' is not a number"), std::string::npos) << message;
}

TEST(ModelParameters, UnknownKeyFails)
{
    const std::string message = refusal("model_unknown.params");
    EXPECT_NE(message.find("divider_delay_ps"), std::string::npos) << message;
    EXPECT_NE(message.find("unknown"), std::string::npos) << message;
}

TEST(ModelParameters, ShortCurveFails)
{
    const std::string message = refusal("model_short_curve.params");
    EXPECT_NE(message.find("charge_c1_c"), std::string::npos) << message;
    EXPECT_NE(message.find("4 values against 5"), std::string::npos) << message;
}

TEST(ModelParameters, AbsentFileFails)
{
    EXPECT_NE(refusal("model_absent.params").find("cannot be opened"), std::string::npos);
}

TEST(ModelParameters, WriteRefusesABadSet)
{
    Parameters p = read_parameters(case_path("model_linear.params"));
    p.vbp_resistance.y = {0};
    const auto path = std::filesystem::path(::testing::TempDir()) / "model_refused.params";
    try {
        write_parameters(p, path.string());
        ADD_FAILURE() << "a zero vbp_resistance_ohm was written";
    } catch (const std::runtime_error& failure) {
        EXPECT_NE(std::string(failure.what()).find("vbp_resistance_ohm"), std::string::npos) << failure.what();
    }
    EXPECT_FALSE(std::filesystem::exists(path));

    p = read_parameters(case_path("model_linear.params"));
    p.band[2].frequency.x = {0.25, 0.45, 0.35};
    EXPECT_THROW(write_parameters(p, path.string()), std::runtime_error);
    p = read_parameters(case_path("model_linear.params"));
    p.pump2_up.x.pop_back();
    EXPECT_THROW(write_parameters(p, path.string()), std::runtime_error);
    p = read_parameters(case_path("model_linear.params"));
    p.vbp_resistance.x = {0.29, 0.35, 0.41};
    p.vbp_resistance.y = {900, 1000};
    EXPECT_THROW(write_parameters(p, path.string()), std::runtime_error);
    p.vbp_resistance.x.clear();
    p.vbp_resistance.y.clear();
    EXPECT_THROW(write_parameters(p, path.string()), std::runtime_error);
}

// A file of the earlier form, with one resistance and no vctrl for it, is
// refused rather than read with a level made up.
TEST(ModelParameters, ResistanceWithoutItsLevelFails)
{
    const auto path = std::filesystem::path(::testing::TempDir()) / "model_no_level.params";
    {
        std::ifstream in(case_path("model_linear.params"));
        std::ofstream out(path);
        for (std::string line; std::getline(in, line);)
            if (line.rfind("vbp_resistance_vctrl_v", 0) != 0) out << line << '\n';
    }
    std::string message;
    try {
        read_parameters(path.string());
    } catch (const std::runtime_error& failure) {
        message = failure.what();
    }
    EXPECT_NE(message.find("vbp_resistance_vctrl_v"), std::string::npos) << message;
    EXPECT_NE(message.find("missing"), std::string::npos) << message;
    std::filesystem::remove(path);
}

}  // namespace
}  // namespace kitspan::model
