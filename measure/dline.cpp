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
        message << "vc = " << vc << " V lies outside the table of band " << band << " ("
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
double crossing_vc(const Curve& curve, double period_ps, double row_gap)
{
    for (size_t i = 0; i + 1 < curve.size(); ++i) {
        const auto& slow = curve[i];
        const auto& fast = curve[i + 1];
        if (slow.delay_ps >= period_ps && period_ps >= fast.delay_ps) {
            if (fast.vc - slow.vc > row_gap * (1 + 1e-6)) {
                std::ostringstream message;
                message << "band " << slow.band << " reaches " << period_ps << " ps between rows at "
                        << slow.vc << " and " << fast.vc << " V, more than " << row_gap
                        << " V apart";
                throw MeasureError(message.str());
            }
            const double fraction = std::log(slow.delay_ps / period_ps) /
                                    std::log(slow.delay_ps / fast.delay_ps);
            return slow.vc + fraction * (fast.vc - slow.vc);
        }
    }
    return NAN;
}

// The search keeps a band for periods from its delay at vsearch up to that of the next slower
// band, so its slowest lock point is at the shorter of that and the slowest period. NAN for a
// band that no period of the range selects.
double slowest_lock_period(const std::array<double, band_count>& search, int band, const Range& range)
{
    const double slowest_ps = 1e6 / range.slowest_mhz;
    const double fastest_ps = 1e6 / range.fastest_mhz;
    double handover_ps = INFINITY;
    for (double delay : search)
        if (delay > search[band])
            handover_ps = std::min(handover_ps, delay);
    if (search[band] >= slowest_ps || handover_ps < fastest_ps)
        return NAN;
    return std::min(handover_ps, slowest_ps);
}

void check_range(const Range& range)
{
    if (!(range.fastest_mhz > range.slowest_mhz && range.slowest_mhz > 0))
        throw MeasureError("the range needs 0 < slowest < fastest");
}

bool same_level(double a, double b)
{
    return std::abs(a - b) < 0.5e-3;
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

        const double vc = crossing_vc(curves[band], period_ps, settings.row_gap);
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

std::vector<BandEdge> band_edges(const std::vector<DelayPoint>& points, const DlineSettings& settings,
                                 const Range& range)
{
    check_range(range);
    std::array<Curve, band_count> curves;
    std::array<double, band_count> search{};
    for (int b = 0; b < band_count; ++b) {
        curves[b] = band_curve(points, b);
        search[b] = delay_at(curves[b], settings.vsearch, b);
    }

    std::vector<BandEdge> edges;
    for (int b = 0; b < band_count; ++b) {
        const double period_ps = slowest_lock_period(search, b, range);
        if (std::isnan(period_ps))
            continue;
        const double vc = crossing_vc(curves[b], period_ps, settings.row_gap);
        if (!(vc >= settings.vlow)) {
            std::ostringstream message;
            message << "band " << b << " does not reach its slowest lock point of " << period_ps
                    << " ps within the table";
            throw MeasureError(message.str());
        }
        edges.push_back({b, 1e6 / period_ps, vc});
    }
    if (edges.empty())
        throw MeasureError("no band serves the range");
    return edges;
}

std::vector<RowRequest> plan_rows(const std::vector<DelayPoint>& points, const TablePlan& plan)
{
    check_range(plan.range);
    if (!(plan.step > 0) || !(plan.margin >= 0) || !(plan.vfloor < plan.vsearch) ||
        !(plan.vhigh > plan.vsearch + plan.step / 2))
        throw MeasureError("table plan needs a positive step and margin, vfloor under vsearch and vhigh "
                           "over it");

    // vsearch and vhigh first, in every band
    std::vector<RowRequest> requests;
    std::array<double, band_count> search{};
    for (int b = 0; b < band_count; ++b) {
        bool at_search = false;
        bool above = false;
        for (const auto& point : points) {
            if (point.band != b)
                continue;
            if (same_level(point.vc, plan.vsearch)) {
                at_search = true;
                search[b] = point.delay_ps;
            }
            above = above || same_level(point.vc, plan.vhigh);
        }
        if (!at_search)
            requests.push_back({b, plan.vsearch});
        if (!above)
            requests.push_back({b, plan.vhigh});
    }
    if (!requests.empty())
        return requests;

    for (int b = 0; b < band_count; ++b) {
        const double period_ps = slowest_lock_period(search, b, plan.range);
        if (std::isnan(period_ps))
            continue;
        const auto curve = band_curve(points, b);
        const auto& lowest = curve.front();
        if (lowest.delay_ps >= (1 + plan.margin) * period_ps)
            continue;
        const double vc = lowest.vc - plan.step;
        if (vc < plan.vfloor) {
            std::ostringstream message;
            message << "band " << b << " is " << lowest.delay_ps << " ps at " << lowest.vc
                    << " V, short of " << (1 + plan.margin) * period_ps << " ps above vfloor = "
                    << plan.vfloor << " V";
            throw MeasureError(message.str());
        }
        requests.push_back({b, vc});
    }
    return requests;
}

std::vector<Agreement> read_agreement(const std::string& path)
{
    const auto lines = read_lines(path);
    if (split_fields(lines.front()) != std::vector<std::string>{"band", "vc", "short_ps", "whole_ps"})
        throw MeasureError(path + ": header must be 'band vc short_ps whole_ps'");

    std::vector<Agreement> rows;
    for (size_t line = 1; line < lines.size(); ++line) {
        const auto place = path + ":" + std::to_string(line + 1) + ": ";
        const auto fields = split_fields(lines[line]);
        if (fields.size() != 4)
            throw MeasureError(place + "row needs band, vc, short_ps and whole_ps");
        std::array<double, 4> values{};
        for (size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], values[i]))
                throw MeasureError(place + "field '" + fields[i] + "' is not a number");
        if (values[0] < 0 || values[0] >= band_count || std::floor(values[0]) != values[0])
            throw MeasureError(place + "band must be 0 to " + std::to_string(band_count - 1));
        if (!(values[2] > 0 && values[3] > 0))
            throw MeasureError(place + "delays must be positive");
        rows.push_back({static_cast<int>(values[0]), values[1], values[2], values[3]});
    }
    if (rows.empty())
        throw MeasureError(path + ": no rows");
    return rows;
}

const Agreement& worst_agreement(const std::vector<Agreement>& rows)
{
    if (rows.empty())
        throw MeasureError("no rows to compare");
    const Agreement* worst = &rows.front();
    for (const auto& row : rows)
        if (std::abs(row.error_pct()) > std::abs(worst->error_pct()))
            worst = &row;
    return *worst;
}

std::vector<TripRow> read_trips(const std::string& path)
{
    const auto lines = read_lines(path);
    if (split_fields(lines.front()) != std::vector<std::string>{"device", "shift_v", "low_v", "high_v"})
        throw MeasureError(path + ": header must be 'device shift_v low_v high_v'");

    std::vector<TripRow> rows;
    for (size_t line = 1; line < lines.size(); ++line) {
        const auto place = path + ":" + std::to_string(line + 1) + ": ";
        const auto fields = split_fields(lines[line]);
        if (fields.size() != 4)
            throw MeasureError(place + "row needs device, shift_v, low_v and high_v");
        TripRow row;
        row.device = fields[0];
        if (!parse_number(fields[1], row.shift) || !parse_number(fields[2], row.low) ||
            !parse_number(fields[3], row.high))
            throw MeasureError(place + "shift or trip is not a number");
        if (!(row.high > row.low))
            throw MeasureError(place + "the upper trip must lie above the lower");
        rows.push_back(row);
    }
    return rows;
}

// The first row is the nominal comparator. Each further row moves one device's threshold, and
// the shift of the trips' centre, scaled to one sigma of that device, is its part of the offset.
// The parts add as a root sum of squares.
Comparator comparator_floor(const std::vector<TripRow>& rows, double vref, double sigma)
{
    if (!(sigma > 0))
        throw MeasureError("sigma must be positive");
    if (rows.size() < 2 || rows.front().device != "nominal" || rows.front().shift != 0)
        throw MeasureError("trips need the nominal row first, with no shift, and at least one device");

    // One device's sigma cannot move the trips by ten sigma, so such a row is a broken run.
    const auto& nominal = rows.front();
    const double centre = (nominal.low + nominal.high) / 2;
    double sum = 0;
    for (size_t i = 1; i < rows.size(); ++i) {
        const auto& row = rows[i];
        if (row.device == "nominal" || row.shift == 0)
            throw MeasureError("row " + std::to_string(i + 1) + " moves no device");
        for (size_t j = 1; j < i; ++j)
            if (rows[j].device == row.device)
                throw MeasureError("device " + row.device + " is listed twice");
        const double part = ((row.low + row.high) / 2 - centre) * sigma / std::abs(row.shift);
        if (std::abs(part) > 10 * sigma)
            throw MeasureError("device " + row.device + " moves the trips by more than ten sigma");
        sum += part * part;
    }

    Comparator result;
    result.low = nominal.low;
    result.high = nominal.high;
    result.hysteresis = nominal.high - nominal.low;
    result.sigma = std::sqrt(sum);
    result.floor = vref + result.hysteresis / 2 + 3 * result.sigma;
    return result;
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

namespace {

const int first_race_band = 2;

std::array<RaceRow, 2> race_pair(const std::vector<RaceRow>& rows, int band)
{
    std::vector<RaceRow> pair;
    std::copy_if(rows.begin(), rows.end(), std::back_inserter(pair),
                 [band](const RaceRow& row) { return row.band == band; });
    if (pair.size() != 2)
        throw MeasureError("the race table needs two rows of band " + std::to_string(band) + ", not " +
                           std::to_string(pair.size()));
    if (pair[0].period_ps > pair[1].period_ps)
        std::swap(pair[0], pair[1]);
    if (!(pair[1].period_ps - pair[0].period_ps > 1e-3))
        throw MeasureError("the two races of band " + std::to_string(band) + " share a period");
    return {pair[0], pair[1]};
}

double race_slope(const std::array<RaceRow, 2>& pair)
{
    return (pair[1].flight_ps - pair[0].flight_ps) / (pair[1].period_ps - pair[0].period_ps);
}

bool race_faster(const std::vector<RaceRow>& rows, int band, double period_ps)
{
    return race_flight(rows, band, period_ps) < period_ps;
}

}

std::vector<RaceRow> read_race_table(const std::string& path)
{
    const auto lines = read_lines(path);
    size_t header = 0;
    while (header < lines.size() && !lines[header].empty() && lines[header][0] == '#')
        ++header;
    if (header == lines.size() ||
        split_fields(lines[header]) != std::vector<std::string>{"band", "period_ps", "flight_ps"})
        throw MeasureError(path + ": header must be 'band period_ps flight_ps'");

    std::vector<RaceRow> rows;
    for (size_t line = header + 1; line < lines.size(); ++line) {
        const auto place = path + ":" + std::to_string(line + 1) + ": ";
        const auto fields = split_fields(lines[line]);
        if (fields.size() != 3)
            throw MeasureError(place + "row needs band, period_ps and flight_ps");
        std::array<double, 3> values{};
        for (size_t i = 0; i < fields.size(); ++i)
            if (!parse_number(fields[i], values[i]))
                throw MeasureError(place + "field '" + fields[i] + "' is not a number");
        if (values[0] < 1 || values[0] >= band_count || std::floor(values[0]) != values[0])
            throw MeasureError(place + "a raced band is 1 to " + std::to_string(band_count - 1));
        if (!(values[1] > 0 && values[2] > 0))
            throw MeasureError(place + "period and flight must be positive");
        rows.push_back({static_cast<int>(values[0]), values[1], values[2]});
    }
    check_race_rows(rows);
    return rows;
}

void check_race_rows(const std::vector<RaceRow>& rows)
{
    for (int b = 1; b < band_count; ++b)
        if (race_slope(race_pair(rows, b)) >= 1)
            throw MeasureError("band " + std::to_string(b) +
                               "'s race flight grows as fast as the period or faster");
}

double race_flight(const std::vector<RaceRow>& rows, int band, double period_ps)
{
    const auto pair = race_pair(rows, band);
    if (period_ps <= pair[0].period_ps)
        return pair[0].flight_ps;
    if (period_ps >= pair[1].period_ps)
        return pair[1].flight_ps;
    return pair[0].flight_ps + race_slope(pair) * (period_ps - pair[0].period_ps);
}

int race_band(const std::vector<RaceRow>& rows, double period_ps)
{
    if (!(period_ps > 0))
        throw MeasureError("the period must be positive");
    if (race_faster(rows, first_race_band, period_ps))
        return race_faster(rows, 3, period_ps) ? 3 : 2;
    return race_faster(rows, 1, period_ps) ? 1 : 0;
}

double race_crossing(const std::vector<RaceRow>& rows, int band)
{
    const auto pair = race_pair(rows, band);
    const double slope = race_slope(pair);
    if (slope >= 1)
        throw MeasureError("band " + std::to_string(band) +
                           "'s race flight grows as fast as the period or faster");
    if (pair[0].flight_ps <= pair[0].period_ps)
        return pair[0].flight_ps;
    if (pair[1].flight_ps >= pair[1].period_ps)
        return pair[1].flight_ps;
    return (pair[0].flight_ps - slope * pair[0].period_ps) / (1 - slope);
}

// The pick rises with the period, and each band holds a span open at its fast end and closed at
// its slow end, where its own race, or band 2's, ties with the period. So every slow end is a
// crossing or the range's slowest period.
std::array<double, band_count> race_slow_periods(const std::vector<RaceRow>& rows, const Range& range)
{
    check_range(range);
    const double fastest_ps = 1e6 / range.fastest_mhz;
    const double slowest_ps = 1e6 / range.slowest_mhz;
    std::vector<double> ends = {slowest_ps};
    for (int b = 1; b < band_count; ++b) {
        const double crossing = race_crossing(rows, b);
        if (crossing >= fastest_ps && crossing <= slowest_ps)
            ends.push_back(crossing);
    }

    std::array<double, band_count> slow{};
    slow.fill(NAN);
    for (double end : ends) {
        const int band = race_band(rows, end * (1 - 1e-9));
        if (std::isnan(slow[band]) || end > slow[band])
            slow[band] = end;
    }
    return slow;
}

std::vector<LockPoint> race_lock_points(const std::vector<DelayPoint>& points,
                                        const std::vector<RaceRow>& races,
                                        const DlineSettings& settings,
                                        const std::vector<double>& frequencies_mhz)
{
    check_race_rows(races);
    std::vector<LockPoint> locks;
    for (double mhz : frequencies_mhz) {
        if (!(mhz > 0))
            throw MeasureError("frequency " + mhz_text(mhz) + " is not positive");
        const double period_ps = 1e6 / mhz;
        const int band = race_band(races, period_ps);

        // a locked line runs, so its lock point comes from the running line's table
        const auto curve = band_curve(points, band);
        const double vc = crossing_vc(curve, period_ps, settings.row_gap);
        if (!(vc >= settings.vlow)) {
            std::ostringstream message;
            message << "at " << mhz_text(mhz) << " the race picks band " << band
                    << ", which does not reach the period of " << period_ps << " ps within its table";
            throw MeasureError(message.str());
        }
        locks.push_back({mhz, band, vc, period_ps - delay_at(curve, settings.vsearch, band)});
    }
    return locks;
}

std::vector<BandEdge> race_band_edges(const std::vector<DelayPoint>& points,
                                      const std::vector<RaceRow>& races,
                                      const DlineSettings& settings, const Range& range)
{
    const auto slow = race_slow_periods(races, range);
    std::vector<BandEdge> edges;
    for (int b = 0; b < band_count; ++b) {
        if (std::isnan(slow[b]))
            continue;
        const double vc = crossing_vc(band_curve(points, b), slow[b], settings.row_gap);
        if (!(vc >= settings.vlow)) {
            std::ostringstream message;
            message << "band " << b << " does not reach its slowest lock point of " << slow[b]
                    << " ps within its table";
            throw MeasureError(message.str());
        }
        edges.push_back({b, 1e6 / slow[b], vc});
    }
    return edges;
}

std::vector<RowRequest> race_plan_rows(const std::vector<DelayPoint>& points,
                                       const std::vector<RaceRow>& races, const TablePlan& plan)
{
    if (!(plan.step > 0) || !(plan.margin >= 0) || !(plan.vfloor < plan.vsearch))
        throw MeasureError("table plan needs a positive step and margin and vfloor under vsearch");

    const auto slow = race_slow_periods(races, plan.range);
    std::vector<RowRequest> requests;
    for (int b = 0; b < band_count; ++b) {
        if (std::isnan(slow[b]))
            continue;
        const auto curve = band_curve(points, b);
        const auto& lowest = curve.front();
        if (lowest.delay_ps >= (1 + plan.margin) * slow[b])
            continue;
        const double vc = lowest.vc - plan.step;
        if (vc < plan.vfloor) {
            std::ostringstream message;
            message << "band " << b << " is " << lowest.delay_ps << " ps at " << lowest.vc
                    << " V, short of " << (1 + plan.margin) * slow[b] << " ps above vfloor = "
                    << plan.vfloor << " V";
            throw MeasureError(message.str());
        }
        requests.push_back({b, vc});
    }
    return requests;
}

HalfPeriodMargin half_period_margin(const std::vector<DelayPoint>& points, const std::vector<RaceRow>& races,
                                    const DlineSettings& settings, const Range& range)
{
    const auto slow = race_slow_periods(races, range);
    HalfPeriodMargin least;
    least.margin_ps = INFINITY;
    for (int b = 0; b < band_count; ++b) {
        if (std::isnan(slow[b]))
            continue;
        const double delay = delay_at(band_curve(points, b), settings.vsearch, b);
        const double margin = delay - slow[b] / 2;
        if (margin < least.margin_ps)
            least = {margin, 100 * margin / slow[b], 1e6 / slow[b], b};
    }
    return least;
}

}
