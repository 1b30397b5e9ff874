#include "spacing.h"

#include "error.h"

#include <algorithm>
#include <cmath>

namespace measure {

namespace {

bool follow_chain(const TapEdges& taps, double start, std::vector<double>& chain)
{
    chain.assign(1, start);
    for (size_t tap = 1; tap < taps.size(); ++tap) {
        const auto& edges = taps[tap];
        auto next = std::upper_bound(edges.begin(), edges.end(), chain.back());
        if (next == edges.end())
            return false;
        chain.push_back(*next);
    }
    return true;
}

void score_chain(const std::vector<double>& chain, Edge edge, SpacingResult& result)
{
    const int segments = static_cast<int>(chain.size()) - 1;
    const double span = chain.back() - chain.front();
    for (int k = 1; k < segments; ++k) {
        const double error = std::abs(chain[k] - chain.front() - k * span / segments);
        if (error > result.worst) {
            result.worst = error;
            result.tap = k;
            result.edge = edge;
        }
    }
}

void score_direction(const TapEdges& taps, Edge edge, double from, SpacingResult& result)
{
    std::vector<double> chain;
    for (double start : at_or_after(taps.front(), from)) {
        if (!follow_chain(taps, start, chain))
            continue;
        score_chain(chain, edge, result);
        ++result.chains;
    }
}

}

SpacingResult measure_spacing(const TapEdges& rising, const TapEdges& falling, double from)
{
    if (rising.size() < 3 || rising.size() != falling.size())
        throw MeasureError("spacing needs at least three taps");

    SpacingResult result;
    result.worst = -1;
    score_direction(rising, Edge::rising, from, result);
    score_direction(falling, Edge::falling, from, result);
    if (result.chains == 0)
        throw MeasureError("no complete chain of edges through every tap");
    return result;
}

}
