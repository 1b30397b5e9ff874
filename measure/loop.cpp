#include "loop.h"

#include "edges.h"
#include "error.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <numeric>
#include <sstream>

namespace measure {

namespace {

double nearest_offset(const std::vector<double>& edges, double time)
{
    auto after = std::lower_bound(edges.begin(), edges.end(), time);
    double best = INFINITY;
    if (after != edges.end())
        best = *after - time;
    if (after != edges.begin() && std::abs(*std::prev(after) - time) < std::abs(best))
        best = *std::prev(after) - time;
    return best;
}

double local_period(const std::vector<double>& edges, size_t k)
{
    if (k + 1 < edges.size())
        return edges[k + 1] - edges[k];
    return edges[k] - edges[k - 1];
}

int settle_index(const std::vector<double>& errors, double final_phase, double band)
{
    int k = static_cast<int>(errors.size());
    while (k > 0 && std::abs(errors[k - 1] - final_phase) <= band)
        --k;
    return k;
}

}

std::vector<double> phase_errors(const std::vector<double>& reference,
                                 const std::vector<double>& feedback,
                                 const LoopSettings& settings, int& paired)
{
    const auto cycles = at_or_after(reference, settings.release);
    if (cycles.size() < 2)
        throw MeasureError("fewer than two reference edges after the release");

    std::vector<double> errors;
    paired = 0;
    for (size_t k = 0; k < cycles.size(); ++k) {
        const double period = local_period(cycles, k);

        // the pairing window of the last edges can run past the data, which would pick the previous feedback edge
        if (cycles[k] + period / 2 > settings.data_end)
            break;

        const double error = nearest_offset(feedback, cycles[k]);
        if (std::abs(error) > period) {
            std::ostringstream message;
            message << "no feedback edge within a period of the reference edge at " << cycles[k]
                    << " s (cycle " << k << ")";
            throw MeasureError(message.str());
        }
        if (std::abs(error) <= period / 2)
            ++paired;
        errors.push_back(error);
    }
    return errors;
}

LoopResult measure_loop(const std::vector<double>& reference, const std::vector<double>& feedback,
                        const LoopSettings& settings)
{
    if (settings.window < 1)
        throw MeasureError("window must be at least one cycle");

    LoopResult result;
    result.errors = phase_errors(reference, feedback, settings, result.paired);
    const auto& errors = result.errors;
    const int count = static_cast<int>(errors.size());
    if (count < settings.window + 1)
        throw MeasureError("only " + std::to_string(count) + " cycles, need " +
                           std::to_string(settings.window + 1));

    const auto first = errors.end() - settings.window;
    const auto extremes = std::minmax_element(first, errors.end());
    result.final_phase = std::accumulate(first, errors.end(), 0.0) / settings.window;
    result.start_error = std::abs(errors.front());
    result.static_phase = std::abs(result.final_phase);
    result.ripple = *extremes.second - *extremes.first;
    result.settle_cycles = settle_index(errors, result.final_phase, settings.band);
    result.settled = result.settle_cycles <= count - settings.window;
    return result;
}

}
