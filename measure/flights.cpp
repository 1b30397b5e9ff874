#include "flights.h"

#include "error.h"

#include <algorithm>
#include <cmath>
#include <sstream>
#include <string>

namespace measure {

namespace {

double value_in_segment(const std::vector<double>& time, const std::vector<double>& value,
                        size_t i, double t)
{
    const double length = time[i + 1] - time[i];
    if (length == 0)
        return value[i + 1];
    const double fraction = (t - time[i]) / length;
    return value[i] + fraction * (value[i + 1] - value[i]);
}

}

std::vector<Flight> pair_flights(const std::vector<double>& launch,
                                 const std::vector<double>& arrival)
{
    if (arrival.size() > launch.size())
        throw MeasureError(std::to_string(arrival.size()) + " arrival edges against " +
                           std::to_string(launch.size()) + " launch edges");

    // one launch may still be in the line when the record ends, and it is dropped
    if (launch.size() - arrival.size() > 1)
        throw MeasureError(std::to_string(launch.size() - arrival.size()) +
                           " launch edges have no arrival, at most one may");

    std::vector<Flight> flights;
    for (size_t k = 0; k < arrival.size(); ++k) {
        if (arrival[k] <= launch[k]) {
            std::ostringstream message;
            message << "arrival edge " << k + 1 << " at " << arrival[k]
                    << " s does not follow its launch edge at " << launch[k] << " s";
            throw MeasureError(message.str());
        }
        Flight flight;
        flight.launch = launch[k];
        flight.arrival = arrival[k];
        flights.push_back(flight);
    }
    return flights;
}

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double stop)
{
    if (time.size() < 2 || !(stop > start) || start < time.front() || stop > time.back())
        throw MeasureError("averaging window lies outside the record");

    size_t i = std::upper_bound(time.begin(), time.end(), start) - time.begin() - 1;
    double t = start;
    double v = value_in_segment(time, value, i, start);
    double area = 0;
    while (true) {
        const double next_t = std::min(time[i + 1], stop);
        const double next_v = value_in_segment(time, value, i, next_t);
        area += (v + next_v) / 2 * (next_t - t);
        if (next_t >= stop)
            break;
        t = next_t;
        v = next_v;
        ++i;
    }
    return area / (stop - start);
}

std::vector<Flight> measure_flights(const std::vector<double>& time,
                                    const std::vector<double>& control,
                                    const std::vector<double>& launch,
                                    const std::vector<double>& arrival, double from)
{
    std::vector<Flight> kept;
    for (auto flight : pair_flights(launch, arrival)) {
        if (flight.launch < from)
            continue;
        flight.control = time_average(time, control, flight.launch, flight.arrival);
        kept.push_back(flight);
    }

    if (kept.empty()) {
        std::ostringstream message;
        message << "no complete flight launches at or after " << from << " s";
        throw MeasureError(message.str());
    }
    return kept;
}

}
