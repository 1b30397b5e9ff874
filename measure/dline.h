#pragma once

#include <array>
#include <cmath>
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
    // a lock point must fall between rows at most this far apart
    double row_gap = INFINITY;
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

std::vector<DelayPoint> read_delay_table(const std::string& path);

DlineResult measure_dline(const std::vector<DelayPoint>& points, const DlineSettings& settings);

std::vector<LockPoint> lock_points(const std::vector<DelayPoint>& points,
                                   const DlineSettings& settings,
                                   const std::vector<double>& frequencies_mhz);

// the slowest lock point that the search leaves in a band, where it hands over to the next
struct BandEdge {
    int band = 0;
    double mhz = 0;
    double vc = 0;
};

struct Range {
    double slowest_mhz = 600;
    double fastest_mhz = 1200;
};

std::vector<BandEdge> band_edges(const std::vector<DelayPoint>& points, const DlineSettings& settings,
                                 const Range& range);

// rows of the line table still to simulate: vsearch and vhigh in every band, then a step at a
// time down each band in use until its delay passes its slowest lock point by margin
struct TablePlan {
    double vsearch = 0;
    double vhigh = 0;
    double step = 0.02;
    double vfloor = 0;
    double margin = 0.05;
    Range range;
};

struct RowRequest {
    int band = 0;
    double vc = 0;
};

std::vector<RowRequest> plan_rows(const std::vector<DelayPoint>& points, const TablePlan& plan);

// the short deck against the whole line: rows of band, vc and the two delays
struct Agreement {
    int band = 0;
    double vc = 0;
    double short_ps = 0;
    double whole_ps = 0;

    double error_pct() const { return 100 * (short_ps / whole_ps - 1); }
};

std::vector<Agreement> read_agreement(const std::string& path);

const Agreement& worst_agreement(const std::vector<Agreement>& rows);

// cp_cmp's trips, nominal and with one device's threshold moved at a time
struct TripRow {
    std::string device;
    double shift = 0;
    double low = 0;
    double high = 0;
};

struct Comparator {
    double low = 0;
    double high = 0;
    double hysteresis = 0;
    double sigma = 0;
    double floor = 0;
};

std::vector<TripRow> read_trips(const std::string& path);

Comparator comparator_floor(const std::vector<TripRow>& rows, double vref, double sigma);

void check_search_rows(const std::vector<DelayPoint>& points, double vsearch, double within);

}
