// ----------------------------------------------------------------------------
// benches.h    the bench program's modes
// ----------------------------------------------------------------------------
#pragma once

#include "session.h"

namespace kitspan::bench {

int run_vco(Session& session);
int run_loop(Session& session);

}  // namespace kitspan::bench
