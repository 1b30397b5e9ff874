#include "dline.h"

#include "error.h"
#include "waveform.h"

#include <algorithm>
#include <cmath>
#include <iterator>
#include <sstream>

namespace measure {

namespace {

using Curve = std::vector<DelayPoint>;

struct BandDelays {
    double slowest = 0;
    double fastest = 0;
    double search = 0;

    double low_mhz() const { return 1e6 / slowest; }
    double high_mhz() const { return 1e6 / fastest; }
};

DelayPoint parse_point(const std::vector<std::string>& fields, const std::string& place)
{
    if (fields.size() != 3)
        throw MeasureError(place + "row needs band, vc and delay_ps");

    std::array<double, 3> values{};
    for (size_t i = 0; i < fields.size(); ++i)
        if (!parse_number(fields[i], values[i]))
            throw MeasureError(place + "field '" + fields[i] + "' is not a number");

    if (values[0] < 0 || values[0] >= band_count || std::floor(values[0]) != values[0])
        throw MeasureError(place + "band must be 0 to " + std::to_string(band_count - 1));

    DelayPoint point;
    point.band = static_cast<int>(values[0]);
    point.vc = values[1];
    point.delay_ps = values[2];
    if (point.delay_ps <= 0)
        throw MeasureError(place + "delay must be positive");
    return point;
}

Curve band_curve(const std::vector<DelayPoint>& points, int band)
{
    Curve curve;
    std::copy_if(points.begin(), points.end(), std::back_inserter(curve),
                 [band](const DelayPoint& point) { return point.band == band; });
    std::sort(curve.begin(), curve.end(),
              [](const DelayPoint& a, const DelayPoint& b) { return a.vc < b.vc; });

    const std::string name = "band " + std::to_string(band);
    if (curve.empty())
        throw MeasureError(name + " is missing from the table");
    if (curve.size() < 2)
        throw MeasureError(name + " has fewer than two points");
    for (size_t i = 1; i < curve.size(); ++i)
        if (curve[i].vc <= curve[i - 1].vc || curve[i].delay_ps >= curve[i - 1].delay_ps)
            throw MeasureError(name + ": delay does not fall as vc rises near vc = " +
                               std::to_string(curve[i].vc));
    return curve;
}

double delay_at(const Curve& curve, double vc, int band)
{
    if (vc < curve.front().vc || vc > curve.back().vc) {
        std::ostringstream message;
        message << "vc = " << vc << " V lies outside the sweep of band " << band << " ("
                << curve.front().vc << " to " << curve.back().vc << " V)";
        throw MeasureError(message.str());
    }
    auto upper = std::lower_bound(curve.begin(), curve.end(), vc,
                                  [](const DelayPoint& point, double v) { return point.vc < v; });
    if (upper == curve.begin())
        return upper->delay_ps;
    auto lower = std::prev(upper);
    const double fraction = (vc - lower->vc) / (upper->vc - lower->vc);
    return lower->delay_ps + fraction * (upper->delay_ps - lower->delay_ps);
}

// vc where the band's delay equals the period, interpolated in ln D between the rows around it
double crossing_vc(const Curve& curve, double period_ps)
{
    for (size_t i = 0; i + 1 < curve.size(); ++i) {
        const auto& slow = curve[i];
        const auto& fast = curve[i + 1];
        if (slow.delay_ps >= period_ps && period_ps >= fast.delay_ps) {
            const double fraction = std::log(slow.delay_ps / period_ps) /
                                    std::log(slow.delay_ps / fast.delay_ps);
            return slow.vc + fraction * (fast.vc - slow.vc);
        }
    }
    return NAN;
}

std::string mhz_text(double mhz)
{
    std::ostringstream text;
    text << mhz << " MHz";
    return text.str();
}

double overlap_pct(const BandDelays& fast, const BandDelays& slow)
{
    const double shared = std::min(fast.high_mhz(), slow.high_mhz()) -
                          std::max(fast.low_mhz(), slow.low_mhz());
    const double narrower = std::min(fast.high_mhz() - fast.low_mhz(),
                                     slow.high_mhz() - slow.low_mhz());
    return 100 * shared / narrower;
}

}

std::vector<DelayPoint> read_delay_table(const std::string& path)
{
    const auto lines = read_lines(path);
    if (split_fields(lines.front()) != std::vector<std::string>{"band", "vc", "delay_ps"})
        throw MeasureError(path + ": header must be 'band vc delay_ps'");

    std::vector<DelayPoint> points;
    for (size_t line = 1; line < lines.size(); ++line) {
        const auto place = path + ":" + std::to_string(line + 1) + ": ";
        points.push_back(parse_point(split_fields(lines[line]), place));
    }
    return points;
}

DlineResult measure_dline(const std::vector<DelayPoint>& points, const DlineSettings& settings)
{
    if (settings.vlow >= settings.vhigh)
        throw MeasureError("vlow must lie below vhigh");

    std::array<BandDelays, band_count> bands;
    for (int b = 0; b < band_count; ++b) {
        const auto curve = band_curve(points, b);
        bands[b].slowest = delay_at(curve, settings.vlow, b);
        bands[b].fastest = delay_at(curve, settings.vhigh, b);
        bands[b].search = delay_at(curve, settings.vsearch, b);
    }

    DlineResult result;
    result.fmax_mhz = bands[0].high_mhz();
    result.fmin_mhz = bands[0].low_mhz();
    for (const auto& band : bands) {
        result.fmax_mhz = std::max(result.fmax_mhz, band.high_mhz());
        result.fmin_mhz = std::min(result.fmin_mhz, band.low_mhz());
    }

    result.overlap_pct = INFINITY;
    for (int b = 0; b + 1 < band_count; ++b) {
        const double overlap = overlap_pct(bands[b], bands[b + 1]);
        if (overlap < result.overlap_pct) {
            result.overlap_pct = overlap;
            result.overlap_pair = b;
        }
    }

    result.margin_least_pct = INFINITY;
    for (int b = 0; b < band_count; ++b) {
        const auto& band = bands[b];
        result.search_delay_ps[b] = band.search;
        result.margin_fast_pct[b] = 100 * (band.search - band.fastest) / band.search;
        result.margin_least_pct = std::min(result.margin_least_pct, result.margin_fast_pct[b]);
        if (b + 1 == band_count)
            continue;
        const double next_search = bands[b + 1].search;
        result.margin_slow_pct[b] = 100 * (band.slowest - next_search) / next_search;
        result.margin_least_pct = std::min(result.margin_least_pct, result.margin_slow_pct[b]);
    }
    return result;
}

std::vector<LockPoint> lock_points(const std::vector<DelayPoint>& points,
                                   const DlineSettings& settings,
                                   const std::vector<double>& frequencies_mhz)
{
    std::array<Curve, band_count> curves;
    std::array<double, band_count> search{};
    for (int b = 0; b < band_count; ++b) {
        curves[b] = band_curve(points, b);
        search[b] = delay_at(curves[b], settings.vsearch, b);
    }

    std::vector<LockPoint> locks;
    for (double mhz : frequencies_mhz) {
        if (!(mhz > 0))
            throw MeasureError("frequency " + mhz_text(mhz) + " is not positive");
        const double period_ps = 1e6 / mhz;

        // the search takes the slowest band that is still faster than the period at vsearch
        int band = -1;
        for (int b = 0; b < band_count; ++b)
            if (search[b] < period_ps && (band < 0 || search[b] > search[band]))
                band = b;
        if (band < 0) {
            std::ostringstream message;
            message << "at " << mhz_text(mhz) << " the period of " << period_ps
                    << " ps is shorter than every band's delay at vsearch";
            throw MeasureError(message.str());
        }

        const double vc = crossing_vc(curves[band], period_ps);
        if (!(vc >= settings.vlow)) {
            std::ostringstream message;
            message << "at " << mhz_text(mhz) << " band " << band << " does not reach the period of "
                    << period_ps << " ps above vlow = " << settings.vlow << " V";
            throw MeasureError(message.str());
        }

        LockPoint lock;
        lock.mhz = mhz;
        lock.band = band;
        lock.vc = vc;
        lock.start_error_ps = period_ps - search[band];
        locks.push_back(lock);
    }
    return locks;
}

void check_search_rows(const std::vector<DelayPoint>& points, double vsearch, double within)
{
    for (int b = 0; b < band_count; ++b) {
        const bool found = std::any_of(points.begin(), points.end(), [&](const DelayPoint& point) {
            return point.band == b && std::abs(point.vc - vsearch) <= within;
        });
        if (!found) {
            std::ostringstream message;
            message << "band " << b << " has no row within " << within << " V of vsearch = "
                    << vsearch << " V";
            throw MeasureError(message.str());
        }
    }
}

Staircase make_staircase(const DlineSettings& settings, double step)
{
    if (!(step > 0))
        throw MeasureError("the vc step must be positive");
    if (!(settings.vlow < settings.vsearch && settings.vsearch < settings.vhigh))
        throw MeasureError("vsearch must lie between vlow and vhigh");

    // The end levels lie 1 mV outside the window, so that the window's edges fall between
    // measured rows, and at least half a step beyond the last level of the grid.
    const double margin = 1e-3;
    const double slack = 1e-9;
    const double above = std::floor((settings.vhigh + margin - settings.vsearch) / step + slack);
    const double below = std::floor((settings.vsearch - settings.vlow + margin) / step + slack);
    if (above + below > 10000)
        throw MeasureError("more than 10000 levels in the sweep");

    Staircase staircase;
    auto& levels = staircase.levels;
    levels.push_back(std::max(settings.vhigh + margin, settings.vsearch + (above + 0.5) * step));
    for (int k = static_cast<int>(above); k >= 1; --k)
        levels.push_back(settings.vsearch + k * step);
    staircase.search = levels.size();
    levels.push_back(settings.vsearch);
    for (int k = 1; k <= static_cast<int>(below); ++k)
        levels.push_back(settings.vsearch - k * step);
    levels.push_back(std::min(settings.vlow - margin, settings.vsearch - (below + 0.5) * step));
    return staircase;
}

// The first flight after the operating point fills the line and is not counted, and vsearch
// is held for a second flight to show that the first had settled.
std::vector<double> flight_levels(const Staircase& staircase)
{
    std::vector<double> flights = {staircase.levels.front()};
    for (size_t i = 0; i < staircase.levels.size(); ++i) {
        flights.push_back(staircase.levels[i]);
        if (i == staircase.search)
            flights.push_back(staircase.levels[i]);
    }
    return flights;
}

SweepPlan plan_sweep(int band, double slowest, double vsearch, double vhigh, double vbottom)
{
    if (band < 0 || band >= band_count)
        throw MeasureError("sweep plan: band " + std::to_string(band) + " is not 0 to 3");
    if (!(vbottom < vsearch))
        throw MeasureError("sweep plan: the ramp's bottom is not below vsearch");
    if (!(slowest > 0 && slowest < slowest_flight_limit))
        throw MeasureError("sweep plan: the slowest flight is not between 0 and 30 ns");

    SweepPlan plan;
    plan.vsearch = vsearch;
    plan.vtop = vhigh + 0.08;
    plan.vbottom = vbottom;

    // A reference pulse shorter than about three stage delays dies in the line at the bottom of the
    // sweep, so the period of the sweep grows with the slowest flight.
    plan.period = std::max(500e-12 * std::pow(1.3, band), 0.75 * slowest);
    plan.fill_period = band == 0 ? 833.333e-12 : plan.period;

    // The slowest flight, from a reference edge to ph8 at the bottom of the sweep, fills the line
    // before the hold flights start and sets how long the run goes on after the last launch.
    // 10% and 100 ps cover the lag of vc and of the bias nets behind the sweep.
    const double longest = 1.1 * slowest + 100e-12;
    plan.start = 300e-12;
    plan.search_from = plan.start + longest;
    plan.hold_end = plan.search_from + longest + 2 * plan.fill_period;
    plan.top_time = plan.hold_end + plan.period;
    plan.ramp_end = plan.top_time + 13 * plan.period;
    plan.stop = plan.ramp_end + longest;

    // reference pulses at the fill period up to the end of the hold, then at the sweep period
    double t = plan.start;
    while (t < plan.hold_end) {
        ++plan.fill_pulses;
        t += plan.fill_period;
    }
    plan.sweep_start = t;
    while (t < plan.ramp_end) {
        ++plan.sweep_pulses;
        t += plan.period;
    }
    plan.current_from = plan.hold_end - 2 * plan.fill_period;
    plan.current_to = plan.hold_end;
    return plan;
}

}
