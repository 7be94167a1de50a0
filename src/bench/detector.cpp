// ----------------------------------------------------------------------------
// detector.cpp    detector bench
// ----------------------------------------------------------------------------
#include "benches.h"

namespace kitspan::bench {

int run_detector(Session&) {
    throw Failure("the detector bench is not built yet");
}

}  // namespace kitspan::bench
