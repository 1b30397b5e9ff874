#pragma once

#include <array>
#include <string>
#include <vector>

namespace measure {

const int band_count = 4;

struct DelayPoint {
    int band = 0;
    double vc = 0;
    double delay_ps = 0;
};

struct DlineSettings {
    double vsearch = 0;
    double vlow = 0;
    double vhigh = 0;
};

struct DlineResult {
    double fmax_mhz = 0;
    double fmin_mhz = 0;
    double overlap_pct = 0;
    int overlap_pair = 0;
    std::array<double, band_count> margin_fast_pct{};
    std::array<double, band_count - 1> margin_slow_pct{};
    double margin_least_pct = 0;
};

std::vector<DelayPoint> read_delay_table(const std::string& path);

DlineResult measure_dline(const std::vector<DelayPoint>& points, const DlineSettings& settings);

}
