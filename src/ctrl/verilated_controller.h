// ----------------------------------------------------------------------------
// verilated_controller.h    Verilated kitspan_ctrl as the loop model's controller
// ----------------------------------------------------------------------------
#pragma once

#include <cstddef>
#include <cstdint>
#include <deque>
#include <functional>
#include <memory>

#include "model/controller.h"

class VerilatedContext;
class Vkitspan_ctrl;

namespace kitspan::ctrl {

// ----------------------------------------------------------------------------
// Register map
// ----------------------------------------------------------------------------
namespace address {
constexpr int ctrl   = 0;
constexpr int ratio  = 1;
constexpr int status = 2;
constexpr int cfg    = 3;
}  // namespace address

namespace ctrl_bit {
constexpr int enable     = 1 << 0;
constexpr int band_force = 1 << 1;
constexpr int relock     = 1 << 5;
constexpr int band_value(int band) { return (band & 7) << 2; }
}  // namespace ctrl_bit

namespace status_bit {
constexpr int lock        = 1 << 0;
constexpr int search_done = 1 << 1;
constexpr int cal_fail    = 1 << 2;
constexpr int lost        = 1 << 6;
constexpr int write_error = 1 << 7;
constexpr int band(int status) { return (status >> 3) & 7; }
}  // namespace status_bit

// ----------------------------------------------------------------------------
// Controller
// ----------------------------------------------------------------------------
// Register accesses are queued and each takes one reference edge, in order.
// reg_rdata is registered, so a read returns the register as it stood at
// that edge. Between accesses the port selects STATUS, so status() is the
// STATUS register as of the last reference edge.
class VerilatedController : public model::Controller {
public:
    using ReadDone = std::function<void(int data)>;
    using Hook = std::function<void(VerilatedController&)>;

    // Holds rst_n low for reset_cycles edges of both clocks and releases it
    // two edges before handing the logic to the model.
    explicit VerilatedController(int reset_cycles = 4);
    ~VerilatedController() override;
    VerilatedController(const VerilatedController&) = delete;
    VerilatedController& operator=(const VerilatedController&) = delete;

    void reference_edge(bool narrow) override;
    void feedback_edge() override;
    model::Controls controls() const override;

    void write(int address, int data);
    void read(int address, ReadDone done);

    // called before every reference edge, for a host that acts on time
    void set_host(Hook host);

    int status() const;
    bool status_valid() const { return status_valid_; }
    std::size_t pending() const { return pending_.size(); }
    std::uint64_t reference_cycles() const { return reference_cycles_; }
    std::uint64_t feedback_edges() const { return feedback_edges_; }

private:
    struct Access {
        bool write = false;
        int address = 0;
        int data = 0;
        ReadDone done;
    };

    void evaluate();

    std::unique_ptr<VerilatedContext> context_;
    std::unique_ptr<Vkitspan_ctrl> top_;
    std::deque<Access> pending_;
    Hook host_;
    bool status_valid_ = false;
    std::uint64_t reference_cycles_ = 0;
    std::uint64_t feedback_edges_ = 0;
};

}  // namespace kitspan::ctrl
