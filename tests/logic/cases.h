// ----------------------------------------------------------------------------
// cases.h    cases of the logic bench
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>
#include <vector>

#include "harness.h"

namespace kitspan::logic {

struct Case {
    std::string name;
    std::function<void(Checks&, const model::Parameters&)> run;
};

std::vector<Case> cases();

}  // namespace kitspan::logic
