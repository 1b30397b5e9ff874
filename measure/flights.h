#pragma once

#include "dline.h"

#include <vector>

namespace measure {

struct Flight {
    double launch = 0;
    double arrival = 0;
    double control = 0;

    double delay() const { return arrival - launch; }
};

std::vector<Flight> pair_flights(const std::vector<double>& launch,
                                 const std::vector<double>& arrival);

double time_average(const std::vector<double>& time, const std::vector<double>& value,
                    double start, double stop);

std::vector<Flight> measure_flights(const std::vector<double>& time,
                                    const std::vector<double>& control,
                                    const std::vector<double>& launch,
                                    const std::vector<double>& arrival, double from);

}
