// ----------------------------------------------------------------------------
// parameters.cpp    text form of the loop model parameters
// ----------------------------------------------------------------------------
#include "model/parameters.h"

#include <stdexcept>

namespace kitspan::model {

Parameters read_parameters(const std::string& path) {
    throw std::runtime_error("read_parameters is not built yet: " + path);
}

void write_parameters(const Parameters&, const std::string& path) {
    throw std::runtime_error("write_parameters is not built yet: " + path);
}

}  // namespace kitspan::model
