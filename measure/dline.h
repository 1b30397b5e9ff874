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

// search races as the circuit runs them: the flight of each band raced at the logic timing of a
// period, the first race (band 2) from rest and the second (band 3 or 1) after a quiet logic cycle
struct RaceRow {
    int band = 0;
    double period_ps = 0;
    double flight_ps = 0;
};

// comment lines starting with # may come before the header
std::vector<RaceRow> read_race_table(const std::string& path);

// two rows for each of bands 1 to 3, at two different periods
void check_race_rows(const std::vector<RaceRow>& rows);

// linear in the period between the band's two rows, held outside them
double race_flight(const std::vector<RaceRow>& rows, int band, double period_ps);

// band 2 first; then 3 if band 2 is faster than the period, else 1; kept if faster, else the
// band below
int race_band(const std::vector<RaceRow>& rows, double period_ps);

// the period equal to the band's race flight; the race finds the band faster than every longer one
double race_crossing(const std::vector<RaceRow>& rows, int band);

// the longest period of the range at which the race picks each band, NAN for a band it never picks
std::array<double, band_count> race_slow_periods(const std::vector<RaceRow>& rows, const Range& range);

std::vector<LockPoint> race_lock_points(const std::vector<DelayPoint>& points,
                                        const std::vector<RaceRow>& races,
                                        const DlineSettings& settings,
                                        const std::vector<double>& frequencies_mhz);

std::vector<BandEdge> race_band_edges(const std::vector<DelayPoint>& points,
                                      const std::vector<RaceRow>& races,
                                      const DlineSettings& settings, const Range& range);

// rows of the line table still to simulate for the lock points of the race's picks: a step at a
// time down each band that the race picks, until its delay passes the slowest period it serves
std::vector<RowRequest> race_plan_rows(const std::vector<DelayPoint>& points,
                                       const std::vector<RaceRow>& races, const TablePlan& plan);

// The loop pulls in only while the kept band's running delay at vsearch exceeds half the period
// by the detector's reset time. Within a band's span the margin shrinks as the period grows, so
// the least lies at a band's slowest period.
struct HalfPeriodMargin {
    double margin_ps = 0;
    double share_pct = 0;
    double mhz = 0;
    int band = 0;
};

HalfPeriodMargin half_period_margin(const std::vector<DelayPoint>& points, const std::vector<RaceRow>& races,
                                    const DlineSettings& settings, const Range& range);

}
