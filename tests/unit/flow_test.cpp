// ----------------------------------------------------------------------------
// flow_test.cpp    route, slack, area and power from the flow's reports
// ----------------------------------------------------------------------------
#include <gtest/gtest.h>

#include <string>

#include "failure.h"
#include "flow.h"

namespace kitspan::bench {
namespace {

std::string read_case(const std::string& name) {
    return read_text(fs::path(KITSPAN_CASES_DIR) / name);
}

// the text with its first `from` replaced, which must be there
std::string replaced(std::string text, const std::string& from, const std::string& to) {
    size_t at = text.find(from);
    EXPECT_NE(at, std::string::npos) << from;
    if (at != std::string::npos) text.replace(at, from.size(), to);
    return text;
}

// ----------------------------------------------------------------------------
// Route
// ----------------------------------------------------------------------------

TEST(RouteViolations, CleanRouteCountsZero) {
    EXPECT_EQ(route_violations(read_case("flow_drc_clean.rpt"), read_case("flow_route_clean.log")), 0);
}

TEST(RouteViolations, RouteStoppedEarlyCountsNine) {
    EXPECT_EQ(route_violations(read_case("flow_drc_nine.rpt"), read_case("flow_route_nine.log")), 9);
}

TEST(RouteViolations, ReportAndLogMustAgree) {
    expect_failure([] { route_violations(read_case("flow_drc_clean.rpt"), read_case("flow_route_nine.log")); },
                   "lists 0 violations and its log 9");
    expect_failure([] { route_violations(read_case("flow_drc_nine.rpt"), read_case("flow_route_clean.log")); },
                   "lists 9 violations and its log 0");
}

TEST(RouteViolations, MissingOrCutLogFails) {
    expect_failure([] { route_violations("", ""); }, "no violation count");
    std::string cut = replaced(read_case("flow_route_clean.log"), "Complete detail routing", "");
    expect_failure([&] { route_violations("", cut); }, "does not show detail routing complete");
    expect_failure([] { read_case("flow_route_missing.log"); }, "cannot read");
}

TEST(RouteViolations, GarbledReportFails) {
    std::string report = "bbox = (8.3570, 18.7380) - (8.3830, 18.7560) on Layer M2\n";
    expect_failure([&] { route_violations(report, read_case("flow_route_clean.log")); }, "outside any violation");
    std::string unindented = replaced(read_case("flow_drc_nine.rpt"), "\tsrcs", "srcs");
    expect_failure([&] { route_violations(unindented, read_case("flow_route_nine.log")); }, "outside any violation");
}

// ----------------------------------------------------------------------------
// Slack
// ----------------------------------------------------------------------------

TEST(CornerSlack, KnownCorners) {
    Slack slow = corner_slack(read_case("flow_sta_slow.log"));
    EXPECT_DOUBLE_EQ(slow.setup, 146.70);
    EXPECT_DOUBLE_EQ(slow.hold, 61.03);
    Slack fast = corner_slack(read_case("flow_sta_fast.log"));
    EXPECT_DOUBLE_EQ(fast.setup, 473.15);
    EXPECT_DOUBLE_EQ(fast.hold, 18.44);
}

TEST(CornerSlack, NegativeSlackKeepsItsSign) {
    std::string log = replaced(read_case("flow_sta_slow.log"), "worst slack max 146.70", "worst slack max -12.50");
    log = replaced(log, "worst slack min 61.03", "worst slack min -3.25");
    Slack slack = corner_slack(log);
    EXPECT_DOUBLE_EQ(slack.setup, -12.5);
    EXPECT_DOUBLE_EQ(slack.hold, -3.25);
}

TEST(WorstSlack, SmallerOfEachInEitherOrder) {
    Slack slow{146.7, 61.03}, fast{473.15, 18.44};
    for (const Slack& worst : {worst_slack(slow, fast), worst_slack(fast, slow)}) {
        EXPECT_DOUBLE_EQ(worst.setup, 146.7);
        EXPECT_DOUBLE_EQ(worst.hold, 18.44);
    }
    Slack failing{-12.5, 2.0};
    EXPECT_DOUBLE_EQ(worst_slack(failing, slow).setup, -12.5);
    EXPECT_DOUBLE_EQ(worst_slack(slow, failing).setup, -12.5);
    EXPECT_DOUBLE_EQ(worst_slack(slow, failing).hold, 2.0);
}

TEST(CornerSlack, MissingOrGarbledSlackFails) {
    std::string log = read_case("flow_sta_slow.log");
    expect_failure([&] { corner_slack(replaced(log, "worst slack min 61.03\n", "")); }, "has 1 and 0");
    expect_failure([&] { corner_slack(replaced(log, "worst slack max 146.70", "worst slack max INF")); },
                   "not a finite number");
    expect_failure([&] { corner_slack(replaced(log, "worst slack max 146.70", "worst slack max 146.7ps")); },
                   "not a finite number");
    expect_failure([&] { corner_slack(log + "worst slack max 10.00\n"); }, "has 2 and 1");
    expect_failure([] { corner_slack(read_case("empty.txt")); }, "has 0 and 0");
}

// ----------------------------------------------------------------------------
// Cells and power
// ----------------------------------------------------------------------------

// 3092 cells and 382.11 um2 in all, less 1889 fill cells of 249.73 um2
TEST(PlacedCells, FillCellsLeftOut) {
    CellUsage cells = placed_cells(read_case("flow_sta_slow.log"));
    EXPECT_EQ(cells.count, 1203);
    EXPECT_NEAR(cells.area, 132.38, 1e-9);
}

TEST(PlacedCells, BrokenReportFails) {
    std::string log = read_case("flow_sta_slow.log");
    expect_failure([&] { placed_cells(replaced(log, "Design area 132 um^2", "Design area 264 um^2")); }, "disagrees");
    expect_failure([&] { placed_cells(replaced(log, "Design area 132 um^2", "Design area 132 mm^2")); },
                   "unreadable area line");
    expect_failure([&] { placed_cells(replaced(log, "Cell type report:", "Cell types:")); }, "no cell type report");
    expect_failure([&] { placed_cells(replaced(log, "  Total                                  3092", "  Total")); },
                   "unreadable cell type row");
    expect_failure([&] { placed_cells(replaced(log, "Design area", "Area")); }, "has 0");
}

TEST(TotalPower, KnownTotal) {
    EXPECT_DOUBLE_EQ(total_power(read_case("flow_sta_typical.log")), 1.173080e-04);
}

TEST(TotalPower, BrokenReportFails) {
    std::string log = read_case("flow_sta_typical.log");
    expect_failure([&] { total_power(replaced(log, "Total                6.528910e-05", "Total")); },
                   "unreadable power total");
    expect_failure([&] { total_power(replaced(log, "1.173080e-04", "2.346160e-04")); }, "not the sum of its parts");
    expect_failure([&] { total_power(replaced(log, "Group                    Internal", "Group")); },
                   "no power report");
    std::string cut = log.substr(0, log.find("Total                6.528910e-05"));
    expect_failure([&] { total_power(cut); }, "no total");
}

}  // namespace
}  // namespace kitspan::bench
