// ----------------------------------------------------------------------------
// main.cpp    kitspan-bench entry point
// ----------------------------------------------------------------------------
#include <cstdio>
#include <cstring>
#include <exception>
#include <map>
#include <string>

#include "benches.h"

int main(int argc, char** argv) {
    using namespace kitspan::bench;
    static const std::map<std::string, int (*)(Session&)> modes = {
        {"vco", run_vco},           {"loop", run_loop},       {"search", run_search},
        {"detector", run_detector}, {"divider", run_divider}, {"model", run_model},
        {"c1", run_c1},             {"jitter", run_jitter},   {"buffer", run_buffer},
        {"pumps", run_pumps},
    };
    // Line-buffered, so that every line leaves in one write and the figures
    // on stdout never splice into a message from another thread on stderr.
    std::setvbuf(stdout, nullptr, _IOLBF, 1 << 16);
    std::setvbuf(stderr, nullptr, _IOLBF, 1 << 16);

    const bool flow = argc == 2 && std::strcmp(argv[1], "flow") == 0;
    auto mode = argc == 2 ? modes.find(argv[1]) : modes.end();
    if (mode == modes.end() && !flow) {
        std::fprintf(stderr, "usage: kitspan-bench vco|loop|search|detector|divider|model|c1|jitter|buffer|pumps|flow\n");
        return 2;
    }
    try {
        if (flow) return run_flow();
        Session session;
        return mode->second(session);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "kitspan-bench %s: %s\n", argv[1], failure.what());
        return 1;
    }
}
