// ----------------------------------------------------------------------------
// harness.h    kitspan_ctrl closed around the loop model
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <memory>
#include <set>
#include <string>
#include <vector>

#include "ctrl/verilated_controller.h"
#include "model/loop.h"
#include "model/parameters.h"

namespace kitspan::logic {

constexpr long hold_cycles    = 64;
constexpr long settle_cycles  = 8;
constexpr long count_cycles   = 64;
constexpr long search_cycles  = 4 * (settle_cycles + count_cycles);
constexpr long acquire_cycles = 512;
constexpr long miss_cycles    = 4;
constexpr long narrow_stages  = 2;

// ----------------------------------------------------------------------------
// Trace
// ----------------------------------------------------------------------------

// One reference edge: narrow as the logic was handed it, and the outputs and
// STATUS (-1 where another register was read) just after the edge
struct Edge {
    bool narrow = false;
    bool hold = true;
    bool enable = false;
    bool lock = false;
    int band = 0;
    int ratio = 0;
    int status = -1;
};

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

class Checks {
public:
    explicit Checks(std::string name) : name_(std::move(name)) {}

    void expect(bool condition, const std::string& what);
    void equal(long measured, long expected, const std::string& what);

    const std::string& name() const { return name_; }
    int failures() const { return failures_; }
    int count() const { return count_; }

private:
    std::string name_;
    int failures_ = 0;
    int count_ = 0;
};

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

// The controller that the loop model sees: the Verilated logic, with the
// detector's narrow output optionally held low on chosen edges, and fb
// optionally cut off as by a dead divider.
class Harness : public model::Controller {
public:
    using Host = std::function<void(Harness&, long edge)>;

    explicit Harness(const model::Parameters& parameters);
    ~Harness() override;

    void reference_edge(bool narrow) override;
    void feedback_edge() override;
    model::Controls controls() const override;

    // host runs before every reference edge, with the number of edges so far
    void set_host(Host host) { host_ = std::move(host); }
    void run(long edges);

    void write(int address, int data);
    void read(int address, std::function<void(int)> done);
    void mask_narrow(long from, long to);
    void drop_feedback(bool drop) { drop_feedback_ = drop; }

    long edges() const { return static_cast<long>(trace_.size()); }
    const std::vector<Edge>& trace() const { return trace_; }
    const model::Loop& loop() const { return *loop_; }

    // edge at which a write or read queued now will be applied
    long next_access_edge() const;

    // first edge at or after from where the test holds, or -1
    long find(long from, const std::function<bool(const Edge&)>& test) const;

private:
    ctrl::VerilatedController logic_;
    std::unique_ptr<model::Loop> loop_;
    Host host_;
    std::vector<Edge> trace_;
    std::vector<std::pair<long, long>> masks_;
    bool drop_feedback_ = false;
};

// ----------------------------------------------------------------------------
// Plant
// ----------------------------------------------------------------------------

// Feedback count of a band over one count window with vctrl where the
// start-up pull leaves it
double search_count(const model::Parameters& parameters, int band, int ratio);

// Every band the search may pick, allowing for one count of quantisation
// wherever a comparison is that close
std::set<int> search_outcomes(const model::Parameters& parameters, int ratio);

// The same plant with every band's frequency scaled
model::Parameters scale_bands(const model::Parameters& parameters, double factor);

// The same plant with both pumps delivering no charge
model::Parameters pumps_off(const model::Parameters& parameters);

// Edge at which lock should rise after release at edge release, from the
// narrow trace, or -1
long expected_lock(const std::vector<Edge>& trace, long release, int lock_count);

// Edge at which lock should fall after it rose at edge locked, or -1
long expected_loss(const std::vector<Edge>& trace, long locked);

}  // namespace kitspan::logic
