#include "edges.h"

#include <algorithm>

namespace measure {

namespace {

bool crosses(double before, double after, double threshold, Edge edge)
{
    if (edge == Edge::rising)
        return before < threshold && after >= threshold;
    return before > threshold && after <= threshold;
}

}

std::vector<double> crossings(const std::vector<double>& time, const std::vector<double>& value,
                              double threshold, Edge edge)
{
    std::vector<double> edges;
    for (size_t i = 1; i < time.size(); ++i) {
        if (!crosses(value[i - 1], value[i], threshold, edge))
            continue;
        const double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        edges.push_back(time[i - 1] + fraction * (time[i] - time[i - 1]));
    }
    return edges;
}

std::vector<double> at_or_after(const std::vector<double>& edges, double start)
{
    return {std::lower_bound(edges.begin(), edges.end(), start), edges.end()};
}

}
