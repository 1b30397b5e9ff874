#pragma once

#include <stdexcept>

namespace measure {

struct MeasureError : std::runtime_error {
    using std::runtime_error::runtime_error;
};

}
