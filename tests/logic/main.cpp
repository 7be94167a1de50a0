// ----------------------------------------------------------------------------
// main.cpp    kitspan-logic, the logic bench and reset test
// ----------------------------------------------------------------------------
#include <chrono>
#include <cstdio>
#include <exception>
#include <filesystem>
#include <regex>
#include <stdexcept>
#include <string>
#include <sys/wait.h>

#include "cases.h"
#include "model/parameters.h"

namespace {

namespace fs = std::filesystem;

constexpr const char* default_parameters = "tests/cases/model_tt.params";

// ----------------------------------------------------------------------------
// Icarus reset test
// ----------------------------------------------------------------------------

// The compiled test sits beside this program, built from the same RTL.
int reset_unknowns() {
    const fs::path program = fs::read_symlink("/proc/self/exe");
    const fs::path compiled = program.parent_path() / "reset_test.vvp";
    if (!fs::exists(compiled)) throw std::runtime_error("reset test not built: " + compiled.string());

    const std::string command = "vvp -n '" + compiled.string() + "' 2>&1";
    FILE* pipe = popen(command.c_str(), "r");
    if (!pipe) throw std::runtime_error("cannot start vvp");
    std::string output;
    char buffer[512];
    while (std::fgets(buffer, sizeof buffer, pipe)) output += buffer;
    const int status = pclose(pipe);
    if (status == -1 || !WIFEXITED(status) || WEXITSTATUS(status) != 0)
        throw std::runtime_error("vvp failed:\n" + output);

    std::smatch match;
    static const std::regex line(R"((^|\n)reset_unknowns = (\d+)\n)");
    if (!std::regex_search(output, match, line))
        throw std::runtime_error("reset test printed no reset_unknowns:\n" + output);
    return std::stoi(match[2].str());
}

}  // namespace

int main(int argc, char** argv) {
    using namespace kitspan;
    const auto started = std::chrono::steady_clock::now();
    if (argc > 2) {
        std::fprintf(stderr, "usage: kitspan-logic [PARAMETER_FILE]\n");
        return 2;
    }

    const std::string path = argc == 2 ? argv[1] : default_parameters;
    model::Parameters parameters;
    try {
        parameters = model::read_parameters(path);
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "kitspan-logic: %s\n", failure.what());
        return 1;
    }
    std::fprintf(stderr, "plant: %s (corner %s, cap_scale %g)\n", path.c_str(), parameters.corner.c_str(),
                 parameters.cap_scale);

    // closed-loop cases
    int failures = 0, count = 0;
    for (const logic::Case& item : logic::cases()) {
        logic::Checks checks(item.name);
        try {
            item.run(checks, parameters);
        } catch (const std::exception& failure) {
            checks.expect(false, std::string("stopped: ") + failure.what());
        }
        ++count;
        failures += checks.failures();
        std::fprintf(stderr, "%-26s %s (%d checks, %d failed)\n", item.name.c_str(),
                     checks.failures() == 0 && checks.count() > 0 ? "pass" : "FAIL", checks.count(),
                     checks.failures());
        if (checks.count() == 0) ++failures;
    }
    std::printf("failures = %d\n", failures);
    std::printf("cases = %d\n", count);
    std::fflush(stdout);

    // reset test
    int status = 0;
    try {
        std::printf("reset_unknowns = %d\n", reset_unknowns());
    } catch (const std::exception& failure) {
        std::fprintf(stderr, "kitspan-logic: %s\n", failure.what());
        status = 1;
    }

    std::printf("bench_wall_s = %.1f\n", std::chrono::duration<double>(std::chrono::steady_clock::now() - started).count());
    return status;
}
