// ----------------------------------------------------------------------------
// flow.h    routed logic's reports: route, slack, area, power
// ----------------------------------------------------------------------------
#pragma once

#include <string>

#include "session.h"

namespace kitspan::bench {

struct Slack {
    double setup = 0;   // ps
    double hold = 0;    // ps
};

// Violations in the detailed router's DRC report. The report is empty when
// the route is clean, so its count must agree with the last count in the
// router's log, and the log must show that routing finished.
int route_violations(const std::string& report, const std::string& log);

// report_worst_slack -max and -min of one STA session
Slack corner_slack(const std::string& sta_log);

// the smaller setup and the smaller hold slack of two corners
Slack worst_slack(const Slack& first, const Slack& second);

struct CellUsage {
    int count = 0;
    double area = 0;   // um2
};

// report_cell_usage less its fill cells, checked against the whole square
// microns of report_design_area
CellUsage placed_cells(const std::string& sta_log);

// total of report_power, W
double total_power(const std::string& sta_log);

}  // namespace kitspan::bench
