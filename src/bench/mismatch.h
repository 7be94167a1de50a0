// ----------------------------------------------------------------------------
// mismatch.h    threshold offsets on the devices of named cells
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>
#include <random>
#include <string>
#include <vector>

#include "session.h"

namespace kitspan::bench {

// Standard normal draws by Box-Muller on mt19937_64, the same on every
// machine and compiler (std::normal_distribution is not).
class NormalDraws {
public:
    explicit NormalDraws(std::uint64_t seed);
    NormalDraws(std::uint64_t seed, const std::string& stream);
    double next();

private:
    std::mt19937_64 engine_;
    double spare_ = 0;
    bool has_spare_ = false;
};

// A cell whose devices get offsets. With no copies the cell itself gets
// them, and every placement shares the draw. Each copy is a renamed
// subcircuit CELL_COPY with draws of its own, for a deck that places the
// cell more than once (kitspan_d2s as kitspan_d2s_out and kitspan_d2s_tap).
struct MismatchCell {
    std::string cell;
    std::vector<std::string> copies;
};

struct DeviceOffset {
    std::string cell;     // subcircuit as written, copy names included
    std::string device;
    double nfin = 0;      // fins times multiplier
    double offset = 0;    // V, delvtrand
};

struct MismatchNetlist {
    std::string text;
    std::vector<DeviceOffset> offsets;
};

// The netlist with delvtrand on every device line (name starting with N) of
// the named cells, sigma vt_sigma/sqrt(nfin). Each subcircuit, copy or not,
// draws from its own stream of the seed, so its offsets do not depend on
// the other cells named. vt_sigma 0 gives the nominal netlist with the same
// copies and every offset 0.
MismatchNetlist mismatch_netlist(const std::string& netlist, const std::vector<MismatchCell>& cells,
                                 double vt_sigma, std::uint64_t seed);

// The corner's one-fin sigma (V) and seed count, from SIGNOFF_VT_SIGMA and
// SIGNOFF_MISMATCH_SAMPLES
double corner_vt_sigma();
int corner_mismatch_samples();

// The folder where session.run(name, ...) runs ($SIGNOFF_DIR/name)
fs::path run_folder(const std::string& name);

// Writes cells.spice and offsets.csv (cell, device, nfin, offset_v) into
// run_folder(name) and returns the session on that netlist, for
// session.run(name, ...) on the same name.
Session mismatch_session(const Session& session, const std::string& name, const MismatchNetlist& netlist);

// Both steps at once, from session.netlist()
Session mismatch_session(const Session& session, const std::string& name, const std::vector<MismatchCell>& cells,
                         double vt_sigma, std::uint64_t seed);

}  // namespace kitspan::bench
