#include "spacing.h"

#include "error.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace measure {

namespace {

std::string name_of(Edge edge)
{
    return edge == Edge::rising ? "rising" : "falling";
}

std::vector<double> follow_chain(const TapEdges& taps, double start, Edge edge)
{
    std::vector<double> chain = {start};
    for (size_t tap = 1; tap < taps.size(); ++tap) {
        const auto& edges = taps[tap];
        auto next = std::upper_bound(edges.begin(), edges.end(), chain.back());
        if (next == edges.end()) {
            std::ostringstream message;
            message << "no " << name_of(edge) << " edge of tap " << tap << " after " << chain.back()
                    << " s in the chain from " << start << " s";
            throw MeasureError(message.str());
        }
        chain.push_back(*next);
    }
    return chain;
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

void score_direction(const TapEdges& taps, Edge edge, double from, double data_end,
                     SpacingResult& result)
{
    const auto starts = at_or_after(taps.front(), from);
    if (starts.size() < 2)
        throw MeasureError("fewer than two " + name_of(edge) + " edges of the first tap after --from");
    const double period = median_interval(starts);
    check_intervals(starts, period, name_of(edge) + " first-tap");

    // the last tap must land within half a tap spacing of one period on. A skipped tap edge
    // pushes it a period further and a list without ph8 ends a tap short, so both fail here.
    const int segments = static_cast<int>(taps.size()) - 1;
    const double slack = period / (2 * segments);

    int chains = 0;
    for (double start : starts) {
        // chains whose last tap may fall past the record are not required
        if (start + period + slack > data_end)
            break;

        const auto chain = follow_chain(taps, start, edge);
        const double span = chain.back() - chain.front();
        if (std::abs(span - period) > slack) {
            std::ostringstream message;
            message << "the " << name_of(edge) << " chain from " << start << " s spans " << span
                    << " s against a period of " << period
                    << " s (a tap edge is missing or the last tap is not one period on)";
            throw MeasureError(message.str());
        }
        score_chain(chain, edge, result);
        ++chains;
    }

    if (chains == 0)
        throw MeasureError("no complete " + name_of(edge) + " chain through every tap");
    result.chains += chains;
}

}

SpacingResult measure_spacing(const TapEdges& rising, const TapEdges& falling, double from,
                              double data_end)
{
    if (rising.size() < 3 || rising.size() != falling.size())
        throw MeasureError("spacing needs at least three taps");

    SpacingResult result;
    result.worst = -1;
    score_direction(rising, Edge::rising, from, data_end, result);
    score_direction(falling, Edge::falling, from, data_end, result);
    return result;
}

}
