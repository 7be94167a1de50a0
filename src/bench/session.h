// ----------------------------------------------------------------------------
// session.h    corner, run folders and ngspice runs of one bench
// ----------------------------------------------------------------------------
#pragma once

#include <condition_variable>
#include <filesystem>
#include <map>
#include <mutex>
#include <stdexcept>
#include <string>
#include <vector>

#include "meas.h"

namespace kitspan::bench {

namespace fs = std::filesystem;

struct Failure : std::runtime_error {
    using std::runtime_error::runtime_error;
};

struct Corner {
    std::string name;
    double vdd = 0.7;
    double temp = 25;
    double cap_scale = 1.0;
    double wire_scale = 1.0;
};

using Params = std::map<std::string, double>;

struct Run {
    std::string name;
    meas::Table data;
    double cpu_seconds = 0;
};

class Session {
public:
    Session();

    const Corner& corner() const { return corner_; }
    const fs::path& root() const { return root_; }
    const fs::path& netlist() const { return netlist_; }

    // The same corner and folder with other cells. The environment is left
    // alone, since other threads of the bench read it while starting ngspice.
    Session with_netlist(const fs::path& netlist) const;

    // Fills a committed deck with the header, the cells and the given
    // parameters, runs ngspice on it in a folder of its own and reads the
    // wrdata file that the deck writes (out.txt). stop_time is the transient's
    // end, or 0 for a deck with no transient.
    Run run(const std::string& name, const std::string& deck, const Params& params, double stop_time);

private:
    Run run_once(const std::string& name, const std::string& deck, const Params& params, double stop_time);
    std::string fill(const std::string& deck, const Params& params) const;

    fs::path root_;
    fs::path dir_;
    fs::path header_;
    fs::path netlist_;
    Corner corner_;
};

// At most `count` holders at once; acquire waits for a free place
class RunLimit {
public:
    explicit RunLimit(int count);
    void acquire();
    void release();

private:
    std::mutex lock_;
    std::condition_variable free_;
    int left_;
};

// The bound on ngspice runs at once for the whole bench, from
// KITSPAN_NGSPICE_AT_ONCE (a count from 1 to 64), or none when it is unset
// or empty
RunLimit* ngspice_limit();

// whole text of a file, failing when it cannot be read
std::string read_text(const fs::path& path);

// lines of a text, without their line ends
std::vector<std::string> split_lines(const std::string& text);

// figures, printed as signoff reads them
void print_figure(const std::string& name, double value);

// CPU of every ngspice run of this process that has ended, stalled and
// repeated runs included
double ngspice_cpu_seconds();

}  // namespace kitspan::bench
