// ----------------------------------------------------------------------------
// session.cpp    corner, run folders and ngspice runs of one bench
// ----------------------------------------------------------------------------
#include "session.h"

#include <fcntl.h>
#include <sys/resource.h>
#include <sys/wait.h>
#include <unistd.h>

#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <iostream>
#include <memory>
#include <cctype>
#include <mutex>
#include <regex>
#include <set>
#include <sstream>

namespace kitspan::bench {

namespace {

std::string environment(const char* name) {
    const char* value = std::getenv(name);
    if (!value || !*value)
        throw Failure(std::string("the environment has no ") + name + "; run under signoff or through make");
    return value;
}

double environment_number(const char* name) {
    std::string text = environment(name);
    try {
        size_t used = 0;
        double value = std::stod(text, &used);
        if (used != text.size()) throw std::invalid_argument(text);
        return value;
    } catch (const std::exception&) {
        throw Failure(std::string(name) + " is not a number: '" + text + "'");
    }
}

double cpu_seconds(const rusage& usage) {
    return usage.ru_utime.tv_sec + usage.ru_stime.tv_sec + 1e-6 * (usage.ru_utime.tv_usec + usage.ru_stime.tv_usec);
}

// ngspice's full path, found before any fork so that the child only execs
std::string ngspice_path() {
    const char* path = std::getenv("PATH");
    if (!path) throw Failure("the environment has no PATH, so ngspice cannot be found");
    std::string search = path;
    for (size_t start = 0; start <= search.size();) {
        size_t end = search.find(':', start);
        if (end == std::string::npos) end = search.size();
        fs::path candidate = fs::path(search.substr(start, end - start)) / "ngspice";
        if (end > start && access(candidate.c_str(), X_OK) == 0) return candidate.string();
        start = end + 1;
    }
    throw Failure("ngspice is not on the PATH");
}

// Runs of one bench may go on side by side, so each progress line and each
// figure is written whole.
std::mutex log_lock;

void log_line(const std::string& text) {
    std::lock_guard<std::mutex> hold(log_lock);
    std::cerr << text << '\n' << std::flush;
}

// ngspice exits 0 after many failures, so its log is read for them
void check_log(const fs::path& log) {
    static const std::regex fatal(
        R"((^|\n)\s*(Error|ERROR|Fatal|FATAL)\b|simulation\(s\) aborted|Timestep too small|no such vector|)"
        R"(Unable to open|is not a valid|Undefined parameter|Too (few|many) parameters|doAnalyses)");
    std::string text = read_text(log);
    std::smatch found;
    if (std::regex_search(text, found, fatal)) {
        size_t start = text.rfind('\n', found.position(0) + 1);
        size_t end = text.find('\n', found.position(0) + 1);
        start = start == std::string::npos ? 0 : start + 1;
        throw Failure("ngspice failed (" + log.string() + "): " + text.substr(start, end - start));
    }
}

struct Stalled : Failure {
    using Failure::Failure;
};

// the default step limit on the deck's own .param tstep line
double deck_step(const fs::path& deck) {
    static const std::regex line(R"(^\s*\.param\s+tstep\s*=\s*([0-9.eE+-]+)([a-zA-Z]?)\s*$)", std::regex::icase);
    std::istringstream in(read_text(deck));
    std::string text;
    while (std::getline(in, text)) {
        std::smatch found;
        if (!std::regex_match(text, found, line)) continue;
        static const std::map<char, double> scale = {{'f', 1e-15}, {'p', 1e-12}, {'n', 1e-9}, {'u', 1e-6}};
        std::string suffix = found[2];
        double factor = suffix.empty() ? 1 : scale.count(std::tolower(suffix[0])) ? scale.at(std::tolower(suffix[0])) : 0;
        if (factor == 0) break;
        return std::stod(found[1]) * factor;
    }
    throw Failure(deck.string() + " has no plain .param tstep line to refine");
}

}  // namespace

RunLimit::RunLimit(int count) : left_(count) {
    if (count < 1) throw Failure("a run limit needs a count of at least 1");
}

void RunLimit::acquire() {
    std::unique_lock<std::mutex> hold(lock_);
    free_.wait(hold, [this] { return left_ > 0; });
    --left_;
}

void RunLimit::release() {
    {
        std::lock_guard<std::mutex> hold(lock_);
        ++left_;
    }
    free_.notify_one();
}

RunLimit* ngspice_limit() {
    static const std::unique_ptr<RunLimit> limit = [] {
        const char* text = std::getenv("KITSPAN_NGSPICE_AT_ONCE");
        if (!text || !*text) return std::unique_ptr<RunLimit>();
        char* end = nullptr;
        const long count = std::strtol(text, &end, 10);
        if (*end || count < 1 || count > 64)
            throw Failure(std::string("KITSPAN_NGSPICE_AT_ONCE must be a count of runs from 1 to 64, not '") + text + "'");
        return std::make_unique<RunLimit>(int(count));
    }();
    return limit.get();
}

std::string read_text(const fs::path& path) {
    std::ifstream in(path);
    if (!in) throw Failure("cannot read " + path.string());
    std::stringstream text;
    text << in.rdbuf();
    return text.str();
}

std::vector<std::string> split_lines(const std::string& text) {
    std::vector<std::string> lines;
    std::istringstream in(text);
    std::string line;
    while (std::getline(in, line)) {
        if (!line.empty() && line.back() == '\r') line.pop_back();
        lines.push_back(line);
    }
    return lines;
}

Session::Session() {
    root_ = fs::current_path();
    dir_ = environment("SIGNOFF_DIR");
    header_ = environment("SIGNOFF_HEADER");
    netlist_ = environment("SIGNOFF_NETLIST");
    corner_.name = environment("SIGNOFF_CORNER");
    corner_.vdd = environment_number("SIGNOFF_VDD");
    corner_.temp = environment_number("SIGNOFF_TEMP");
    corner_.cap_scale = environment_number("SIGNOFF_CAP_SCALE");
    corner_.wire_scale = environment_number("SIGNOFF_WIRE_SCALE");
    if (!fs::exists(header_)) throw Failure("no header at " + header_.string());
    if (!fs::exists(netlist_)) throw Failure("no netlist at " + netlist_.string());
}

Session Session::with_netlist(const fs::path& netlist) const {
    if (!fs::exists(netlist)) throw Failure("no netlist at " + netlist.string());
    Session session = *this;
    session.netlist_ = netlist;
    return session;
}

// The committed decks name the hand-run header and cells and the analog top by
// relative paths; those lines are pointed at this run's files, and each
// parameter that is set replaces the value on its own .param line.
std::string Session::fill(const std::string& deck, const Params& params) const {
    std::istringstream in(read_text(root_ / deck));
    std::ostringstream out;
    std::set<std::string> placed;
    static const std::regex include(R"re(^\s*\.include\s+"?([^"\s]+)"?\s*$)re", std::regex::icase);
    static const std::regex param(R"(^\s*\.param\s+(\w+)\s*=\s*(\S+)\s*$)", std::regex::icase);
    std::string line;
    while (std::getline(in, line)) {
        std::smatch found;
        if (std::regex_match(line, found, include)) {
            std::string path = found[1];
            if (path.find("build/hand/header.spice") != std::string::npos)
                line = ".include \"" + header_.string() + "\"";
            else if (path.find("build/hand/cells.spice") != std::string::npos)
                line = ".include \"" + netlist_.string() + "\"";
            else if (path.rfind("../", 0) == 0)
                line = ".include \"" + (root_ / path.substr(3)).string() + "\"";
        } else if (std::regex_match(line, found, param)) {
            auto value = params.find(found[1]);
            if (value != params.end()) {
                char text[64];
                std::snprintf(text, sizeof text, "%.12g", value->second);
                line = ".param " + value->first + " = " + text;
                placed.insert(value->first);
            }
        }
        out << line << '\n';
    }
    for (const auto& [name, value] : params)
        if (!placed.count(name)) throw Failure(deck + " has no .param line for " + name);
    return out.str();
}

// A transient that stalls with "timestep too small" is run again with two
// thirds of its step limit, then with nine tenths of that. The stall comes
// and goes with the step limit, at the bias generator's replica tail node or
// on a reference edge, and the second factor keeps the third step limit off
// the time grid of the first two (3, 2 and 1.8 ps).
Run Session::run(const std::string& name, const std::string& deck, const Params& params, double stop_time) {
    constexpr double factors[] = {2.0 / 3, 0.9};
    Params finer = params;
    for (size_t attempt = 0;; ++attempt) {
        try {
            return run_once(name, deck, finer, stop_time);
        } catch (const Stalled& stall) {
            if (attempt == std::size(factors)) throw;
            finer["tstep"] = (finer.count("tstep") ? finer.at("tstep") : deck_step(root_ / deck)) * factors[attempt];
            std::ostringstream text;
            text << "run " << name << ": " << stall.what() << "; again with a step limit of " << finer["tstep"] << " s";
            log_line(text.str());
        }
    }
}

Run Session::run_once(const std::string& name, const std::string& deck, const Params& params, double stop_time) {
    fs::path folder = dir_ / name;
    fs::create_directories(folder);
    fs::remove(folder / "out.txt");
    {
        std::ofstream out(folder / "deck.sp");
        out << fill(deck, params);
        if (!out) throw Failure("cannot write " + (folder / "deck.sp").string());
    }

    // The child does no more than async-signal-safe calls before exec, since
    // other threads of the bench may hold locks at the fork.
    static const std::string program = ngspice_path();
    const std::string log = (folder / "ngspice.log").string();
    const char* argv[] = {"ngspice", "-b", "deck.sp", nullptr};

    // The place is held from the fork until the run is reaped, so a bench
    // whose parts start runs on threads of their own keeps to the bound.
    struct Place {
        RunLimit* limit;
        explicit Place(RunLimit* given) : limit(given) {
            if (limit) limit->acquire();
        }
        void leave() {
            if (limit) limit->release();
            limit = nullptr;
        }
        ~Place() { leave(); }
    } place(ngspice_limit());
    pid_t child = fork();
    if (child < 0) throw Failure("cannot start ngspice");
    if (child == 0) {
        if (chdir(folder.c_str()) != 0) _exit(127);
        int out = open(log.c_str(), O_WRONLY | O_CREAT | O_TRUNC, 0644);
        if (out < 0 || dup2(out, 1) < 0 || dup2(out, 2) < 0) _exit(127);
        execv(program.c_str(), const_cast<char* const*>(argv));
        _exit(127);
    }
    int status = 0;
    rusage usage{};
    if (wait4(child, &status, 0, &usage) != child) throw Failure("lost the ngspice run in " + folder.string());
    place.leave();
    Run result;
    result.name = name;
    result.cpu_seconds = cpu_seconds(usage);
    if (stop_time > 0 && read_text(folder / "ngspice.log").find("too small") != std::string::npos)
        throw Stalled("the transient stalled (timestep too small)");
    if (!WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw Failure("ngspice exited with status " + std::to_string(WEXITSTATUS(status)) + " in " + folder.string());
    check_log(folder / "ngspice.log");

    try {
        result.data = meas::read_wrdata((folder / "out.txt").string());
    } catch (const meas::Error& error) {
        throw Failure(name + ": " + error.what());
    }
    if (stop_time > 0) {
        const auto& time = result.data.columns.at(0);
        if (time.empty() || time.back() < stop_time * (1 - 1e-6))
            throw Failure(name + ": the transient stopped at " + std::to_string(time.empty() ? 0.0 : time.back()) +
                          " s, short of " + std::to_string(stop_time) + " s");
    }
    std::ostringstream text;
    text << "run " << name << ": " << result.cpu_seconds << " s of CPU";
    log_line(text.str());
    return result;
}

void print_figure(const std::string& name, double value) {
    if (!std::isfinite(value)) throw Failure("figure " + name + " is not a finite number");
    std::lock_guard<std::mutex> hold(log_lock);
    std::printf("%s = %.6g\n", name.c_str(), value);
    std::fflush(stdout);
}

double ngspice_cpu_seconds() {
    rusage usage{};
    if (getrusage(RUSAGE_CHILDREN, &usage) != 0) throw Failure("cannot read the CPU time of the ngspice runs");
    return cpu_seconds(usage);
}

}  // namespace kitspan::bench
