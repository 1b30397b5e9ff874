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

std::string flight_name(size_t k)
{
    return "flight " + std::to_string(k + 1);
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

double largest_excursion(const std::vector<double>& time, const std::vector<double>& value,
                         double start, double stop, double level)
{
    if (time.size() < 2 || !(stop > start) || start < time.front() || stop > time.back())
        throw MeasureError("excursion window lies outside the record");

    size_t i = std::upper_bound(time.begin(), time.end(), start) - time.begin() - 1;
    double largest = std::abs(value_in_segment(time, value, i, start) - level);
    for (++i; i < time.size() && time[i] < stop; ++i)
        largest = std::max(largest, std::abs(value[i] - level));
    i = std::min<size_t>(i, time.size() - 1) - 1;
    return std::max(largest, std::abs(value_in_segment(time, value, i, stop) - level));
}

// Every flight of the sweep must arrive before the next is launched, and the first, which
// follows the operating point, is not counted. Flights at one level make one row.
std::vector<DelayPoint> sweep_rows(const std::vector<double>& time,
                                   const std::vector<double>& control,
                                   const std::vector<double>& launch,
                                   const std::vector<double>& arrival,
                                   const std::vector<double>& levels, int band,
                                   const SweepLimits& limits)
{
    const size_t count = levels.size();
    if (count < 2)
        throw MeasureError("a sweep needs at least two flights");
    if (launch.size() != count || arrival.size() != count) {
        std::ostringstream message;
        message << launch.size() << " launch and " << arrival.size() << " arrival edges against "
                << count << " flights in the sweep";
        throw MeasureError(message.str());
    }
    for (size_t k = 0; k < count; ++k) {
        if (arrival[k] <= launch[k])
            throw MeasureError(flight_name(k) + " arrives before its launch");
        if (k + 1 < count && launch[k + 1] <= arrival[k])
            throw MeasureError(flight_name(k + 1) + " is launched before " + flight_name(k) +
                               " arrives");
    }

    std::vector<DelayPoint> rows;
    for (size_t first = 1; first < count;) {
        size_t end = first;
        while (end < count && levels[end] == levels[first])
            ++end;

        double vc_sum = 0;
        double delay_sum = 0;
        double shortest = INFINITY;
        double longest = 0;
        for (size_t k = first; k < end; ++k) {
            std::ostringstream where;
            where << flight_name(k) << " at vc = " << levels[k] << " V";
            const double gap = launch[k] - arrival[k - 1];
            if (gap < limits.settle) {
                std::ostringstream message;
                message << where.str() << " is launched " << gap * 1e12
                        << " ps after the last arrival, short of " << limits.settle * 1e12 << " ps";
                throw MeasureError(message.str());
            }
            const double excursion =
                largest_excursion(time, control, launch[k], arrival[k], levels[k]);
            if (excursion > limits.flat) {
                std::ostringstream message;
                message << where.str() << ": the control is " << excursion * 1e3
                        << " mV off its level, more than " << limits.flat * 1e3 << " mV";
                throw MeasureError(message.str());
            }
            const double delay_ps = (arrival[k] - launch[k]) * 1e12;
            vc_sum += time_average(time, control, launch[k], arrival[k]);
            delay_sum += delay_ps;
            shortest = std::min(shortest, delay_ps);
            longest = std::max(longest, delay_ps);
        }
        const double flights = static_cast<double>(end - first);
        const double delay_ps = delay_sum / flights;
        if (longest - shortest > limits.spread * delay_ps) {
            std::ostringstream message;
            message << "the flights at vc = " << levels[first] << " V differ by "
                    << longest - shortest << " ps, more than " << limits.spread * 100
                    << "% of " << delay_ps << " ps";
            throw MeasureError(message.str());
        }
        rows.push_back({band, vc_sum / flights, delay_ps});
        first = end;
    }

    std::sort(rows.begin(), rows.end(),
              [](const DelayPoint& a, const DelayPoint& b) { return a.vc < b.vc; });
    return rows;
}

}
