// ----------------------------------------------------------------------------
// buffer.h    duty cycle of clk_out over mismatch seeds
// ----------------------------------------------------------------------------
#pragma once

#include <string>
#include <vector>

#include "meas.h"
#include "session.h"

namespace kitspan::bench {

// divider ratio bits r0 to r4 as deck parameters
Params ratio_params(int ratio);

// Node voltages of one time point of a wrdata table, as .ic lines. Device
// internal nodes (names with '#') and nets held by the deck's voltage
// sources are left out.
std::string state_lines(const meas::Table& state, size_t row, const std::vector<std::string>& held);

// Nets that the deck's voltage sources hold (the positive node of every
// V line)
std::vector<std::string> held_nets(const std::string& deck);

// The last row of the table at or before the given time
size_t row_before(const meas::Table& table, double time);

// The deck started from a saved state: its .ic and .nodeset lines give way
// to the state's lines, and its wrdata of the whole state is dropped.
std::string warm_deck(const std::string& deck, const std::string& state);

// Duty of whole periods from rising edge `settle` to rising edge
// settle + cycles, failing when the run holds fewer edges
double duty_after(const std::vector<double>& time, const std::vector<double>& clock, double level,
                  int settle, int cycles);

// Fails unless the clock reaches within a tenth of vdd of both rails after from
void check_rails(const std::vector<double>& time, const std::vector<double>& clock, double vdd, double from,
                 const std::string& what);

// Duty farthest from 50%, the first of equals
double worst_duty(const std::vector<double>& duties);

int run_buffer(Session& session);

}  // namespace kitspan::bench
