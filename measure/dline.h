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

// times of one band's sweep deck (bench/dline.cir), in seconds
struct SweepPlan {
    double vsearch = 0;
    double vtop = 0;
    double vbottom = 0;
    double start = 0;
    double fill_period = 0;
    int fill_pulses = 0;
    double sweep_start = 0;
    double period = 0;
    int sweep_pulses = 0;
    double search_from = 0;
    double hold_end = 0;
    double top_time = 0;
    double ramp_end = 0;
    double stop = 0;
    double current_from = 0;
    double current_to = 0;
};

// the slowest-flight deck ends at this time, so a slowest flight must be shorter
const double slowest_flight_limit = 30e-9;

SweepPlan plan_sweep(int band, double slowest, double vsearch, double vhigh, double vbottom);

std::vector<DelayPoint> read_delay_table(const std::string& path);

DlineResult measure_dline(const std::vector<DelayPoint>& points, const DlineSettings& settings);

std::vector<LockPoint> lock_points(const std::vector<DelayPoint>& points,
                                   const DlineSettings& settings,
                                   const std::vector<double>& frequencies_mhz);

void check_search_rows(const std::vector<DelayPoint>& points, double vsearch, double within);

Staircase make_staircase(const DlineSettings& settings, double step);

std::vector<double> flight_levels(const Staircase& staircase);

}
