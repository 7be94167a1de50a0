// ----------------------------------------------------------------------------
// filter_test.cpp    reading the C1 deck's output
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <cmath>
#include <limits>
#include <string>

#include "filter.h"
#include "meas.h"

namespace kitspan::bench {
namespace {

// one row as bench/c1.sp writes it, C1 falling by 5 pF a band
meas::Table deck_row() {
    meas::Table table;
    auto add = [&table](const std::string& name, double value) {
        table.names.push_back(name);
        table.columns.push_back({value});
    };
    for (int band = 0; band < model::bands; ++band) add("c1_" + std::to_string(band), (50 - 5 * band) * 1e-12);
    for (int band = 0; band < model::bands; ++band) add("g" + std::to_string(band), 40e-9);
    for (int band = 0; band < model::bands; ++band) add("leak" + std::to_string(band), -4.9e-9 - 0.01e-9 * band);
    add("counted", -2.1e-9);
    return table;
}

void set(meas::Table& table, const std::string& name, double value) {
    for (size_t k = 0; k < table.names.size(); ++k)
        if (table.names[k] == name) table.columns[k].assign(1, value);
}

TEST(ReadC1, EveryBandAndLeakageLessCounted) {
    Filter filter = read_c1(deck_row());
    EXPECT_DOUBLE_EQ(filter.c1[0], 50e-12);
    EXPECT_DOUBLE_EQ(filter.c1[7], 15e-12);
    EXPECT_NEAR(filter.leak[0], -2.8e-9, 1e-18);
    EXPECT_NEAR(filter.leak[7], -2.87e-9, 1e-18);
    EXPECT_DOUBLE_EQ(filter.counted, -2.1e-9);
}

TEST(ReadC1, BandWithoutCapacitanceFails) {
    meas::Table table = deck_row();
    set(table, "c1_7", -1e-15);
    EXPECT_THROW(read_c1(table), Failure);
    set(table, "c1_7", 2e-9);
    EXPECT_THROW(read_c1(table), Failure);
}

TEST(ReadC1, MissingLeakageFails) {
    meas::Table table = deck_row();
    set(table, "counted", std::numeric_limits<double>::quiet_NaN());
    EXPECT_THROW(read_c1(table), Failure);
    table = deck_row();
    set(table, "leak3", std::numeric_limits<double>::quiet_NaN());
    EXPECT_THROW(read_c1(table), Failure);
}

TEST(ReadC1, OneRowOnly) {
    meas::Table table = deck_row();
    for (auto& column : table.columns) column.push_back(column.front());
    EXPECT_THROW(read_c1(table), Failure);
}

TEST(ReadC1, MissingColumnFails) {
    meas::Table table = deck_row();
    table.names.pop_back();
    table.columns.pop_back();
    EXPECT_ANY_THROW(read_c1(table));
}

}  // namespace
}  // namespace kitspan::bench
