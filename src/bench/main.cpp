// ----------------------------------------------------------------------------
// main.cpp    kitspan-bench entry point
// ----------------------------------------------------------------------------
#include <cstdio>
#include <cstring>
#include <exception>

#include "benches.h"

int main(int argc, char** argv) {
    using namespace kitspan::bench;
    if (argc != 2 || (std::strcmp(argv[1], "vco") && std::strcmp(argv[1], "loop"))) {
        std::fprintf(stderr, "usage: kitspan-bench vco|loop\n");
        return 2;
    }
    try {
        Session session;
        return std::strcmp(argv[1], "vco") == 0 ? run_vco(session) : run_loop(session);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "kitspan-bench %s: %s\n", argv[1], failure.what());
        return 1;
    }
}
