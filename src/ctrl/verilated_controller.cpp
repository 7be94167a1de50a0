// ----------------------------------------------------------------------------
// verilated_controller.cpp    Verilated kitspan_ctrl as the loop model's controller
// ----------------------------------------------------------------------------
#include "ctrl/verilated_controller.h"

#include <stdexcept>
#include <string>
#include <utility>

#include "Vkitspan_ctrl.h"
#include "verilated.h"

namespace kitspan::ctrl {

constexpr int release_cycles = 2;

VerilatedController::VerilatedController(int reset_cycles)
    : context_(std::make_unique<VerilatedContext>()),
      top_(std::make_unique<Vkitspan_ctrl>(context_.get(), "kitspan_ctrl")) {
    if (reset_cycles < 1) throw std::invalid_argument("kitspan_ctrl needs at least one reset cycle");

    top_->ref_clk = 0;
    top_->fb = 0;
    top_->rst_n = 0;
    top_->reg_addr = address::status;
    top_->reg_wdata = 0;
    top_->reg_we = 0;
    top_->narrow = 0;
    evaluate();

    // Power-on reset on both clocks. Two more edges after release pass the
    // reset synchronisers, so that the first write the model hands in lands.
    for (int cycle = 0; cycle < reset_cycles + release_cycles; ++cycle) {
        if (cycle == reset_cycles) {
            top_->rst_n = 1;
            evaluate();
        }
        top_->ref_clk = 1;
        top_->fb = 1;
        evaluate();
        top_->ref_clk = 0;
        top_->fb = 0;
        evaluate();
    }
}

VerilatedController::~VerilatedController() {
    top_->final();
}

void VerilatedController::evaluate() {
    top_->eval();
}

// ----------------------------------------------------------------------------
// Clocks
// ----------------------------------------------------------------------------

void VerilatedController::reference_edge(bool narrow) {
    if (host_) host_(*this);

    Access access;
    bool have_access = !pending_.empty();
    if (have_access) {
        access = std::move(pending_.front());
        pending_.pop_front();
    }

    // inputs settle before the edge
    top_->narrow = narrow;
    top_->reg_we = have_access && access.write;
    top_->reg_addr = have_access ? access.address : address::status;
    top_->reg_wdata = have_access && access.write ? access.data : 0;
    evaluate();

    top_->ref_clk = 1;
    evaluate();
    top_->ref_clk = 0;
    top_->reg_we = 0;
    evaluate();
    ++reference_cycles_;

    status_valid_ = !have_access || access.address == address::status;
    if (have_access && access.done) access.done(top_->reg_rdata);
}

void VerilatedController::feedback_edge() {
    top_->fb = 1;
    evaluate();
    top_->fb = 0;
    evaluate();
    ++feedback_edges_;
}

model::Controls VerilatedController::controls() const {
    model::Controls controls;
    controls.hold = top_->hold;
    controls.enable = top_->en;
    controls.band = top_->band;
    controls.ratio = top_->ratio;
    controls.lock = top_->lock;
    return controls;
}

// ----------------------------------------------------------------------------
// Register port
// ----------------------------------------------------------------------------

void VerilatedController::write(int address, int data) {
    if (address < 0 || address > 3) throw std::invalid_argument("kitspan_ctrl has no register " + std::to_string(address));
    pending_.push_back({true, address, data & 0xff, nullptr});
}

void VerilatedController::read(int address, ReadDone done) {
    if (address < 0 || address > 3) throw std::invalid_argument("kitspan_ctrl has no register " + std::to_string(address));
    pending_.push_back({false, address, 0, std::move(done)});
}

void VerilatedController::set_host(Hook host) {
    host_ = std::move(host);
}

int VerilatedController::status() const {
    if (!status_valid_) throw std::logic_error("STATUS was not selected at the last reference edge");
    return top_->reg_rdata;
}

}  // namespace kitspan::ctrl
