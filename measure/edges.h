#pragma once

#include <string>
#include <vector>

namespace measure {

enum class Edge { rising, falling };

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge);

std::vector<double> at_or_after(const std::vector<double>& edges, double start);

double median_interval(const std::vector<double>& edges);

void check_intervals(const std::vector<double>& edges, double period, const std::string& train);

// the width of the one high pulse inside [from, to), which must start and end low
double pulse_width(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                   double from, double to);

}
