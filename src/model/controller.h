// ----------------------------------------------------------------------------
// controller.h    what the loop model asks of the control logic
// ----------------------------------------------------------------------------
#pragma once

#include <cstdint>

namespace kitspan::model {

// Outputs of kitspan_ctrl as the analog blocks see them
struct Controls {
    bool hold = true;           // start-up pull on vctrl
    bool enable = false;        // pumps enabled
    int band = 0;               // band[2:0]
    int ratio = 16;             // ratio[4:0] as the divider holds it
    bool lock = false;
};

// The loop model calls these at its events. The Verilated kitspan_ctrl is one
// implementation; unit tests use fixed ones.
class Controller {
public:
    virtual ~Controller() = default;

    // rising reference edge; narrow as the detector's window left it
    virtual void reference_edge(bool narrow) = 0;

    // rising fb edge (the logic's Gray counter runs in this domain)
    virtual void feedback_edge() = 0;

    virtual Controls controls() const = 0;
};

}  // namespace kitspan::model
