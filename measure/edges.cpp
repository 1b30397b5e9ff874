#include "edges.h"

#include "error.h"

#include <algorithm>
#include <cmath>
#include <sstream>

namespace measure {

namespace {

const double interval_tolerance = 0.5;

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

        // a repeated time point that steps across the threshold places the edge on that point
        const double length = time[i] - time[i - 1];
        if (length == 0) {
            edges.push_back(time[i]);
            continue;
        }
        const double fraction = (threshold - value[i - 1]) / (value[i] - value[i - 1]);
        edges.push_back(time[i - 1] + fraction * length);
    }
    return edges;
}

std::vector<double> at_or_after(const std::vector<double>& edges, double start)
{
    return {std::lower_bound(edges.begin(), edges.end(), start), edges.end()};
}

double median_interval(const std::vector<double>& edges)
{
    if (edges.size() < 2)
        throw MeasureError("fewer than two edges, no period");

    std::vector<double> intervals;
    for (size_t k = 1; k < edges.size(); ++k)
        intervals.push_back(edges[k] - edges[k - 1]);
    std::sort(intervals.begin(), intervals.end());
    const size_t middle = intervals.size() / 2;
    if (intervals.size() % 2)
        return intervals[middle];
    return (intervals[middle - 1] + intervals[middle]) / 2;
}

double pulse_width(const std::vector<double>& time, const std::vector<double>& value, double threshold,
                   double from, double to)
{
    if (!(from < to))
        throw MeasureError("the pulse's window must end after it starts");
    if (time.size() < 2 || time.back() < from)
        throw MeasureError("the waveform ends before the pulse's window");

    auto inside = [&](Edge edge) {
        std::vector<double> found;
        for (double t : crossings(time, value, threshold, edge))
            if (t >= from && t < to)
                found.push_back(t);
        return found;
    };
    const auto rises = inside(Edge::rising);
    const auto falls = inside(Edge::falling);
    std::ostringstream window;
    window << from << " s to " << to << " s";
    if (rises.size() != 1 || falls.size() != 1)
        throw MeasureError(std::to_string(rises.size()) + " rising and " + std::to_string(falls.size()) +
                           " falling crossings from " + window.str() + ", not one pulse");
    if (falls.front() <= rises.front())
        throw MeasureError("the signal falls before it rises from " + window.str() + ", a low pulse");
    return falls.front() - rises.front();
}

void check_intervals(const std::vector<double>& edges, double period, const std::string& train)
{
    for (size_t k = 1; k < edges.size(); ++k) {
        const double interval = edges[k] - edges[k - 1];
        if (std::abs(interval - period) <= interval_tolerance * period)
            continue;
        std::ostringstream message;
        message << train << " edges at " << edges[k - 1] << " s and " << edges[k] << " s are "
                << interval << " s apart against a period of " << period
                << " s (missing or extra edge)";
        throw MeasureError(message.str());
    }
}

}
