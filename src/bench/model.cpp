// ----------------------------------------------------------------------------
// model.cpp    model bench
// ----------------------------------------------------------------------------
#include "benches.h"

namespace kitspan::bench {

int run_model(Session&) {
    throw Failure("the model bench is not built yet");
}

}  // namespace kitspan::bench
