// ----------------------------------------------------------------------------
// failure.h    check that a bench call fails with a named cause
// ----------------------------------------------------------------------------
#pragma once

#include <functional>
#include <string>

#include <gtest/gtest.h>

#include "session.h"

namespace kitspan::bench {

inline void expect_failure(const std::function<void()>& call, const std::string& fragment) {
    try {
        call();
        ADD_FAILURE() << "no failure thrown, expected one naming '" << fragment << "'";
    } catch (const Failure& failure) {
        EXPECT_NE(std::string(failure.what()).find(fragment), std::string::npos) << failure.what();
    }
}

}  // namespace kitspan::bench
