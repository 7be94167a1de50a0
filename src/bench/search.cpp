// ----------------------------------------------------------------------------
// search.cpp    search bench
// ----------------------------------------------------------------------------
#include "benches.h"

namespace kitspan::bench {

int run_search(Session&) {
    throw Failure("the search bench is not built yet");
}

}  // namespace kitspan::bench
