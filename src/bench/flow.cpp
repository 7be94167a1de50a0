// ----------------------------------------------------------------------------
// flow.cpp    kitspan_ctrl through the ORFS flow, figures from its reports
// ----------------------------------------------------------------------------
#include "flow.h"

#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdlib>
#include <regex>
#include <sstream>
#include <vector>

#include "benches.h"

namespace kitspan::bench {

namespace {

// a whole token as a finite number, never a prefix of one
double number(const std::string& text, const std::string& what) {
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used == text.size() && std::isfinite(value)) return value;
    } catch (const std::exception&) {
    }
    throw Failure(what + ": '" + text + "' is not a finite number");
}

std::vector<std::string> tokens_of(const std::string& line) {
    std::vector<std::string> tokens;
    std::istringstream in(line);
    std::string token;
    while (in >> token) tokens.push_back(token);
    return tokens;
}

std::string trimmed(const std::string& text) {
    size_t first = text.find_first_not_of(" \t");
    if (first == std::string::npos) return "";
    return text.substr(first, text.find_last_not_of(" \t") - first + 1);
}

}  // namespace

// ----------------------------------------------------------------------------
// Route
// ----------------------------------------------------------------------------

int route_violations(const std::string& report, const std::string& log) {
    static const std::regex count_line(R"(Number of violations = (\d+)\.)");
    int logged = -1;
    size_t last_count = std::string::npos;
    for (auto it = std::sregex_iterator(log.begin(), log.end(), count_line); it != std::sregex_iterator(); ++it) {
        logged = std::stoi((*it)[1]);
        last_count = it->position(0);
    }
    if (logged < 0) throw Failure("the router's log has no violation count");
    if (log.find("Complete detail routing", last_count) == std::string::npos)
        throw Failure("the router's log does not show detail routing complete after its last count");

    // each violation opens with its type, and its other lines are indented
    int listed = 0;
    for (const std::string& line : split_lines(report)) {
        if (trimmed(line).empty()) continue;
        if (line.rfind("violation type:", 0) == 0) {
            ++listed;
            continue;
        }
        if (listed == 0 || (line[0] != ' ' && line[0] != '\t'))
            throw Failure("the router's DRC report has a line outside any violation: '" + line + "'");
    }
    if (listed != logged)
        throw Failure("the router's DRC report lists " + std::to_string(listed) + " violations and its log " +
                      std::to_string(logged));
    return listed;
}

// ----------------------------------------------------------------------------
// STA
// ----------------------------------------------------------------------------

Slack corner_slack(const std::string& sta_log) {
    int setups = 0, holds = 0;
    Slack slack;
    for (const std::string& line : split_lines(sta_log)) {
        auto tokens = tokens_of(line);
        if (tokens.size() < 3 || tokens[0] != "worst" || tokens[1] != "slack") continue;
        if (tokens.size() != 4 || (tokens[2] != "max" && tokens[2] != "min"))
            throw Failure("unreadable slack line: '" + line + "'");
        double value = number(tokens[3], "worst slack " + tokens[2]);
        if (tokens[2] == "max") {
            slack.setup = value;
            ++setups;
        } else {
            slack.hold = value;
            ++holds;
        }
    }
    if (setups != 1 || holds != 1)
        throw Failure("the STA log needs one worst setup and one worst hold slack, and has " +
                      std::to_string(setups) + " and " + std::to_string(holds));
    return slack;
}

Slack worst_slack(const Slack& first, const Slack& second) {
    return {std::min(first.setup, second.setup), std::min(first.hold, second.hold)};
}

CellUsage placed_cells(const std::string& sta_log) {
    auto lines = split_lines(sta_log);
    auto header = std::find_if(lines.begin(), lines.end(),
                               [](const std::string& line) { return line.rfind("Cell type report:", 0) == 0; });
    if (header == lines.end()) throw Failure("the STA log has no cell type report");

    // rows of a label, a count and an area, up to the total
    CellUsage total{-1, 0}, fill;
    for (auto row = header + 1; row != lines.end(); ++row) {
        auto tokens = tokens_of(*row);
        if (tokens.size() < 3) throw Failure("unreadable cell type row: '" + *row + "'");
        std::string label;
        for (size_t k = 0; k + 2 < tokens.size(); ++k) label += (k ? " " : "") + tokens[k];
        double count = number(tokens[tokens.size() - 2], "cell count of " + label);
        double area = number(tokens.back(), "cell area of " + label);
        if (count < 0 || count != std::floor(count) || area < 0)
            throw Failure("cell type row of " + label + " has a broken count or area");
        if (label == "Fill cell") fill = {int(count), area};
        if (label == "Total") {
            total = {int(count), area};
            break;
        }
    }
    if (total.count < 0) throw Failure("the cell type report has no total");
    CellUsage placed{total.count - fill.count, total.area - fill.area};
    if (placed.count <= 0 || !(placed.area > 0)) throw Failure("the cell type report has no cells but fill");

    static const std::regex area_line(R"(^Design area (\S+) um\^2 (\S+)% utilization\.$)");
    int areas = 0;
    for (const std::string& line : lines) {
        if (line.rfind("Design area", 0) != 0) continue;
        std::smatch found;
        if (!std::regex_match(line, found, area_line)) throw Failure("unreadable area line: '" + line + "'");
        double design = number(found[1], "design area");
        if (std::fabs(design - placed.area) > 1)
            throw Failure("the design area " + std::string(found[1]) + " um2 disagrees with the cell type report");
        ++areas;
    }
    if (areas != 1) throw Failure("the STA log needs one design area line, and has " + std::to_string(areas));
    return placed;
}

double total_power(const std::string& sta_log) {
    auto lines = split_lines(sta_log);
    auto header = std::find_if(lines.begin(), lines.end(), [](const std::string& line) {
        auto tokens = tokens_of(line);
        return tokens.size() >= 5 && tokens[0] == "Group" && tokens[1] == "Internal" && tokens.back() == "Total";
    });
    if (header == lines.end()) throw Failure("the STA log has no power report");

    // Group, internal, switching, leakage, total and share
    for (auto row = header + 1; row != lines.end(); ++row) {
        auto tokens = tokens_of(*row);
        if (tokens.empty() || tokens[0] != "Total") continue;
        if (tokens.size() != 6) throw Failure("unreadable power total: '" + *row + "'");
        double parts = 0;
        for (int k = 1; k <= 3; ++k) parts += number(tokens[k], "power column " + std::to_string(k));
        double total = number(tokens[4], "total power");
        if (!(total > 0) || std::fabs(parts - total) > 1e-3 * total)
            throw Failure("the power total " + tokens[4] + " W is not the sum of its parts");
        return total;
    }
    throw Failure("the power report has no total");
}

// ----------------------------------------------------------------------------
// Bench
// ----------------------------------------------------------------------------

int run_flow() {
    const auto start = std::chrono::steady_clock::now();
    const fs::path root = fs::current_path();
    const fs::path script = root / "flow" / "run.sh";
    if (!fs::exists(script)) throw Failure("no flow script at " + script.string());
    const char* run_dir = std::getenv("SIGNOFF_DIR");
    const fs::path work = run_dir && *run_dir ? fs::path(run_dir) / "orfs" : root / "build" / "flow";

    // The script's output goes to stderr, since signoff reads figures from
    // stdout.
    pid_t child = fork();
    if (child < 0) throw Failure("cannot start the flow script");
    if (child == 0) {
        dup2(2, 1);
        execl("/bin/bash", "bash", script.c_str(), work.c_str(), static_cast<char*>(nullptr));
        _exit(127);
    }
    int status = 0;
    rusage usage{};
    if (wait4(child, &status, 0, &usage) != child) throw Failure("lost the flow script");
    const double cpu = usage.ru_utime.tv_sec + usage.ru_stime.tv_sec +
                       1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
    if (WIFSIGNALED(status))
        throw Failure("the flow script was stopped by signal " + std::to_string(WTERMSIG(status)) + ", logs in " +
                      work.string());
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Failure("the flow script failed with exit code " + std::to_string(WEXITSTATUS(status)) + ", logs in " +
                      work.string());

    const fs::path reports = work / "reports/asap7/kitspan_ctrl/base";
    const fs::path logs = work / "logs/asap7/kitspan_ctrl/base";
    const int violations = route_violations(read_text(reports / "5_route_drc.rpt"), read_text(logs / "5_2_route.log"));
    const std::string slow_log = read_text(work / "sta_slow.log");
    const Slack slow = corner_slack(slow_log);
    const Slack fast = corner_slack(read_text(work / "sta_fast.log"));
    const Slack worst = worst_slack(slow, fast);
    const std::string typical_log = read_text(work / "sta_typical.log");

    print_figure("route_violations", violations);
    print_figure("setup_slack_ps", worst.setup);
    print_figure("hold_slack_ps", worst.hold);
    print_figure("setup_slack_slow_ps", slow.setup);
    print_figure("setup_slack_fast_ps", fast.setup);
    print_figure("hold_slack_slow_ps", slow.hold);
    print_figure("hold_slack_fast_ps", fast.hold);
    const CellUsage cells = placed_cells(slow_log);
    print_figure("core_area_um2", cells.area);
    print_figure("cell_count", cells.count);
    print_figure("logic_power_mw", 1e3 * total_power(typical_log));
    print_figure("bench_cpu_s", cpu);
    print_figure("bench_wall_s", std::chrono::duration<double>(std::chrono::steady_clock::now() - start).count());
    return 0;
}

}  // namespace kitspan::bench
