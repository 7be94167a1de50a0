// ----------------------------------------------------------------------------
// benches.h    the bench program's modes
// ----------------------------------------------------------------------------
#pragma once

#include "session.h"

namespace kitspan::bench {

int run_vco(Session& session);
int run_loop(Session& session);
int run_search(Session& session);
int run_detector(Session& session);
int run_divider(Session& session);
int run_model(Session& session);
int run_c1(Session& session);
int run_jitter(Session& session);
int run_buffer(Session& session);
int run_pumps(Session& session);

// the logic's place and route, which no corner of the run bears on
int run_flow();

}  // namespace kitspan::bench
