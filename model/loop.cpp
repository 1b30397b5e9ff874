#include "loop.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <fstream>
#include <functional>
#include <limits>
#include <sstream>
#include <stdexcept>

namespace cuatro {

namespace {

// a tail of at most this many rows may rise above the band's minimum delay
constexpr int CLIP_LIMIT = 2;

[[noreturn]] void fail(const std::string& source, const std::string& what) {
  throw std::runtime_error(source + ": " + what);
}

std::vector<std::string> split(const std::string& line) {
  std::istringstream stream(line);
  std::vector<std::string> fields;
  std::string field;
  while (stream >> field)
    fields.push_back(field);
  return fields;
}

double number(const std::string& text, const std::string& source, int line) {
  const char* begin = text.c_str();
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(begin, &end);
  if (end == begin || *end != '\0' || errno != 0 || !std::isfinite(value))
    fail(source, "line " + std::to_string(line) + ": '" + text + "' is not a number");
  return value;
}

// data rows under a fixed header, comment lines ahead of the header allowed
std::vector<std::vector<double>> read_rows(const std::string& path, const std::vector<std::string>& header) {
  std::string text = read_whole_file(path);

  std::istringstream stream(text);
  std::string line;
  int number_of_line = 0;
  bool header_seen = false;
  std::vector<std::vector<double>> rows;
  while (std::getline(stream, line)) {
    ++number_of_line;
    if (!header_seen && !line.empty() && line[0] == '#')
      continue;
    std::vector<std::string> fields = split(line);
    if (!header_seen) {
      if (fields != header)
        fail(path, "line " + std::to_string(number_of_line) + ": header is not the expected one");
      header_seen = true;
      continue;
    }
    if (fields.size() != header.size())
      fail(path, "line " + std::to_string(number_of_line) + ": " + std::to_string(fields.size()) + " fields");
    std::vector<double> row;
    for (const std::string& field : fields)
      row.push_back(number(field, path, number_of_line));
    rows.push_back(row);
  }
  if (!header_seen)
    fail(path, "no header");
  return rows;
}

template <typename Point>
std::size_t segment(const std::vector<Point>& points, double vc) {
  std::size_t upper = 1;
  while (upper + 1 < points.size() && points[upper].vc < vc)
    ++upper;
  return upper - 1;
}

template <typename Point, typename Value>
double interpolate(const std::vector<Point>& points, double vc, Value value) {
  if (vc <= points.front().vc)
    return value(points.front());
  if (vc >= points.back().vc)
    return value(points.back());
  std::size_t low = segment(points, vc);
  const Point& a = points[low];
  const Point& b = points[low + 1];
  double fraction = (vc - a.vc) / (b.vc - a.vc);
  return value(a) + fraction * (value(b) - value(a));
}

// Fritsch and Carlson's monotone cubic: the tangent at each row of y against x
std::vector<double> pchip_tangents(const std::vector<double>& x, const std::vector<double>& y) {
  std::size_t n = x.size();
  std::vector<double> h(n - 1), secant(n - 1), tangent(n, 0.0);
  for (std::size_t i = 0; i + 1 < n; ++i) {
    h[i] = x[i + 1] - x[i];
    secant[i] = (y[i + 1] - y[i]) / h[i];
  }
  if (n == 2) {
    tangent[0] = tangent[1] = secant[0];
    return tangent;
  }
  for (std::size_t i = 1; i + 1 < n; ++i) {
    if (secant[i - 1] * secant[i] <= 0)
      continue;
    double w1 = 2 * h[i] + h[i - 1];
    double w2 = h[i] + 2 * h[i - 1];
    tangent[i] = (w1 + w2) / (w1 / secant[i - 1] + w2 / secant[i]);
  }
  // ends: the three-point estimate, kept to the sign of the end secant and to three times it
  auto end = [](double h0, double h1, double s0, double s1) {
    double d = ((2 * h0 + h1) * s0 - h0 * s1) / (h0 + h1);
    if (d * s0 <= 0)
      return 0.0;
    if (s0 * s1 <= 0 && std::fabs(d) > 3 * std::fabs(s0))
      return 3 * s0;
    return d;
  };
  tangent[0] = end(h[0], h[1], secant[0], secant[1]);
  tangent[n - 1] = end(h[n - 2], h[n - 3], secant[n - 2], secant[n - 3]);
  return tangent;
}

double hermite(double x0, double x1, double y0, double y1, double d0, double d1, double x) {
  double h = x1 - x0;
  double t = (x - x0) / h;
  double t2 = t * t;
  double t3 = t2 * t;
  return (2 * t3 - 3 * t2 + 1) * y0 + (t3 - 2 * t2 + t) * h * d0 + (-2 * t3 + 3 * t2) * y1 + (t3 - t2) * h * d1;
}

}  // namespace

std::string read_whole_file(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file)
    fail(path, "cannot open");
  std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
  if (text.empty())
    fail(path, "empty");
  if (text.back() != '\n')
    fail(path, "last line is cut short");
  return text;
}

// delay table

DelayTable DelayTable::read(const std::string& path) {
  std::array<std::vector<DelayPoint>, BANDS> bands;
  int last_band = -1;
  for (const std::vector<double>& row : read_rows(path, {"band", "vc", "delay_ps"})) {
    double band = row[0];
    if (band != std::floor(band) || band < 0 || band >= BANDS)
      fail(path, "band " + std::to_string(band) + " is not 0 to 3");
    int index = static_cast<int>(band);
    if (index < last_band)
      fail(path, "band " + std::to_string(index) + " rows are not together");
    last_band = index;
    bands[index].push_back({row[1], row[2]});
  }
  return from_points(bands, path);
}

DelayTable DelayTable::from_points(std::array<std::vector<DelayPoint>, BANDS> bands, const std::string& source) {
  DelayTable table;
  for (int band = 0; band < BANDS; ++band) {
    std::vector<DelayPoint>& points = bands[band];
    std::string name = "band " + std::to_string(band);
    if (points.size() < 2)
      fail(source, name + " has fewer than two rows");
    for (std::size_t i = 0; i < points.size(); ++i) {
      if (points[i].delay_ps <= 0)
        fail(source, name + " has a delay that is not positive");
      if (i > 0 && points[i].vc <= points[i - 1].vc)
        fail(source, name + " vc does not rise");
    }

    // clip a rising tail at the top of the window, fail on any other rise
    std::size_t fastest = 0;
    for (std::size_t i = 1; i < points.size(); ++i)
      if (points[i].delay_ps < points[fastest].delay_ps)
        fastest = i;
    int clipped = static_cast<int>(points.size() - 1 - fastest);
    if (clipped > CLIP_LIMIT)
      fail(source, name + " delay rises over more than the top two rows");
    points.resize(fastest + 1);
    if (points.size() < 2)
      fail(source, name + " delay does not fall with vc");
    for (std::size_t i = 1; i < points.size(); ++i)
      if (points[i].delay_ps >= points[i - 1].delay_ps)
        fail(source, name + " delay does not fall with vc");

    table.bands_[band] = points;
    table.clipped_[band] = clipped;
    std::vector<double> x, y;
    for (const DelayPoint& point : points) {
      x.push_back(point.vc);
      y.push_back(std::log(point.delay_ps));
    }
    table.log_tangent_[band] = pchip_tangents(x, y);
  }
  return table;
}

double DelayTable::delay(int band, double vc) const {
  return interpolate(bands_.at(band), vc, [](const DelayPoint& p) { return p.delay_ps; });
}

double DelayTable::slope(int band, double vc) const {
  const std::vector<DelayPoint>& points = bands_.at(band);
  if (vc < points.front().vc || vc > points.back().vc)
    return 0.0;
  std::size_t low = segment(points, vc);
  return (points[low + 1].delay_ps - points[low].delay_ps) / (points[low + 1].vc - points[low].vc);
}

double DelayTable::log_delay(int band, double vc) const {
  const std::vector<DelayPoint>& points = bands_.at(band);
  if (vc <= points.front().vc)
    return std::log(points.front().delay_ps);
  if (vc >= points.back().vc)
    return std::log(points.back().delay_ps);
  std::size_t low = segment(points, vc);
  const std::vector<double>& tangent = log_tangent_.at(band);
  return hermite(points[low].vc, points[low + 1].vc, std::log(points[low].delay_ps), std::log(points[low + 1].delay_ps),
                 tangent[low], tangent[low + 1], vc);
}

double DelayTable::smooth_delay(int band, double vc) const { return std::exp(log_delay(band, vc)); }

double DelayTable::log_slope(int band, double vc) const {
  const std::vector<DelayPoint>& points = bands_.at(band);
  double low = vc - LOG_STEP_V / 2;
  double high = vc + LOG_STEP_V / 2;
  if (points.back().vc - points.front().vc < LOG_STEP_V)
    fail("delay table", "band " + std::to_string(band) + " spans less than the log-slope step");
  if (low < points.front().vc) {
    low = points.front().vc;
    high = low + LOG_STEP_V;
  } else if (high > points.back().vc) {
    high = points.back().vc;
    low = high - LOG_STEP_V;
  }
  return (log_delay(band, high) - log_delay(band, low)) / (high - low);
}

double DelayTable::vc_at(int band, double delay_ps) const {
  const std::vector<DelayPoint>& points = bands_.at(band);
  if (delay_ps >= points.front().delay_ps)
    return points.front().vc;
  if (delay_ps <= points.back().delay_ps)
    return points.back().vc;
  std::size_t low = 0;
  while (points[low + 1].delay_ps > delay_ps)
    ++low;
  const DelayPoint& a = points[low];
  const DelayPoint& b = points[low + 1];
  return a.vc + (delay_ps - a.delay_ps) / (b.delay_ps - a.delay_ps) * (b.vc - a.vc);
}

// front table

FrontTable FrontTable::read(const std::string& path) {
  std::array<std::vector<FrontPoint>, BANDS> bands;
  int last_band = -1;
  for (const std::vector<double>& row : read_rows(path, {"band", "vc", "front_ps"})) {
    double band = row[0];
    if (band != std::floor(band) || band < 0 || band >= BANDS)
      fail(path, "band " + std::to_string(band) + " is not 0 to 3");
    int index = static_cast<int>(band);
    if (index < last_band)
      fail(path, "band " + std::to_string(index) + " rows are not together");
    last_band = index;
    bands[index].push_back({row[1], row[2]});
  }
  return from_points(bands, path);
}

FrontTable FrontTable::from_points(std::array<std::vector<FrontPoint>, BANDS> bands, const std::string& source) {
  for (int band = 0; band < BANDS; ++band) {
    const std::vector<FrontPoint>& points = bands[band];
    std::string name = "band " + std::to_string(band);
    if (points.empty())
      fail(source, name + " has no row");
    for (std::size_t i = 0; i < points.size(); ++i) {
      if (!(points[i].delay_ps > 0))
        fail(source, name + " has a delay that is not positive");
      if (i > 0 && points[i].vc <= points[i - 1].vc)
        fail(source, name + " vc does not rise");
    }
  }
  FrontTable table;
  table.bands_ = std::move(bands);
  return table;
}

double FrontTable::delay(int band, double vc) const {
  const std::vector<FrontPoint>& points = bands_.at(band);
  if (points.size() == 1)
    return points.front().delay_ps;
  return interpolate(points, vc, [](const FrontPoint& p) { return p.delay_ps; });
}

// race table

RaceTable RaceTable::read(const std::string& path) {
  std::array<std::vector<RacePoint>, BANDS> bands;
  for (const std::vector<double>& row : read_rows(path, {"band", "period_ps", "flight_ps"})) {
    double band = row[0];
    if (band != std::floor(band) || band < 1 || band >= BANDS)
      fail(path, "band " + std::to_string(band) + " is not 1 to 3, the bands that the search races");
    bands[static_cast<int>(band)].push_back({row[1], row[2]});
  }
  return from_points(bands, path);
}

RaceTable RaceTable::from_points(std::array<std::vector<RacePoint>, BANDS> bands, const std::string& source) {
  if (!bands[0].empty())
    fail(source, "band 0 is never raced");
  for (int band = 1; band < BANDS; ++band) {
    std::vector<RacePoint>& points = bands[band];
    std::string name = "band " + std::to_string(band);
    if (points.size() != 2)
      fail(source, name + " has " + std::to_string(points.size()) + " rows, not two");
    if (points[1].period_ps < points[0].period_ps)
      std::swap(points[0], points[1]);
    if (!(points[0].period_ps > 0) || points[1].period_ps == points[0].period_ps)
      fail(source, name + " periods are not two positive, different ones");
    for (const RacePoint& point : points)
      if (!(point.flight_ps > 0))
        fail(source, name + " has a flight that is not positive");
  }
  RaceTable table;
  table.bands_ = std::move(bands);
  return table;
}

double RaceTable::flight(int band, double period_ps) const {
  if (band < 1 || band >= BANDS)
    throw std::runtime_error("band " + std::to_string(band) + " is not raced");
  const std::vector<RacePoint>& p = bands_[band];
  if (period_ps <= p[0].period_ps)
    return p[0].flight_ps;
  if (period_ps >= p[1].period_ps)
    return p[1].flight_ps;
  return p[0].flight_ps +
         (period_ps - p[0].period_ps) / (p[1].period_ps - p[0].period_ps) * (p[1].flight_ps - p[0].flight_ps);
}

// Bisection on flight + offset - period, which falls with the period wherever the flight's slope in
// period is under one, and a race flight moves far less than the period does.
double RaceTable::boundary(int band, double offset_ps) const {
  auto sampled = [&](double period) { return flight(band, period) + offset_ps; };
  double low = 1.0;
  double high = 1e6;
  if (sampled(low) <= low || sampled(high) >= high)
    fail("race table", "band " + std::to_string(band) + " has no period at which its flight equals it");
  for (int i = 0; i < 200; ++i) {
    double middle = 0.5 * (low + high);
    (sampled(middle) > middle ? low : high) = middle;
  }
  return 0.5 * (low + high);
}

namespace {

int binary_search_band(const std::function<double(int)>& flight, double period_ps) {
  if (flight(2) < period_ps)
    return flight(3) < period_ps ? 3 : 2;
  return flight(1) < period_ps ? 1 : 0;
}

}  // namespace

int race_band(const RaceTable& race, double offset_ps, double period_ps) {
  return binary_search_band([&](int band) { return race.flight(band, period_ps) + offset_ps; }, period_ps);
}

// pump table

PumpTable PumpTable::read(const std::string& path) {
  std::vector<PumpPoint> points;
  for (const std::vector<double>& row : read_rows(path, {"vc", "iup_ua", "idn_ua"}))
    points.push_back({row[0], row[1], row[2]});
  return from_points(points, path);
}

PumpTable PumpTable::from_points(std::vector<PumpPoint> points, const std::string& source) {
  if (points.size() < 2)
    fail(source, "fewer than two rows");
  for (std::size_t i = 0; i < points.size(); ++i) {
    if (points[i].up_ua < 0 || points[i].down_ua < 0)
      fail(source, "negative current");
    if (i > 0 && points[i].vc <= points[i - 1].vc)
      fail(source, "vc does not rise");
  }
  PumpTable table;
  table.points_ = points;
  return table;
}

double PumpTable::up(double vc) const {
  return interpolate(points_, vc, [](const PumpPoint& p) { return p.up_ua; });
}

double PumpTable::down(double vc) const {
  return interpolate(points_, vc, [](const PumpPoint& p) { return p.down_ua; });
}

// charge table

ChargeTable ChargeTable::read(const std::string& path, const std::string& mode, double vc) {
  if (mode != "high" && mode != "low")
    fail(path, "mode '" + mode + "' is neither high nor low");
  std::string text = read_whole_file(path);
  std::istringstream stream(text);
  std::string line;
  int number_of_line = 0;
  bool header_seen = false;
  std::vector<ChargePoint> points;
  while (std::getline(stream, line)) {
    ++number_of_line;
    if (!header_seen && !line.empty() && line[0] == '#')
      continue;
    std::vector<std::string> fields = split(line);
    if (!header_seen) {
      if (fields != std::vector<std::string>{"mode", "error_ps", "charge_fc", "centroid_ps"})
        fail(path, "line " + std::to_string(number_of_line) + ": header is not 'mode error_ps charge_fc centroid_ps'");
      header_seen = true;
      continue;
    }
    if (fields.size() != 4)
      fail(path, "line " + std::to_string(number_of_line) + ": " + std::to_string(fields.size()) + " fields");
    if (fields[0] != "high" && fields[0] != "low")
      fail(path, "line " + std::to_string(number_of_line) + ": mode '" + fields[0] + "'");
    if (fields[0] != mode)
      continue;
    // a dead zone's rows carry no charge of their own, so no centroid
    double centroid = fields[3] == "-" ? std::numeric_limits<double>::quiet_NaN() : number(fields[3], path, number_of_line);
    points.push_back({number(fields[1], path, number_of_line), number(fields[2], path, number_of_line), centroid});
  }
  if (!header_seen)
    fail(path, "no header");
  return from_points(points, vc, path + " (" + mode + ")");
}

ChargeTable ChargeTable::from_points(std::vector<ChargePoint> points, double vc, const std::string& source) {
  if (points.size() < 3)
    fail(source, "fewer than three rows");
  for (std::size_t i = 1; i < points.size(); ++i)
    if (points[i].error_ps <= points[i - 1].error_ps)
      fail(source, "error does not rise");
  if (points.front().error_ps >= 0 || points.back().error_ps <= 0)
    fail(source, "errors do not span both signs");
  // Up leading must put charge in at the table's end, and down leading take it out. Inside a dead
  // zone the measured charge is the pump's leakage, of either sign.
  if (points.back().charge_fc <= 0 || points.front().charge_fc >= 0)
    fail(source, "charge of the wrong sign at an end of the table");
  if (std::none_of(points.begin(), points.end(), [](const ChargePoint& p) { return std::isfinite(p.centroid_ps); }))
    fail(source, "no row has a centroid");
  ChargeTable table;
  table.points_ = std::move(points);
  table.vc_ = vc;
  return table;
}

double ChargeTable::charge(double error_ps) const {
  const std::vector<ChargePoint>& p = points_;
  std::size_t low;
  if (error_ps <= p.front().error_ps)
    low = 0;
  else if (error_ps >= p.back().error_ps)
    low = p.size() - 2;
  else
    for (low = 0; p[low + 1].error_ps < error_ps; ++low) {
    }
  const ChargePoint& a = p[low];
  const ChargePoint& b = p[low + 1];
  return a.charge_fc + (error_ps - a.error_ps) / (b.error_ps - a.error_ps) * (b.charge_fc - a.charge_fc);
}

double ChargeTable::centroid(double error_ps) const {
  // linear between the nearest rows that have one, held beyond them
  const ChargePoint* below = nullptr;
  const ChargePoint* above = nullptr;
  for (const ChargePoint& point : points_) {
    if (!std::isfinite(point.centroid_ps))
      continue;
    if (point.error_ps <= error_ps)
      below = &point;
    else if (!above)
      above = &point;
  }
  if (!below)
    return above->centroid_ps;
  if (!above || below->error_ps == error_ps)
    return below->centroid_ps;
  return below->centroid_ps + (error_ps - below->error_ps) / (above->error_ps - below->error_ps) *
                                  (above->centroid_ps - below->centroid_ps);
}

// band reach and gain

double pump_scale(const LoopParameters& parameters, double period_ps) {
  return 1e6 / period_ps / parameters.pump_reference_mhz;
}

double band_reach_ps(const DelayTable& delay, const PumpTable& pump, int band, bool slow) {
  return delay.delay(band, slow ? pump.vc_low() : pump.vc_high());
}

int search_band(const DelayTable& delay, const LoopParameters& parameters, double period_ps) {
  int band = 0;
  for (int b = 0; b < BANDS; ++b)
    if (delay.delay(b, parameters.vsearch) < period_ps)
      band = b;
  return band;
}

double race_flight(const LoopTables& tables, const LoopParameters& parameters, int band, double period_ps) {
  double line =
      tables.race ? tables.race->flight(band, period_ps) : tables.delay.smooth_delay(band, parameters.vsearch);
  return line + parameters.race_offset_ps;
}

int picked_band(const LoopTables& tables, const LoopParameters& parameters, double period_ps) {
  if (tables.race)
    return race_band(*tables.race, parameters.race_offset_ps, period_ps);
  return search_band(tables.delay, parameters, period_ps);
}

std::array<double, BANDS> band_boundaries(const LoopTables& tables, const LoopParameters& parameters) {
  std::array<double, BANDS> boundaries;
  for (int band = 0; band < BANDS; ++band)
    boundaries[band] = tables.race && band > 0 ? tables.race->boundary(band, parameters.race_offset_ps)
                                               : tables.delay.delay(band, parameters.vsearch);
  return boundaries;
}

namespace {

double mode_ratio(const ChargeRatios& r, bool masking, bool up) {
  if (masking)
    return up ? r.masking_up : r.masking_down;
  return up ? r.delayed_up : r.delayed_down;
}

}  // namespace

double charge_ratio(const LoopParameters& parameters, double vc, bool up, double period_ps) {
  bool masking = vc < parameters.vref;
  double fast = mode_ratio(parameters.charge_ratios, masking, up);
  double slow = mode_ratio(parameters.charge_ratios_slow, masking, up);
  double span = parameters.pump_reference_mhz - parameters.slow_reference_mhz;
  if (!(span > 0))
    throw std::runtime_error("the slow reference of the charge ratios is not below the pump's");
  double share = std::clamp((1e6 / period_ps - parameters.slow_reference_mhz) / span, 0.0, 1.0);
  return slow + share * (fast - slow);
}

// g = r Icp (dD/dvc) / C: the charge per ps of error that the pump bench measures in the mode and direction
// at the lock frequency, r times the DC current, on the loop capacitor, times the local slope D d(ln D)/dvc
double loop_gain(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters, int band,
                 double vc, bool up) {
  double period = delay.smooth_delay(band, vc);
  double current = (up ? pump.up(vc) : pump.down(vc)) * pump_scale(parameters, period);
  return charge_ratio(parameters, vc, up, period) * current * period * -delay.log_slope(band, vc) * 1e-6 /
         parameters.capacitance_pf;
}

std::vector<Gain> loop_gains(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters,
                             const std::array<double, BANDS>& boundaries, double fastest_period_ps,
                             double slowest_period_ps) {
  constexpr int STEPS = 400;
  std::vector<Gain> gains;
  for (int band = 0; band < BANDS; ++band) {
    double fast = std::max(fastest_period_ps, boundaries[band]);
    double slow = std::min(slowest_period_ps, band_reach_ps(delay, pump, band, true));
    if (band + 1 < BANDS)
      slow = std::min(slow, boundaries[band + 1]);
    if (slow <= fast)
      continue;
    double vc_low = delay.vc_at(band, slow);
    double vc_high = delay.vc_at(band, fast);

    for (bool up : {true, false}) {
      Gain gain{band, up, std::numeric_limits<double>::infinity(), 0.0};
      for (int step = 0; step <= STEPS; ++step) {
        double vc = vc_low + (vc_high - vc_low) * step / STEPS;
        double g = loop_gain(delay, pump, parameters, band, vc, up);
        gain.minimum = std::min(gain.minimum, g);
        gain.maximum = std::max(gain.maximum, g);
      }
      gains.push_back(gain);
    }
  }
  return gains;
}

GainSpan gain_at(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters, int band,
                 double period_ps) {
  double vc = delay.vc_at(band, period_ps);
  double up = loop_gain(delay, pump, parameters, band, vc, true);
  double down = loop_gain(delay, pump, parameters, band, vc, false);
  return {std::min(up, down), std::max(up, down)};
}

GainSpan gain_span(const std::vector<Gain>& gains) {
  if (gains.empty())
    throw std::runtime_error("no band is in use");
  GainSpan span{gains.front().minimum, gains.front().maximum};
  for (const Gain& gain : gains) {
    span.minimum = std::min(span.minimum, gain.minimum);
    span.maximum = std::max(span.maximum, gain.maximum);
  }
  return span;
}

// loop

Loop::Loop(LoopTables tables, LoopParameters parameters, double period_ps, double vc)
    : tables_(std::move(tables)), parameters_(std::move(parameters)), period_(period_ps), vc_(vc) {
  steering_ = vc_ < parameters_.vref;
  vc_settled_ = vc_;
  const CircuitParameters& circuit = parameters_.circuit;
  if (circuit.bias_tau_n_ps < 0 || circuit.bias_tau_p_ps < 0 || circuit.tail_time_constant_ps < 0)
    throw std::invalid_argument("negative time constant");
  if (!(parameters_.reset_ps >= 0))
    throw std::invalid_argument("the detector's reset time is negative");
  if (circuit.fast.delayed.empty() && circuit.fast.masking.empty())
    throw std::invalid_argument("no charge table");
  if (!(circuit.fast.reference_mhz > 0))
    throw std::invalid_argument("no reference frequency for the charge table");
  bool slow = !circuit.slow.delayed.empty() || !circuit.slow.masking.empty();
  if (slow && !(circuit.slow.reference_mhz > 0 && circuit.slow.reference_mhz < circuit.fast.reference_mhz))
    throw std::invalid_argument("the slow charge table's reference is not below the fast one's");
  delay_ = tables_.delay.smooth_delay(controls_.band, vc_);
}

void Loop::edge() {
  controls_ = next_;
  time_ += period_ + shift_;
  shift_ = 0.0;
  charge_error_ = 0.0;
  pulses_.clear();

  detect(time_);
  ph0_ = time_ + front_flight(time_, controls_.band);
  ph0_rose_ = false;
  ph0_fell_ = false;
  forget_steps();
  delay_ = tables_.delay.smooth_delay(controls_.band, bias(ph0_));

  // sign of the race launched at the previous edge
  if (race_pending_) {
    samples_.sign = race_.ph8 < ph0_;
    race_pending_ = false;
  }
  if (!controls_.lvl)
    samples_.sign = false;

  launch();

  // start and hold reach the detector release_ps after ph0 rises
  detect(ph0_ + parameters_.release_ps);
  release();

  // UP from this ph0 rise ends by its fall at the latest
  detect(ph0_ + period_ / 2);
  steer();
  retime();
}

void Loop::move_vc(double step, double time) {
  // the pump table spans the vc window of the dline bench, and vc is held inside it
  double moved = std::clamp(vc_ + step, tables_.pump.vc_low(), tables_.pump.vc_high()) - vc_;
  vc_ += moved;
  if (moved == 0.0)
    return;
  steps_.push_back({time, moved});
  ++steps_made_;
  const CircuitParameters& circuit = parameters_.circuit;
  double tail = (moved > 0 ? circuit.tail_up_fc_per_mv : circuit.tail_down_fc_per_mv) * moved * 1e3;
  if (circuit.tail_time_constant_ps > 0 && tail != 0.0)
    tail_steps_.push_back({time, tail});
}

// one comparison's correction: the pulse's charge at its centroid after the later edge
void Loop::correct(double error, double ph0, double ph8) {
  double charge = pump_charge(error) + tail_charge(std::max(ph0, ph8));
  move_vc(charge / parameters_.capacitance_pf * 1e-3, std::max(ph0, ph8) + charge_centroid(error));
}

namespace {

// the share of the way from the slow reference to the fast one, held at the ends
double reference_share(const CircuitParameters& circuit, double period_ps) {
  bool slow = !circuit.slow.delayed.empty() || !circuit.slow.masking.empty();
  if (!slow)
    return 1.0;
  double span = circuit.fast.reference_mhz - circuit.slow.reference_mhz;
  return std::clamp((1e6 / period_ps - circuit.slow.reference_mhz) / span, 0.0, 1.0);
}

const ChargeTable& mode_table(const PumpCharge& pump, bool masking) {
  const ChargeTable& table = masking ? pump.masking : pump.delayed;
  if (table.empty())
    throw std::runtime_error(std::string("no charge table of the ") + (masking ? "masking" : "delayed") +
                             " mode at " + std::to_string(pump.reference_mhz) + " MHz");
  return table;
}

}  // namespace

// The table's charge at its own vc, scaled by the pump table's current of the leading switch at this vc
// against that at the table's, and linear in fref between the two references.
double Loop::pump_charge(double error) const {
  const CircuitParameters& circuit = parameters_.circuit;
  auto at = [&](const PumpCharge& pump) {
    const ChargeTable& table = mode_table(pump, steering_);
    double up = tables_.pump.up(vc_) / tables_.pump.up(table.vc());
    double down = tables_.pump.down(vc_) / tables_.pump.down(table.vc());
    double scale = error > 0 ? up : (error < 0 ? down : (up + down) / 2);
    return table.charge(error) * scale;
  };
  double share = reference_share(circuit, period_);
  double fast = at(circuit.fast);
  if (share >= 1.0)
    return fast;
  return at(circuit.slow) + share * (fast - at(circuit.slow));
}

double Loop::charge_centroid(double error) const {
  const CircuitParameters& circuit = parameters_.circuit;
  double shift = error < 0 ? circuit.centroid_shift_down_ps
                           : (error > 0 ? circuit.centroid_shift_up_ps
                                        : 0.5 * (circuit.centroid_shift_down_ps + circuit.centroid_shift_up_ps));
  double share = reference_share(circuit, period_);
  double fast = mode_table(circuit.fast, steering_).centroid(error);
  if (share >= 1.0)
    return fast + shift;
  double slow = mode_table(circuit.slow, steering_).centroid(error);
  return slow + share * (fast - slow) + shift;
}

// The pump's zero-error charge after each vc step: the first cycle's shift, then a decay with the
// slow time constant, summed over the steps.
double Loop::tail_charge(double time) {
  double tau = parameters_.circuit.tail_time_constant_ps;
  double total = 0.0;
  for (const VcStep& step : tail_steps_)
    if (time > step.time)
      total += step.step * std::exp(-std::max(time - step.time - period_, 0.0) / tau);
  while (!tail_steps_.empty() && time - tail_steps_.front().time > period_ + 30 * tau)
    tail_steps_.pop_front();
  return total;
}

// vc as vbn and vbp see it at a time, each a first-order lag, and the line taken at their mean
double Loop::bias(double time) const {
  const CircuitParameters& circuit = parameters_.circuit;
  auto lag = [](double elapsed, double tau) { return tau > 0 ? 1.0 - std::exp(-elapsed / tau) : 1.0; };
  double n = vc_settled_;
  double p = vc_settled_;
  for (const VcStep& step : steps_) {
    if (time <= step.time)
      continue;
    n += step.step * lag(time - step.time, circuit.bias_tau_n_ps);
    p += step.step * lag(time - step.time, circuit.bias_tau_p_ps);
  }
  return (n + p) / 2;
}

// an edge through the eight stages, each an eighth of the line at the bias at the middle of its stage
double Loop::flight(double ph0, int band) const {
  double time = ph0;
  for (int stage = 0; stage < 8; ++stage) {
    double guess = tables_.delay.smooth_delay(band, bias(time)) / 8;
    time += tables_.delay.smooth_delay(band, bias(time + guess / 2)) / 8;
  }
  return time - ph0;
}

// the reference through the front cell, at the bias at the middle of its delay
double Loop::front_flight(double reference, int band) const {
  double guess = tables_.front.delay(band, bias(reference));
  return tables_.front.delay(band, bias(reference + guess / 2));
}

// The detector's events in time order up to the given time, rises first on a tie. A flight still open
// is taken again after each step of vc, so that it meets the steps of the pulses that end before its ph8.
void Loop::detect(double until) {
  enum Kind { PH0_RISE, PH8_RISE, PH0_FALL, PH8_FALL };
  double half = period_ / 2;
  while (true) {
    for (Launch& launch : launches_)
      if (!launch.arrived && launch.steps_seen != steps_made_) {
        launch.delay = flight(launch.ph0, launch.band);
        launch.ph8 = launch.ph0 + launch.delay;
        launch.steps_seen = steps_made_;
      }

    // next event
    double time = until;
    int kind = -1;
    Launch* source = nullptr;
    auto consider = [&](double at, Kind what, Launch* launch) {
      if (at < time || (at == time && (kind < 0 || what < kind))) {
        time = at;
        kind = what;
        source = launch;
      }
    };
    if (!ph0_rose_)
      consider(ph0_, PH0_RISE, nullptr);
    if (!ph0_fell_)
      consider(ph0_ + half, PH0_FALL, nullptr);
    for (Launch& launch : launches_) {
      if (!launch.arrived)
        consider(launch.ph8, PH8_RISE, &launch);
      else if (!launch.fell)
        consider(launch.ph8 + half, PH8_FALL, &launch);
    }
    if (kind < 0)
      return;

    // UP and DN, each set by its input's rise and dropped by its fall
    switch (kind) {
      case PH0_RISE:
        ph0_rose_ = true;
        if (!released_)
          break;
        if (down_ && !up_ && resets(down_time_, time)) {
          up_ = false;
          down_ = false;
          end_pulse(time, down_time_, false);
        } else {
          up_ = true;
          up_time_ = time;
        }
        break;
      case PH8_RISE:
        source->arrived = true;
        if (!released_)
          break;
        if (up_ && !down_ && resets(up_time_, time)) {
          up_ = false;
          down_ = false;
          end_pulse(up_time_, time, false);
        } else {
          down_ = true;
          down_time_ = time;
        }
        break;
      case PH0_FALL:
        ph0_fell_ = true;
        if (up_) {
          up_ = false;
          end_pulse(up_time_, time, true);
        }
        break;
      case PH8_FALL:
        source->fell = true;
        if (down_) {
          down_ = false;
          end_pulse(time, down_time_, true);
        }
        break;
    }
  }
}

// The reset acts only if the earlier flag is still set reset_ps after the later one rises, and the
// earlier flag's input falls half a period after its rise. A comparison that misses this drops the
// earlier flag at that fall and leaves the later one set alone.
bool Loop::resets(double earlier, double later) const {
  return later + parameters_.reset_ps <= earlier + period_ / 2;
}

// A dropped flag's pulse ends at its input's fall as the missing edge would have ended it, so its
// error is +T/2 or -T/2 and the table's centroid counts from that fall, the later edge of the pair.
// Counted from the pulse's start, the table's widest rows (centroids near -70 ps) would put the
// charge ahead of the pulse.
void Loop::end_pulse(double ph0, double ph8, bool dropped) {
  charge_error_ = ph8 - ph0;
  pulses_.push_back({charge_error_, dropped});
  correct(charge_error_, ph0, ph8);
}

// steps that every edge still to be taken has passed by forty time constants are folded into vc
void Loop::forget_steps() {
  const CircuitParameters& circuit = parameters_.circuit;
  double oldest = time_;
  for (const Launch& launch : launches_)
    oldest = std::min(oldest, launch.ph0);
  double horizon = oldest - 40 * std::max(circuit.bias_tau_n_ps, circuit.bias_tau_p_ps) - 1.0;
  while (!steps_.empty() && steps_.front().time < horizon) {
    vc_settled_ += steps_.front().step;
    steps_.pop_front();
  }
}

// Start low or hold high keeps both flags clear. The edge calls this once the detector has taken every
// event up to release_ps after ph0's rise, so only later rises set a flag.
void Loop::release() {
  if (controls_.hold || !controls_.start) {
    released_ = false;
    up_ = false;
    down_ = false;
    if (controls_.hold)
      move_vc((parameters_.vsearch - vc_) * (1.0 - std::exp(-1.0 / parameters_.preset_cycles)), time_);
  } else {
    released_ = true;
  }
}

// steering comparator, latched every edge and frozen under lock
void Loop::steer() {
  if (controls_.lock)
    return;
  if (vc_ < parameters_.vref - parameters_.hysteresis / 2)
    steering_ = true;
  else if (vc_ > parameters_.vref + parameters_.hysteresis / 2)
    steering_ = false;
}

void Loop::launch() {
  if (controls_.run) {
    launches_.push_back({ph0_, delay_, ph0_ + delay_, controls_.band, false, false, -1});
    while (launches_.size() > 8)
      launches_.pop_front();
  } else {
    // stage 1 gated: the line empties, and only a rising lvl launches an edge
    launches_.clear();
    if (controls_.lvl && !lvl_before_) {
      double line = tables_.race ? tables_.race->flight(controls_.band, period_) : delay_;
      double flight = line + parameters_.race_offset_ps;
      race_ = {ph0_, flight, ph0_ + flight, controls_.band, true, true, 0};
      race_pending_ = true;
    }
  }
  lvl_before_ = controls_.lvl;
}

void Loop::retime() {
  // a quiet line reads as in the window, so a detector that counts too early is caught
  if (launches_.empty()) {
    samples_.win_in = true;
    samples_.win_out = false;
    samples_.harm = false;
    phase_error_ = 0.0;
    return;
  }

  const Launch* nearest = &launches_.front();
  for (const Launch& launch : launches_)
    if (std::fabs(launch.ph8 - ph0_) < std::fabs(nearest->ph8 - ph0_))
      nearest = &launch;
  phase_error_ = nearest->ph8 - ph0_;
  samples_.win_in = phase_error_ >= parameters_.narrow_early_ps && phase_error_ <= parameters_.narrow_late_ps;
  samples_.win_out = phase_error_ < parameters_.wide_early_ps || phase_error_ > parameters_.wide_late_ps;

  // ph3 is ph0 delayed by three eighths of the line, half a period high
  samples_.harm = false;
  for (const Launch& launch : launches_) {
    double rise = launch.ph0 + 3.0 * launch.delay / 8.0;
    if (rise <= ph0_)
      samples_.harm = ph0_ - rise < period_ / 2.0;
  }
}

}  // namespace cuatro
