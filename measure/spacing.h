#pragma once

#include "edges.h"

#include <vector>

namespace measure {

using TapEdges = std::vector<std::vector<double>>;

struct SpacingResult {
    double worst = 0;
    int tap = 0;
    Edge edge = Edge::rising;
    int chains = 0;
};

// the last tap must be the one a period after the first (ph0 to ph8)
SpacingResult measure_spacing(const TapEdges& rising, const TapEdges& falling, double from,
                              double data_end);

}
