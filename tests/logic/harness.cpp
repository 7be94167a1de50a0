// ----------------------------------------------------------------------------
// harness.cpp    kitspan_ctrl closed around the loop model
// ----------------------------------------------------------------------------
#include "harness.h"

#include <cmath>
#include <cstdio>
#include <functional>

#include "model/curve.h"

namespace kitspan::logic {

// ----------------------------------------------------------------------------
// Checks
// ----------------------------------------------------------------------------

void Checks::expect(bool condition, const std::string& what) {
    ++count_;
    if (condition) return;
    ++failures_;
    std::fprintf(stderr, "  %s: failed: %s\n", name_.c_str(), what.c_str());
}

void Checks::equal(long measured, long expected, const std::string& what) {
    expect(measured == expected,
           what + " (" + std::to_string(measured) + ", expected " + std::to_string(expected) + ")");
}

// ----------------------------------------------------------------------------
// Harness
// ----------------------------------------------------------------------------

Harness::Harness(const model::Parameters& parameters)
    : loop_(std::make_unique<model::Loop>(parameters, *this)) {}

Harness::~Harness() = default;

void Harness::reference_edge(bool narrow) {
    const long edge = edges();
    if (host_) host_(*this, edge);
    for (const auto& [from, to] : masks_)
        if (edge >= from && edge < to) narrow = false;

    logic_.reference_edge(narrow);

    Edge record;
    record.narrow = narrow;
    const model::Controls now = logic_.controls();
    record.hold = now.hold;
    record.enable = now.enable;
    record.lock = now.lock;
    record.band = now.band;
    record.ratio = now.ratio;
    record.status = logic_.status_valid() ? logic_.status() : -1;
    trace_.push_back(record);
}

void Harness::feedback_edge() {
    if (!drop_feedback_) logic_.feedback_edge();
}

model::Controls Harness::controls() const {
    return logic_.controls();
}

void Harness::run(long count) {
    loop_->run(static_cast<int>(count));
}

void Harness::write(int address, int data) {
    logic_.write(address, data);
}

void Harness::read(int address, std::function<void(int)> done) {
    logic_.read(address, std::move(done));
}

void Harness::mask_narrow(long from, long to) {
    masks_.emplace_back(from, to);
}

long Harness::next_access_edge() const {
    return edges() + static_cast<long>(logic_.pending());
}

long Harness::find(long from, const std::function<bool(const Edge&)>& test) const {
    for (long edge = std::max(0L, from); edge < edges(); ++edge)
        if (test(trace_[edge])) return edge;
    return -1;
}

// ----------------------------------------------------------------------------
// Plant
// ----------------------------------------------------------------------------

double search_count(const model::Parameters& parameters, int band, int ratio) {
    const model::Spline tuning(parameters.band[band].frequency);
    return tuning(parameters.startup_level) / ratio * count_cycles / model::reference_frequency;
}

namespace {

// A count over a fixed window is the real count rounded either way. The
// extra tenth covers the few millivolts that the start-up pull leaves.
std::vector<int> possible_counts(double count) {
    std::vector<int> counts;
    for (int value = static_cast<int>(std::ceil(count - 1.1)); value <= static_cast<int>(std::floor(count + 1.1)); ++value)
        counts.push_back(value);
    return counts;
}

// Walks every path that the rounded counts allow, with the logic's own
// comparisons.
void explore(const model::Parameters& parameters, int ratio, int chosen, int trial, int upper,
             std::set<int>& outcomes) {
    if (trial < 3) {
        const int bit = 4 >> trial;
        for (int count : possible_counts(search_count(parameters, chosen | bit, ratio))) {
            if (count < 64)
                explore(parameters, ratio, chosen | bit, trial + 1, upper, outcomes);
            else
                explore(parameters, ratio, chosen, trial + 1, count, outcomes);
        }
        return;
    }

    for (int count : possible_counts(search_count(parameters, chosen, ratio))) {
        int band = chosen, final_count = count;
        if (chosen != 7 && std::abs(upper - 64) < std::abs(count - 64)) {
            band = chosen + 1;
            final_count = upper;
        }
        outcomes.insert(final_count >= 58 && final_count <= 70 ? band : -1);
    }
}

}  // namespace

std::set<int> search_outcomes(const model::Parameters& parameters, int ratio) {
    std::set<int> outcomes;
    explore(parameters, ratio, 0, 0, 0, outcomes);
    return outcomes;
}

model::Parameters scale_bands(const model::Parameters& parameters, double factor) {
    model::Parameters scaled = parameters;
    for (auto& band : scaled.band) {
        for (double& frequency : band.frequency.y) frequency *= factor;
        band.kvbp *= factor;
    }
    return scaled;
}

model::Parameters pumps_off(const model::Parameters& parameters) {
    model::Parameters off = parameters;
    for (model::Curve* curve : {&off.charge_c1, &off.charge_vbp, &off.pump1_up, &off.pump1_dn,
                                &off.pump2_up, &off.pump2_dn})
        for (double& value : curve->y) value = 0;
    return off;
}

// ----------------------------------------------------------------------------
// Lock detector, from the narrow trace
// ----------------------------------------------------------------------------

// narrow passes two flops, so the detector acts at edge e on the narrow
// handed at edge e - 2.
long expected_lock(const std::vector<Edge>& trace, long release, int lock_count) {
    int run = 0;
    for (long edge = release + 1; edge <= release + acquire_cycles && edge < static_cast<long>(trace.size()); ++edge) {
        run = trace[edge - narrow_stages].narrow ? run + 1 : 0;
        if (run >= lock_count) return edge;
    }
    return -1;
}

long expected_loss(const std::vector<Edge>& trace, long locked) {
    int run = 0;
    for (long edge = locked + 1; edge < static_cast<long>(trace.size()); ++edge) {
        run = trace[edge - narrow_stages].narrow ? 0 : run + 1;
        if (run >= miss_cycles) return edge;
    }
    return -1;
}

}  // namespace kitspan::logic
