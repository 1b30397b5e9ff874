#pragma once

#include <vector>

namespace measure {

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge);

std::vector<double> at_or_after(const std::vector<double>& edges, double start);

}
