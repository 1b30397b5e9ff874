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
    std::array<double, band_count> search_delay_ps{};
};

struct LockPoint {
    double mhz = 0;
    int band = 0;
    double vc = 0;
    double start_error_ps = 0;
};

// vc levels of a sweep from the top of the window down, on a grid through vsearch
struct Staircase {
    std::vector<double> levels;
    size_t search = 0;
};

std::vector<DelayPoint> read_delay_table(const std::string& path);

DlineResult measure_dline(const std::vector<DelayPoint>& points, const DlineSettings& settings);

std::vector<LockPoint> lock_points(const std::vector<DelayPoint>& points,
                                   const DlineSettings& settings,
                                   const std::vector<double>& frequencies_mhz);

void check_search_rows(const std::vector<DelayPoint>& points, double vsearch, double within);

Staircase make_staircase(const DlineSettings& settings, double step);

std::vector<double> flight_levels(const Staircase& staircase);

}
