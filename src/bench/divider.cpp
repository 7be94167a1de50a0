// ----------------------------------------------------------------------------
// divider.cpp    divider bench
// ----------------------------------------------------------------------------
#include "benches.h"

namespace kitspan::bench {

int run_divider(Session&) {
    throw Failure("the divider bench is not built yet");
}

}  // namespace kitspan::bench
