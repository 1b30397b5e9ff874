#include "checks.hpp"
#include "fit.hpp"
#include "loop.hpp"

#include <cmath>
#include <cstdio>
#include <fstream>
#include <functional>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cuatro;

namespace {

int passed = 0;
int failed = 0;

void check(bool condition, const std::string& what) {
  if (condition) {
    ++passed;
  } else {
    ++failed;
    std::printf("FAIL %s\n", what.c_str());
  }
}

void near(double value, double expected, double tolerance, const std::string& what) {
  bool good = std::fabs(value - expected) <= tolerance;
  if (!good)
    std::printf("  %s: %.9g, expected %.9g\n", what.c_str(), value, expected);
  check(good, what);
}

void throws(const std::function<void()>& body, const std::string& what) {
  bool thrown = false;
  try {
    body();
  } catch (const std::runtime_error&) {
    thrown = true;
  }
  check(thrown, what);
}

// band b falls linearly from its intercept with the given slope over 0 to 0.7 V
DelayTable linear_delay(const std::array<double, BANDS>& intercept, const std::array<double, BANDS>& slope) {
  std::array<std::vector<DelayPoint>, BANDS> bands;
  for (int band = 0; band < BANDS; ++band)
    for (double vc : {0.0, 0.35, 0.7})
      bands[band].push_back({vc, intercept[band] - slope[band] * vc});
  return DelayTable::from_points(bands, "linear");
}

PumpTable flat_pump(double up, double down, double low = 0.0, double high = 0.7) {
  return PumpTable::from_points({{low, up, down}, {high, up, down}}, "flat");
}


// band 0 of D = 700 e^(5 (0.2 - vc)) ps, so exactly 700 ps at 0.2 V and ln D a straight line that the
// smooth delay follows exactly, and band b is b + 1 times band 0
constexpr double CIRCUIT_T = 700.0;
constexpr double CIRCUIT_K = 5.0;

DelayTable circuit_line() {
  std::array<std::vector<DelayPoint>, BANDS> bands;
  for (int band = 0; band < BANDS; ++band)
    for (int row = 0; row <= 70; ++row)
      bands[band].push_back({row * 0.01, CIRCUIT_T * (band + 1) * std::exp(CIRCUIT_K * (0.2 - row * 0.01))});
  return DelayTable::from_points(bands, "circuit line");
}

// vc at which band 0 of the circuit line delays an edge by the given time
double vc_for(double delay_ps) { return 0.2 - std::log(delay_ps / CIRCUIT_T) / CIRCUIT_K; }

// a front cell of the same delay in every band, linear in vc about 0.2 V
FrontTable sloped_front(double at_0v2_ps, double ps_per_v) {
  std::array<std::vector<FrontPoint>, BANDS> bands;
  for (int band = 0; band < BANDS; ++band)
    bands[band] = {{0.0, at_0v2_ps + 0.2 * ps_per_v}, {0.4, at_0v2_ps - 0.2 * ps_per_v}};
  return FrontTable::from_points(bands, "sloped front");
}

FrontTable flat_front() { return sloped_front(20.0, 0.0); }

LoopTables tables_of(DelayTable delay, PumpTable pump, FrontTable front = flat_front()) {
  return {std::move(delay), std::move(front), std::move(pump), std::nullopt};
}

ChargeTable linear_charge(double per_ps, double centroid) {
  return ChargeTable::from_points({{-40, -40 * per_ps, centroid}, {0, 0, centroid}, {40, 40 * per_ps, centroid}},
                                  0.5, "linear charge");
}

// g = 0.4 in band 0 at 700 ps in either mode, since 0.2/7 fC a ps on 0.25 pF moves vc by 0.4/3500 V a
// ps and D falls 3500 ps a volt there, with both biases and the charge at once
LoopParameters plain() {
  LoopParameters parameters;
  parameters.pump_reference_mhz = 1e6 / CIRCUIT_T;
  parameters.circuit.fast.reference_mhz = 1e6 / CIRCUIT_T;
  parameters.circuit.fast.delayed = linear_charge(0.2 / 7, 0);
  parameters.circuit.fast.masking = linear_charge(0.2 / 7, 0);
  return parameters;
}

Controls released(int band = 0) {
  Controls controls;
  controls.hold = false;
  controls.start = true;
  controls.run = true;
  controls.band = band;
  return controls;
}

std::vector<double> errors_after_release(Loop& loop, int edges) {
  std::vector<double> errors;
  loop.apply(released());
  loop.edge();
  for (int i = 0; i < edges; ++i) {
    loop.edge();
    errors.push_back(loop.charge_error());
  }
  return errors;
}

// tables

// tables

void test_tables(const std::string& dir) {
  DelayTable tt = DelayTable::read(dir + "/model_reader_tt.txt");
  near(tt.delay(0, 0.4438), 557.257, 1e-9, "tt band 0 at a table row");
  near(tt.delay(1, 0.43095), (725.021 + 716.389) / 2, 1e-9, "tt band 1 between rows");
  near(tt.delay(3, 0.0), 1838.474, 1e-9, "tt band 3 below the table holds its end");
  for (int band = 0; band < BANDS; ++band)
    check(tt.clipped_rows(band) == 0, "tt band " + std::to_string(band) + " needs no clip");

  DelayTable ss = DelayTable::read(dir + "/model_reader_ss.txt");
  check(ss.clipped_rows(0) == 1, "ss band 0 top row clipped");
  near(ss.delay(0, 0.58), 813.938, 1e-9, "ss band 0 held at its minimum above the clip");
  DelayTable::read(dir + "/model_reader_ff.txt");

  near(tt.vc_at(2, 1000.0), 0.2569 + (1000.0 - 1033.883) / (982.307 - 1033.883) * (0.3063 - 0.2569), 1e-9,
       "vc at a delay inverts the table");

  PumpTable pump = PumpTable::read(dir + "/model_pump_even.txt");
  near(pump.up(0.3), 130.0, 1e-12, "pump up current");
  near(pump.down(0.3), 130.0, 1e-12, "pump down current");
  near(pump.vc_low(), 0.12, 1e-12, "pump window low");
  near(pump.vc_high(), 0.58, 1e-12, "pump window high");

  throws([&] { DelayTable::read(dir + "/model_dline_absent.txt"); }, "missing delay table");
  throws([&] { DelayTable::read(dir + "/model_dline_cut.txt"); }, "delay table cut mid row");
  throws([&] { DelayTable::read(dir + "/model_dline_short_row.txt"); }, "delay table short row");
  throws([&] { DelayTable::read(dir + "/model_dline_garbled.txt"); }, "delay table garbled number");
  throws([&] { DelayTable::read(dir + "/model_dline_bad_header.txt"); }, "delay table header");
  throws([&] { DelayTable::read(dir + "/model_dline_missing_band.txt"); }, "delay table missing band");
  throws([&] { DelayTable::read(dir + "/model_dline_rise_inside.txt"); }, "delay table rising inside the window");
  throws([&] { PumpTable::read(dir + "/model_pump_absent.txt"); }, "missing pump table");
  throws([&] { PumpTable::read(dir + "/model_pump_cut.txt"); }, "pump table cut mid row");
  throws([&] { PumpTable::read(dir + "/model_pump_short_row.txt"); }, "pump table short row");
  throws([&] { PumpTable::read(dir + "/model_pump_garbled.txt"); }, "pump table garbled number");
  throws([&] { PumpTable::read(dir + "/model_pump_one_row.txt"); }, "pump table with one row");

  // front cell: linear between rows, held outside them, one row a band held everywhere
  FrontTable front = FrontTable::read(dir + "/model_front_good.txt");
  near(front.delay(0, 0.2), 100.0, 1e-12, "front of band 0 between rows");
  near(front.delay(1, 0.15), 143.0, 1e-12, "front of band 1 a quarter of the way");
  near(front.delay(0, 0.05), 120.0, 0, "front held below its rows");
  near(front.delay(1, 0.6), 104.0, 0, "front held above its rows");
  near(front.delay(3, 0.5), 169.0, 0, "front of one row");
  for (const char* name : {"missing_band", "garbled", "cut", "negative", "absent"})
    throws([&] { FrontTable::read(dir + "/model_front_" + std::string(name) + ".txt"); },
           std::string("front table ") + name);

  // race flights: linear in period between a band's two rows and held outside them
  RaceTable race = RaceTable::read(dir + "/model_race_good.txt");
  near(race.flight(2, 833.333), 1138.2, 1e-12, "race of band 2 at its first row");
  near(race.flight(2, 1250.0), 1138.6, 1e-9, "race of band 2 halfway");
  near(race.flight(3, 1250.0), 1623.5, 1e-9, "race of band 3 halfway, a later flight at the longer period");
  near(race.flight(1, 1250.0), 699.5, 1e-9, "race of band 1 halfway, an earlier flight at the longer period");
  near(race.flight(3, 600.0), 1602.0, 0, "race held below its rows");
  near(race.flight(1, 2000.0), 698.0, 0, "race held above its rows");
  throws([&] { race.flight(0, 1000.0); }, "band 0 is never raced");
  for (const char* name : {"missing_band", "garbled", "cut", "one_row", "band_zero", "header", "three_rows", "absent"})
    throws([&] { RaceTable::read(dir + "/model_race_" + std::string(name) + ".txt"); },
           std::string("race table ") + name);
}

// steering and the preset

void test_steering() {
  DelayTable delay = circuit_line();
  LoopParameters parameters = plain();
  parameters.vref = 0.35;

  // hysteresis of 42 mV about 0.35 V
  Loop band(tables_of(delay, flat_pump(100, 100)), parameters, CIRCUIT_T, 0.34);
  check(band.steering(), "s high at a start below vref");
  band.apply(Controls{});
  band.edge();
  check(band.steering(), "s kept inside the hysteresis");
  Loop above(tables_of(delay, flat_pump(100, 100)), parameters, CIRCUIT_T, 0.36);
  check(!above.steering(), "s low at a start above vref");
  above.apply(Controls{});
  above.edge();
  check(!above.steering(), "s low kept inside the hysteresis");

  // frozen under lock: a line 114 ps fast locks 90 mV lower, below vref less the hysteresis, with s held low
  LoopParameters frozen_parameters = plain();
  frozen_parameters.vref = 0.40;
  Loop frozen(tables_of(delay, flat_pump(100, 100)), frozen_parameters, 314.5, 0.45);
  check(!frozen.steering(), "s low at a start above vref");
  Controls locked = released();
  locked.lock = true;
  frozen.apply(locked);
  for (int i = 0; i < 60; ++i)
    frozen.edge();
  check(frozen.vc() < 0.37 && !frozen.steering(), "s frozen while lock is high");
  frozen.apply(released());
  frozen.edge();
  check(frozen.steering(), "s follows vc after lock falls");

  // vc is held to the pump window: a line of 156 ps against 400 ps is pumped up without end
  Loop pinned(tables_of(delay, flat_pump(100, 100, 0.12, 0.58)), plain(), 400.0, 0.5);
  errors_after_release(pinned, 100);
  near(pinned.vc(), 0.58, 1e-12, "vc pinned at the top of the window");

  // hold presets vc with a time constant of six cycles
  Loop preset(tables_of(delay, flat_pump(100, 100)), plain(), CIRCUIT_T, 0.2);
  for (int i = 0; i < 6; ++i)
    preset.edge();
  near(preset.vc(), 0.455 + (0.2 - 0.455) * std::exp(-1.0), 1e-12, "hold preset time constant");
}

// reference phase step and the front cell

void test_shift() {
  for (double step : {10.0, -10.0}) {
    std::string name = step > 0 ? "later" : "earlier";
    Loop loop(tables_of(circuit_line(), flat_pump(100, 100)), plain(), CIRCUIT_T, 0.2);
    std::vector<double> errors = errors_after_release(loop, 3);
    near(errors.back(), 0.0, 1e-9, "locked before the step, " + name);

    double before = loop.time();
    loop.shift_reference(step);
    loop.edge();
    near(loop.time() - before, CIRCUIT_T + step, 1e-9, "next edge moved by the step, " + name);
    near(loop.ph0() - loop.time(), 20.0, 1e-12, "ph0 the front's 20 ps after the reference, " + name);
    near(loop.charge_error(), -step, 1e-9, "error of the step, " + name);
    loop.edge();
    near(loop.time() - before, 2 * CIRCUIT_T + step, 1e-9, "period kept after the step, " + name);
  }
}

// retime samples on band 0 of the circuit line, which holds vc with start low

Loop line_at(double delay_ps, double period_ps) {
  Loop loop(tables_of(circuit_line(), flat_pump(100, 100)), plain(), period_ps, vc_for(delay_ps));
  Controls running;
  running.hold = false;
  running.run = true;
  loop.apply(running);
  return loop;
}

Samples sampled(double delay_ps, double period_ps) {
  Loop loop = line_at(delay_ps, period_ps);
  for (int i = 0; i < 5; ++i)
    loop.edge();
  return loop.samples();
}

bool race(double delay_ps, double period_ps, LoopTables tables = tables_of(circuit_line(), flat_pump(100, 100)),
          int band = 0, double offset_ps = 0.0) {
  LoopParameters parameters = plain();
  parameters.race_offset_ps = offset_ps;
  Loop loop(std::move(tables), parameters, period_ps, vc_for(delay_ps));
  Controls quiet;
  quiet.hold = false;
  quiet.run = false;
  quiet.band = band;
  loop.apply(quiet);
  loop.edge();
  loop.edge();
  Controls launch = quiet;
  launch.lvl = true;
  loop.apply(launch);
  loop.edge();
  bool before = loop.samples().sign;
  loop.edge();
  bool sign = loop.samples().sign;
  loop.edge();
  loop.edge();
  check(loop.samples().sign == sign, "sign held while lvl is high");
  check(!before, "sign not set at the launch edge");
  loop.apply(quiet);
  loop.edge();
  check(!loop.samples().sign, "sign cleared when lvl falls");
  return sign;
}

void test_samples() {
  check(race(600, 700), "race: sign high with D < T");
  check(!race(800, 700), "race: sign low with D > T");
  check(race(300, 700), "race: sign high with D < T/2");
  check(!race(750, 500), "race: sign low with D = 1.5 T");

  Samples lock = sampled(700, 700);
  check(lock.win_in && !lock.win_out && !lock.harm, "true lock: in the window, harm low");
  Samples twice = sampled(700, 350);
  check(twice.win_in && twice.harm, "D = 2T: in the window, harm high");

  check(sampled(671.6, 700).win_in, "28.4 ps early is inside the narrow window");
  check(!sampled(671.4, 700).win_in, "28.6 ps early is outside the narrow window");
  check(sampled(722.4, 700).win_in, "22.4 ps late is inside the narrow window");
  check(!sampled(722.6, 700).win_in, "22.6 ps late is outside the narrow window");
  check(!sampled(641.6, 700).win_out, "58.4 ps early is inside the wide window");
  check(sampled(641.4, 700).win_out, "58.6 ps early is outside the wide window");
  check(!sampled(770.4, 700).win_out, "70.4 ps late is inside the wide window");
  check(sampled(770.6, 700).win_out, "70.6 ps late is outside the wide window");

  // a quiet line reads in the window
  Loop quiet = line_at(600, 700);
  Controls gated;
  gated.run = false;
  quiet.apply(gated);
  quiet.edge();
  check(quiet.quiet() && quiet.samples().win_in && !quiet.samples().harm, "quiet line samples");
}

// loop gain over the bands

// band b: D = A_b exp(-k_b vc) over 0 to 0.7 V in 10 mV rows, so ln D is a straight line and its
// local log-slope is -k_b exactly
DelayTable exponential_delay(const std::array<double, BANDS>& a, const std::array<double, BANDS>& k) {
  std::array<std::vector<DelayPoint>, BANDS> bands;
  for (int band = 0; band < BANDS; ++band)
    for (int row = 0; row <= 70; ++row)
      bands[band].push_back({row * 0.01, a[band] * std::exp(-k[band] * row * 0.01)});
  return DelayTable::from_points(bands, "exponential");
}

void test_log_slope() {
  // D = 1000 (1 - vc): d ln D / dvc = -1 / (1 - vc)
  std::array<std::vector<DelayPoint>, BANDS> bands;
  for (int band = 0; band < BANDS; ++band)
    for (int row = 0; row <= 70; ++row)
      bands[band].push_back({row * 0.01, 1000.0 * (1.0 - row * 0.01) * (1 + band)});
  DelayTable line = DelayTable::from_points(bands, "falling line");
  near(line.log_slope(0, 0.3), -1.0 / 0.7, 1e-3, "log-slope of a straight line at 0.3 V");
  near(line.log_slope(2, 0.3), -1.0 / 0.7, 1e-3, "log-slope does not depend on the band's scale");
  near(line.log_slope(0, 0.6), -1.0 / 0.4, 2e-3, "log-slope of a straight line at 0.6 V");
  // at the top the 10 mV window is moved inside the table: 0.69 to 0.70 V
  near(line.log_slope(0, 0.698), std::log(0.30 / 0.31) / 0.01, 1e-3, "log-slope with the window at the top end");
  near(line.log_slope(0, 0.001), std::log(0.99) / 0.01, 1e-3, "log-slope with the window at the bottom end");
  near(line.smooth_delay(1, 0.305), 2000.0 * 0.695, 0.05, "smooth delay between rows");

  // a rise of the slope by two: catches a step of 5 mV taken for 10 mV
  DelayTable steep = exponential_delay({900, 1400, 1800, 2600}, {2.0, 1.0, 1.0, 1.0});
  near(steep.log_slope(0, 0.4), -2.0, 1e-9, "log-slope of an exponential band");
  near(steep.log_slope(1, 0.4), -1.0, 1e-9, "log-slope of the next band");

  std::array<std::vector<DelayPoint>, BANDS> narrow;
  for (int band = 0; band < BANDS; ++band)
    narrow[band] = {{0.30, 600.0}, {0.305, 590.0}};
  DelayTable short_band = DelayTable::from_points(narrow, "narrow");
  throws([&] { short_band.log_slope(0, 0.3); }, "band narrower than the log-slope step");
}


std::array<double, BANDS> running(const DelayTable& delay, const LoopParameters& parameters) {
  return band_boundaries(tables_of(delay, flat_pump(100, 100)), parameters);
}

void test_gains() {
  // g = r I k / (f C), f = 1000 MHz and C = 0.25 pF: up 100 uA gives 0.4 r k, down 50 uA 0.2 r k
  DelayTable delay = exponential_delay({900, 1400, 1700, 2300}, {1.0, 1.5, 1.2, 0.8});
  LoopParameters parameters;
  parameters.pump_reference_mhz = 1000.0;
  parameters.vref = 0.2;
  parameters.charge_ratios = {0.9, 0.8, 0.7, 0.6};
  parameters.charge_ratios_slow = parameters.charge_ratios;
  near(charge_ratio(parameters, 0.2, true, 1000.0), 0.9, 0, "vc at vref is the delayed mode, up");
  near(charge_ratio(parameters, 0.2, false, 1000.0), 0.8, 0, "vc at vref is the delayed mode, down");
  near(charge_ratio(parameters, 0.199, true, 1000.0), 0.7, 0, "vc under vref is the masking mode, up");
  near(charge_ratio(parameters, 0.199, false, 1000.0), 0.6, 0, "vc under vref is the masking mode, down");

  // ratios linear in fref from 600 MHz to the pump's 1000 MHz and held outside; the slow ratio lies above
  // the fast one for delayed up and masking up and below it for delayed down and masking down
  LoopParameters mixed = parameters;
  mixed.charge_ratios_slow = {1.3, 0.4, 1.1, 0.2};
  near(charge_ratio(mixed, 0.3, true, 1250.0), 1.1, 1e-12, "delayed up halfway at 800 MHz");
  near(charge_ratio(mixed, 0.3, false, 1250.0), 0.6, 1e-12, "delayed down halfway at 800 MHz");
  near(charge_ratio(mixed, 0.1, true, 1e6 / 700.0), 1.0, 1e-12, "masking up a quarter of the way at 700 MHz");
  near(charge_ratio(mixed, 0.1, false, 1e6 / 900.0), 0.5, 1e-12, "masking down three quarters at 900 MHz");
  near(charge_ratio(mixed, 0.1, false, 1e6 / 600.0), 0.2, 1e-12, "masking down at 600 MHz");
  near(charge_ratio(mixed, 0.3, true, 2000.0), 1.3, 0, "held at the slow ratio below 600 MHz");
  near(charge_ratio(mixed, 0.3, false, 500.0), 0.8, 0, "held at the fast ratio above 1000 MHz");
  LoopParameters inverted = mixed;
  inverted.slow_reference_mhz = 1000.0;
  throws([&] { charge_ratio(inverted, 0.3, true, 1000.0); }, "slow reference not below the pump's");

  // at 800 MHz the search keeps band 2 (k = 1.2), locked in the delayed mode, so up gives 0.48 r and
  // down 0.24 r with r halfway between the two frequencies; the weaker direction is either one
  DelayTable ladder = exponential_delay({900, 1400, 1700, 2300}, {1.0, 1.5, 1.2, 0.8});
  check(search_band(ladder, mixed, 1250.0) == 2, "band 2 at 800 MHz");
  check(ladder.vc_at(2, 1250.0) >= mixed.vref, "delayed mode at 800 MHz");
  GainSpan strong_up = gain_at(ladder, flat_pump(100, 50, 0.1, 0.6), mixed, 2, 1250.0);
  near(strong_up.minimum, 0.24 * 0.6, 2e-5, "g at 800 MHz, down the weaker");
  near(strong_up.maximum, 0.48 * 1.1, 2e-5, "g at 800 MHz, up the stronger");
  GainSpan strong_down = gain_at(ladder, flat_pump(50, 100, 0.1, 0.6), mixed, 2, 1250.0);
  near(strong_down.minimum, 0.24 * 1.1, 2e-5, "g at 800 MHz, up the weaker");
  near(strong_down.maximum, 0.48 * 0.6, 2e-5, "g at 800 MHz, down the stronger");

  // bands 0 and 1 span vc 0.239 to 0.455 and 0.234 to 0.455, delayed only; bands 2 and 3 reach 0.1 V,
  // both modes
  std::vector<Gain> gains =
      loop_gains(delay, flat_pump(100, 50, 0.1, 0.6), parameters, running(delay, parameters), 0.0, 2200.0);
  check(gains.size() == 8, "a gain for every band and direction");
  const double k[BANDS] = {1.0, 1.5, 1.2, 0.8};
  for (const Gain& gain : gains) {
    std::string name = "band " + std::to_string(gain.band) + (gain.up ? " up" : " down");
    double base = (gain.up ? 0.4 : 0.2) * k[gain.band];
    double delayed = gain.up ? 0.9 : 0.8;
    double masking = gain.up ? 0.7 : 0.6;
    bool both = gain.band >= 2;
    near(gain.minimum, base * (both ? masking : delayed), 1e-9, name + " g_min");
    near(gain.maximum, base * delayed, 1e-9, name + " g_max");
  }
  GainSpan span = gain_span(gains);
  near(span.minimum, 0.2 * 0.8 * 0.6, 1e-9, "g_min over the bands");
  near(span.maximum, 0.4 * 1.5 * 0.9, 1e-9, "g_max over the bands");

  std::vector<Gain> forward = {{0, true, 0.3, 0.9}, {1, true, 0.2, 0.5}};
  std::vector<Gain> backward = {{1, true, 0.2, 0.5}, {0, true, 0.3, 0.9}};
  near(gain_span(forward).minimum, 0.2, 0, "g_min, smaller last");
  near(gain_span(backward).minimum, 0.2, 0, "g_min, smaller first");
  near(gain_span(forward).maximum, 0.9, 0, "g_max, larger first");
  near(gain_span(backward).maximum, 0.9, 0, "g_max, larger last");
  throws([] { gain_span({}); }, "no gain to span");

  // band 0 runs from 571 ps at vsearch to 708.9 ps, band 1's delay at vsearch
  std::vector<Gain> kept =
      loop_gains(delay, flat_pump(100, 50, 0.1, 0.6), parameters, running(delay, parameters), 600.0, 2200.0);
  check(kept.front().band == 0, "band 0 kept with the fast end at 600 ps");
  std::vector<Gain> beyond =
      loop_gains(delay, flat_pump(100, 50, 0.1, 0.6), parameters, running(delay, parameters), 720.0, 2200.0);
  check(beyond.front().band == 1, "band 0 dropped when it is faster than the range throughout");

  DelayTable linear = linear_delay({900, 1400, 1800, 2600}, {1000, 1500, 1000, 1500});
  check(search_band(linear, parameters, 1000.0) == 1, "search band between bands 1 and 2");
  check(search_band(linear, parameters, 400.0) == 0, "search band below band 0");
  check(search_band(linear, parameters, 3000.0) == 3, "search band above band 3");
}

// gain on the even table: 130 uA at 1200 MHz on 0.25 pF with ln D falling 0.9/V, so g = 130 * 0.9 / 300 = 0.39
// throughout, to the table's rounding of 1 fs
void test_even_gain(const std::string& dir) {
  DelayTable delay = DelayTable::read(dir + "/model_dline_even.txt");
  PumpTable pump = PumpTable::read(dir + "/model_pump_even.txt");
  LoopParameters parameters;
  parameters.vsearch = 0.455;
  std::vector<Gain> gains = loop_gains(delay, pump, parameters, running(delay, parameters), 1e6 / 1200, 1e6 / 600);
  GainSpan span = gain_span(gains);
  near(span.minimum, 0.39, 2e-4, "even table g_min");
  near(span.maximum, 0.39, 2e-4, "even table g_max");
  check(gains.size() == 6, "even table: bands 1 to 3 in use, band 0 faster than 1200 MHz throughout");
}

// release of the detector

Controls running_line() {
  Controls controls;
  controls.hold = false;
  controls.start = false;
  controls.run = true;
  return controls;
}

void test_release() {
  // band 0 falls from 100 ps at 0 V to 30 ps at 0.7 V, ln D a straight line between the two rows
  std::array<std::vector<DelayPoint>, BANDS> bands;
  for (int band = 0; band < BANDS; ++band)
    bands[band] = {{0.0, 100.0 * (band + 1)}, {0.7, 30.0 * (band + 1)}};
  DelayTable short_line = DelayTable::from_points(bands, "short line");
  auto short_vc = [](double delay_ps) { return 0.7 * std::log(delay_ps / 100.0) / std::log(0.3); };
  LoopParameters parameters = plain();
  parameters.release_ps = 50.0;

  // D = 60 ps, over the release: DN from the release edge's ph8 falls 410 ps after that edge, before the
  // next ph0 edge, whose UP its own ph8 then resets. The dropped DN is 350 ps of 0.2/7 fC a ps, 40 mV down.
  Loop over(tables_of(short_line, flat_pump(100, 100)), parameters, 700.0, short_vc(60.0));
  near(over.delay(), 60.0, 1e-9, "line at 60 ps");
  over.apply(released());
  over.edge();
  check(over.pulses().empty(), "delay over the release: no pulse at the release edge");
  over.edge();
  const std::vector<Loop::Pulse>& first = over.pulses();
  check(first.size() == 2 && first[0].dropped && !first[1].dropped,
        "delay over the release: a dropped DN, then an UP reset by its own ph8");
  double widened = 60.0 * std::pow(0.3, -0.04 / 0.7);
  if (first.size() == 2) {
    near(first[0].error, -350.0, 1e-9, "delay over the release: the dropped DN is half a period");
    near(first[1].error, widened, 1e-6, "delay over the release: UP as wide as the line after 40 mV down");
  }
  over.edge();
  check(over.pulses().size() == 1, "delay over the release: one pulse at the next edge");
  near(over.charge_error(), widened * std::pow(0.3, 0.2 / 7 * widened / 0.25e3 / 0.7), 1e-6,
       "delay over the release: the next UP as wide as the line after the last");

  // D = 40 ps, under the release: the ph8 edge of the release edge comes before start and is not seen,
  // so each ph0 edge's UP is reset by its own ph8 from the first, and the loop is pushed to a shorter delay
  Loop under(tables_of(short_line, flat_pump(100, 100)), parameters, 700.0, short_vc(40.0));
  near(under.delay(), 40.0, 1e-9, "line at 40 ps");
  double vc_before = under.vc();
  std::vector<double> errors = errors_after_release(under, 3);
  near(errors[0], 40.0, 1e-9, "delay under the release: the first error is +D");
  near(errors[1], 40.0 * std::pow(0.3, 0.2 / 7 * 40.0 / 0.25e3 / 0.7), 1e-6,
       "delay under the release: the next is +D after 4.6 mV up");
  check(under.vc() > vc_before, "delay under the release: vc driven up, to a shorter delay");

  // with D = 320 ps the earlier edge's ph8 comes 20 ps after the release edge, before start arrives
  DelayTable line = circuit_line();
  LoopParameters later = plain();
  later.release_ps = 50.0;
  Loop near_t(tables_of(line, flat_pump(100, 100)), later, 300.0, vc_for(320.0));
  near_t.apply(running_line());
  near_t.edge();
  near_t.edge();
  near_t.apply(released());
  near_t.edge();
  near_t.edge();
  near(near_t.charge_error(), 20.0, 1e-9, "D - T for a delay between the release and T + release");

  // Start reaches the detector after ph0 has risen, so the comparison of the edge at which start falls
  // still counts. The next edge has none, and the first pair after a new release is again D - T.
  Loop again(tables_of(line, flat_pump(100, 100)), plain(), 700.0, vc_for(645.0));
  errors_after_release(again, 3);
  again.apply(running_line());
  again.edge();
  check(again.pulses().size() == 1 && again.charge_error() < 0, "the comparison at start's fall still counts");
  again.edge();
  near(again.charge_error(), 0.0, 0, "no charge with start low");
  check(again.pulses().empty(), "no pulse with start low");
  again.apply(released());
  again.edge();
  near(again.charge_error(), 0.0, 0, "no pair at the release edge");
  double delay_then = again.delay();
  again.edge();
  near(again.charge_error(), delay_then - 700.0, 1e-6, "after a new release, D - T again");
}

// the detector's flags: UP and DN each set by its input's rise and dropped when that input falls first

// up_per_ps for up leading, down_per_ps for down leading, the charge at the later edge
ChargeTable sided_charge(double up_per_ps, double down_per_ps) {
  return ChargeTable::from_points({{-40, -40 * down_per_ps, 0}, {0, 0, 0}, {40, 40 * up_per_ps, 0}}, 0.5,
                                  "sided charge");
}

LoopParameters sided(double up_per_ps, double down_per_ps, double release_ps = 50.0) {
  LoopParameters parameters = plain();
  parameters.circuit.fast.delayed = sided_charge(up_per_ps, down_per_ps);
  parameters.circuit.fast.masking = sided_charge(up_per_ps, down_per_ps);
  parameters.release_ps = release_ps;
  return parameters;
}

// vc moved by a pulse of the error at the given fC a ps on 0.25 pF
double vc_step(double error, double per_ps) { return error * per_ps / 0.25 * 1e-3; }

std::string named(const char* line, double up_per_ps, double down_per_ps) {
  char text[120];
  std::snprintf(text, sizeof text, "%s, %.3f fC a ps up and %.3f down", line, up_per_ps, down_per_ps);
  return text;
}

// band 0 of the circuit line at the delay, running for four edges with start low, then the release edge
Loop full_line(double delay_ps, double period_ps, const LoopParameters& parameters) {
  Loop loop(tables_of(circuit_line(), flat_pump(100, 100)), parameters, period_ps, vc_for(delay_ps));
  loop.apply(running_line());
  for (int i = 0; i < 4; ++i)
    loop.edge();
  loop.apply(released());
  loop.edge();
  return loop;
}

// a loop that reaches lock: the first comparison D - T, then every error smaller than the one before
void pulls_in(double delay_ps, double up_per_ps, double down_per_ps, double reset_ps = 0.0) {
  std::string name = named(("D = " + std::to_string(static_cast<int>(delay_ps)) + " ps of 1000 ps, reset " +
                            std::to_string(static_cast<int>(reset_ps)) + " ps")
                               .c_str(),
                           up_per_ps, down_per_ps);
  LoopParameters parameters = sided(up_per_ps, down_per_ps);
  parameters.reset_ps = reset_ps;
  Loop loop = full_line(delay_ps, 1000.0, parameters);
  check(loop.pulses().empty(), name + ": no pulse at the release edge");
  double vc = loop.vc();
  loop.edge();
  near(loop.charge_error(), delay_ps - 1000.0, 1e-9, name + ": first comparison pairs the ph8 of a period earlier");
  near(loop.vc() - vc, vc_step(delay_ps - 1000.0, down_per_ps), 1e-12, name + ": down leading takes the down charge");
  bool falling = true;
  bool dropped = false;
  double last = loop.charge_error();
  for (int k = 0; k < 60; ++k) {
    loop.edge();
    for (const Loop::Pulse& pulse : loop.pulses())
      dropped = dropped || pulse.dropped;
    if (std::fabs(last) > 0.01)
      falling = falling && std::fabs(loop.charge_error()) < std::fabs(last);
    last = loop.charge_error();
  }
  check(!dropped, name + ": no flag dropped");
  check(falling, name + ": the error falls at every comparison");
  near(loop.charge_error(), 0.0, 0.01, name + ": locked");
  near(loop.delay(), 1000.0, 0.01, name + ": line at one period");
}

// Under half a period DN from the release edge's ph8 is dropped as ph8 falls, 500 ps of it, and every
// later ph0 edge's UP is reset by its own ph8, D later. The down charge is small enough that the line
// stays under half a period after the dropped DN, and the UP pulses then run vc to the top of the window.
void runs_away(double delay_ps, double up_per_ps, double down_per_ps) {
  std::string name = named(("D = " + std::to_string(static_cast<int>(delay_ps)) + " ps of 1000 ps").c_str(),
                           up_per_ps, down_per_ps);
  Loop loop = full_line(delay_ps, 1000.0, sided(up_per_ps, down_per_ps));
  check(loop.pulses().empty(), name + ": no pulse at the release edge");
  double vc_release = loop.vc();

  // dropped DN, then UP as wide as the line
  loop.edge();
  const std::vector<Loop::Pulse>& pulses = loop.pulses();
  check(pulses.size() == 2 && pulses[0].dropped && !pulses[1].dropped, name + ": a dropped DN, then an UP");
  if (pulses.size() != 2)
    return;
  near(pulses[0].error, -500.0, 1e-9, name + ": the dropped DN is half a period");
  double delay = delay_ps * std::exp(-CIRCUIT_K * vc_step(-500.0, down_per_ps));
  near(pulses[1].error, delay, 1e-6, name + ": UP as wide as the line after the dropped DN");
  near(loop.vc() - vc_release, vc_step(-500.0, down_per_ps) + vc_step(delay, up_per_ps), 1e-12,
       name + ": charge of the dropped DN and the UP");

  // UP pulses alone, each as wide as the line and each raising vc
  bool as_wide = true;
  bool rising = true;
  for (int k = 1; k < 8; ++k) {
    double vc = loop.vc();
    loop.edge();
    as_wide = as_wide && loop.pulses().size() == 1 && !loop.pulses()[0].dropped &&
              std::fabs(loop.charge_error() - loop.delay()) < 1e-6;
    rising = rising && std::fabs(loop.vc() - vc - vc_step(loop.delay(), up_per_ps)) < 1e-12;
  }
  check(as_wide, name + ": every later pulse an UP as wide as the line");
  check(rising, name + ": each UP raises vc by its own charge");
  check(loop.vc() > vc_release, name + ": vc higher after 8 cycles");

  bool only_up = true;
  for (int k = 0; k < 400; ++k) {
    loop.edge();
    only_up = only_up && loop.charge_error() > 0;
  }
  check(only_up, name + ": never a down pulse");
  near(loop.vc(), 0.7, 1e-12, name + ": vc at the top of the window");
  check(loop.delay() < 500.0, name + ": the line never reaches the period");
}

void test_detector() {
  for (auto [up, down] : {std::pair(0.03, 0.02), std::pair(0.02, 0.03)}) {
    pulls_in(700.0, up, down);
    pulls_in(550.0, up, down);
  }
  for (auto [up, down] : {std::pair(0.008, 0.005), std::pair(0.005, 0.008)}) {
    runs_away(450.0, up, down);
    runs_away(300.0, up, down);
  }

  // D = 1.2 T with a full line: the ph8 launched a period before the release edge comes 100 ps after it,
  // and its DN is dropped at 350 ps, before the next ph0 edge. That edge's UP is reset by the release
  // edge's own ph8, whose last three stages have their middles after the dropped DN's step at 350 ps.
  for (auto [up, down] : {std::pair(0.006, 0.004), std::pair(0.004, 0.006)}) {
    std::string name = named("D = 1.2 T", up, down);
    Loop loop = full_line(600.0, 500.0, sided(up, down));
    double vc = loop.vc();
    loop.edge();
    const std::vector<Loop::Pulse>& pulses = loop.pulses();
    check(pulses.size() == 2 && pulses[0].dropped && !pulses[1].dropped, name + ": a dropped DN, then an UP");
    if (pulses.size() == 2) {
      near(pulses[0].error, -250.0, 1e-9, name + ": the dropped DN is half a period");
      double late = 75.0 * 3 * std::exp(-CIRCUIT_K * vc_step(-250.0, down));
      near(pulses[1].error, 375.0 + late - 500.0, 1e-6, name + ": UP from ph0 to the ph8 of a period earlier");
      near(loop.vc() - vc, vc_step(-250.0, down) + vc_step(pulses[1].error, up), 1e-12,
           name + ": charge of the dropped DN and the UP");
    }
  }

  // D = 1.7 T from an empty line: the first ph0 edge after the release has no ph8 within its high time,
  // so its UP, 200 ps wide, is dropped as ph0 falls 600 ps after the release edge. The release edge's ph8,
  // whose last stage has its middle after that step, then sets DN, and the next ph0 edge resets it at D - 2T.
  for (auto [up, down] : {std::pair(0.006, 0.004), std::pair(0.004, 0.006)}) {
    std::string name = named("D = 1.7 T", up, down);
    Loop loop(tables_of(circuit_line(), flat_pump(100, 100)), sided(up, down, 0.0), 400.0, vc_for(680.0));
    loop.apply(released());
    loop.edge();
    double vc = loop.vc();
    loop.edge();
    const std::vector<Loop::Pulse>& pulses = loop.pulses();
    check(pulses.size() == 1 && pulses[0].dropped, name + ": UP dropped as ph0 falls");
    near(loop.charge_error(), 200.0, 1e-9, name + ": the dropped UP is half a period");
    near(loop.vc() - vc, vc_step(200.0, up), 1e-12, name + ": charge of the dropped UP");
    vc = loop.vc();
    loop.edge();
    check(loop.pulses().size() == 1 && !loop.pulses()[0].dropped, name + ": then a comparison");
    double ph8 = 595.0 + 85.0 * std::exp(-CIRCUIT_K * vc_step(200.0, up));
    near(loop.charge_error(), ph8 - 800.0, 1e-6, name + ": DN from the release edge's ph8, D - 2T");
    near(loop.vc() - vc, vc_step(ph8 - 800.0, down), 1e-12, name + ": charge of the DN");
  }

  // D = 1.7 T with a full line: DN from the ph8 launched a period before the release edge is still set
  // at the first ph0 edge after it, which pairs with it at D - 2T and drops nothing
  Loop harmonic = full_line(680.0, 400.0, sided(0.006, 0.004));
  harmonic.edge();
  check(harmonic.pulses().size() == 1 && !harmonic.pulses()[0].dropped, "D = 1.7 T, full line: one comparison");
  near(harmonic.charge_error(), 680.0 - 800.0, 1e-9, "D = 1.7 T, full line: ph8 of two edges before, D - 2T");
}

// The reset clears both flags only when the earlier one is still set reset_ps after the later one rises.
// With T = 1000 ps and a reset of 30 ps, DN set by an early ph8 completes a comparison for D from 530 ps,
// and UP against a late ph8 for D up to 1470 ps. Half or twice the reset moves either limit by 15 ps or
// more, past the cases 5 ps either side.
void test_detector_reset() {
  constexpr double RESET = 30.0;
  for (auto [up, down] : {std::pair(0.03, 0.02), std::pair(0.02, 0.03)}) {
    LoopParameters parameters = sided(up, down);
    parameters.reset_ps = RESET;

    // DN from the release edge's ph8 falls 1035 ps after that edge, 35 ps after the next ph0 rise
    std::string name = named("D = T/2 + reset + 5 ps", up, down);
    Loop early = full_line(535.0, 1000.0, parameters);
    double vc = early.vc();
    early.edge();
    check(early.pulses().size() == 1 && !early.pulses()[0].dropped, name + ": one comparison");
    near(early.charge_error(), 535.0 - 1000.0, 1e-9, name + ": DN reset with UP, D - T");
    near(early.vc() - vc, vc_step(535.0 - 1000.0, down), 1e-12, name + ": charge of the DN");

    // DN falls 25 ps after the next ph0 rise, before the reset acts, and UP is left alone until ph0 falls.
    // The next ph8 comes after that fall, since the dropped DN slows the line.
    name = named("D = T/2 + reset - 5 ps", up, down);
    Loop short_of = full_line(525.0, 1000.0, parameters);
    vc = short_of.vc();
    short_of.edge();
    const std::vector<Loop::Pulse>& pulses = short_of.pulses();
    check(pulses.size() == 2 && pulses[0].dropped && pulses[1].dropped, name + ": DN dropped, then UP dropped");
    if (pulses.size() == 2) {
      near(pulses[0].error, -500.0, 1e-9, name + ": the dropped DN is half a period");
      near(pulses[1].error, 500.0, 1e-9, name + ": the dropped UP is half a period");
    }
    near(short_of.vc() - vc, vc_step(-500.0, down) + vc_step(500.0, up), 1e-12, name + ": charge of both flags");

    // without the reset time the same line completes its comparison
    Loop at_once = full_line(525.0, 1000.0, sided(up, down));
    at_once.edge();
    check(at_once.pulses().size() == 1 && !at_once.pulses()[0].dropped, name + ", no reset time: one comparison");
    near(at_once.charge_error(), 525.0 - 1000.0, 1e-9, name + ", no reset time: D - T");

    // From an empty line, the first ph0 edge after the release sets UP and the release edge's ph8 sets DN
    // D - T later. The reset acts if ph8 comes at least 30 ps before ph0 falls.
    name = named("D = 3T/2 - reset - 5 ps", up, down);
    LoopParameters empty = sided(up, down, 0.0);
    empty.reset_ps = RESET;
    Loop late(tables_of(circuit_line(), flat_pump(100, 100)), empty, 1000.0, vc_for(1465.0));
    late.apply(released());
    late.edge();
    vc = late.vc();
    late.edge();
    check(late.pulses().size() == 1 && !late.pulses()[0].dropped, name + ": one comparison");
    near(late.charge_error(), 465.0, 1e-9, name + ": UP reset with DN, D - T");
    near(late.vc() - vc, vc_step(465.0, up), 1e-12, name + ": charge of the UP");

    name = named("D = 3T/2 - reset + 5 ps", up, down);
    Loop later(tables_of(circuit_line(), flat_pump(100, 100)), empty, 1000.0, vc_for(1475.0));
    later.apply(released());
    later.edge();
    vc = later.vc();
    later.edge();
    check(later.pulses().size() == 1 && later.pulses()[0].dropped, name + ": UP dropped as ph0 falls");
    near(later.charge_error(), 500.0, 1e-9, name + ": the dropped UP is half a period");
    near(later.vc() - vc, vc_step(500.0, up), 1e-12, name + ": charge of the UP alone");

    // DN, left set alone, falls 975 ps after that ph0 rise and is dropped before the next one
    later.edge();
    check(!later.pulses().empty() && later.pulses()[0].dropped && later.pulses()[0].error == -500.0,
          name + ": DN left alone, then dropped as ph8 falls");

    // a line 5 ps over the limit pulls in with every comparison complete
    pulls_in(535.0, up, down, RESET);
  }

  LoopParameters negative = plain();
  negative.reset_ps = -1.0;
  bool refused = false;
  try {
    Loop loop(tables_of(circuit_line(), flat_pump(100, 100)), negative, 1000.0, 0.2);
  } catch (const std::invalid_argument&) {
    refused = true;
  }
  check(refused, "a negative reset time refused");
}

// circuit's equations

// 0.1 fC a ps of error in the delayed mode alone, vref at 0.1 V
LoopParameters circuit(double centroid, double tau_n, double tau_p) {
  LoopParameters parameters = plain();
  parameters.vref = 0.1;
  parameters.circuit.fast.delayed = linear_charge(0.1, centroid);
  parameters.circuit.fast.masking = ChargeTable();
  parameters.circuit.bias_tau_n_ps = tau_n;
  parameters.circuit.bias_tau_p_ps = tau_p;
  return parameters;
}

// errors of the edges from a phase step on, the loop released in lock at 0.2 V; vc after each in vcs
std::vector<double> phase_step(const LoopParameters& parameters, double step, std::vector<double>* vcs = nullptr,
                               const PumpTable& pump = flat_pump(100, 100), const FrontTable& front = flat_front()) {
  Loop loop(tables_of(circuit_line(), pump, front), parameters, CIRCUIT_T, 0.2);
  std::vector<double> before = errors_after_release(loop, 4);
  for (double error : before)
    near(error, 0.0, 1e-9, "in lock before the step");
  loop.shift_reference(step);
  std::vector<double> errors;
  for (int k = 0; k < 3; ++k) {
    loop.edge();
    errors.push_back(loop.charge_error());
    if (vcs)
      vcs->push_back(loop.vc());
  }
  return errors;
}

void test_circuit(const std::string& dir) {
  // 10 ps late reference: 1 fC down on 0.25 pF, 4 mV, so the line slows by e^0.02
  double whole = CIRCUIT_T * (std::exp(CIRCUIT_K * 0.004) - 1);
  std::vector<double> vcs;
  std::vector<double> errors = phase_step(circuit(0, 0, 0), 10, &vcs);
  near(errors[0], -10, 1e-9, "the step's own cycle");
  near(vcs[0], 0.196, 1e-12, "4 mV down for 10 ps at 0.1 fC a ps on 0.25 pF");
  near(errors[1], whole, 1e-6, "the whole correction in the next cycle with the charge at the edge");
  errors = phase_step(circuit(0, 0, 0), -10);
  near(errors[1], CIRCUIT_T * (std::exp(-CIRCUIT_K * 0.004) - 1), 1e-6, "an early reference, the other sign");

  // Charge at 350 ps, between the midpoints of stages 4 and 5 of the 87.5 ps stages: the edge launched
  // at the step takes half the correction, the next edge the rest.
  errors = phase_step(circuit(350, 0, 0), 10);
  near(errors[1], whole / 2, 1e-6, "half the correction with the centroid at half the line");
  errors = phase_step(circuit(300, 0, 0), 10);
  near(errors[1], whole * 5 / 8, 1e-6, "the fourth stage's midpoint at 306 ps, after a centroid of 300 ps");
  errors = phase_step(circuit(310, 0, 0), 10);
  near(errors[1], whole * 4 / 8, 1e-6, "the fourth stage's midpoint at 306 ps, before a centroid of 310 ps");
  errors = phase_step(circuit(200, 0, 0), 10);
  near(errors[1], whole * 6 / 8, 1e-6, "six stages after a centroid of 200 ps");

  // first-order lags: each stage takes 1 - e^(-t/tau) of the step at its midpoint, and the line the
  // mean of vbn's and vbp's
  auto lagged = [&](double tau_n, double tau_p) {
    double share = 0;
    for (int stage = 0; stage < 8; ++stage) {
      double t = (stage + 0.5) * CIRCUIT_T / 8;
      share += (2 - std::exp(-t / tau_n) - std::exp(-t / tau_p)) / 2 / 8;
    }
    return share * whole;
  };
  errors = phase_step(circuit(0, 50, 50), 10);
  near(errors[1], lagged(50, 50), 0.01 * whole, "both biases 50 ps behind vc");
  errors = phase_step(circuit(0, 40, 160), 10);
  near(errors[1], lagged(40, 160), 0.01 * whole, "vbn 40 ps and vbp 160 ps behind vc");
  check(std::fabs(lagged(40, 160) - lagged(40, 40)) > 0.05 * whole, "the slower bias is seen");

  // the pump's tail: the first comparison after a 4 mV step down takes 0.05 fC a mV of it
  LoopParameters tail = circuit(0, 0, 0);
  tail.circuit.tail_down_fc_per_mv = 0.05;
  tail.circuit.tail_time_constant_ps = 1e9;
  vcs.clear();
  errors = phase_step(tail, 10, &vcs);
  near(vcs[1] - vcs[0], (0.1 * whole - 0.05 * 4) / 0.25 * 1e-3, 1e-9, "tail of a step down");
  tail.circuit.tail_down_fc_per_mv = 0.0;
  tail.circuit.tail_up_fc_per_mv = 0.05;
  vcs.clear();
  errors = phase_step(tail, 10, &vcs);
  near(vcs[1] - vcs[0], 0.1 * whole / 0.25 * 1e-3, 1e-9, "no tail when only a step up has one");

  // linear in fref: 0.1 fC a ps at 2000 MHz and 0.2 at 1000 MHz give 0.157 at 1429 MHz
  LoopParameters between = circuit(0, 0, 0);
  between.circuit.fast.reference_mhz = 2000;
  between.circuit.slow.reference_mhz = 1000;
  between.circuit.slow.delayed = linear_charge(0.2, 0);
  vcs.clear();
  phase_step(between, 10, &vcs);
  double share = (1e6 / CIRCUIT_T - 1000) / 1000;
  near(vcs[0] - 0.2, -(0.2 + share * (0.1 - 0.2)) * 10 / 0.25 * 1e-3, 1e-12, "charge between the references");

  // the leading switch's current at this vc against the table's vc of 0.5 V
  PumpTable sloped = PumpTable::from_points({{0.1, 50, 25}, {0.5, 100, 100}}, "sloped");
  vcs.clear();
  phase_step(circuit(0, 0, 0), 10, &vcs, sloped);
  near(vcs[0] - 0.2, -1.0 * (43.75 / 100) / 0.25 * 1e-3, 1e-12, "down current at 0.2 V over that at 0.5 V");
  vcs.clear();
  phase_step(circuit(0, 0, 0), -10, &vcs, sloped);
  near(vcs[0] - 0.2, 1.0 * (62.5 / 100) / 0.25 * 1e-3, 1e-12, "up current at 0.2 V over that at 0.5 V");

  // under vref the masking mode's table
  LoopParameters masking = circuit(0, 0, 0);
  masking.vref = 0.3;
  masking.circuit.fast.masking = linear_charge(0.05, 0);
  vcs.clear();
  phase_step(masking, 10, &vcs);
  near(vcs[0] - 0.2, -0.5 / 0.25 * 1e-3, 1e-12, "masking mode below vref");
  masking.circuit.fast.masking = ChargeTable();
  throws([&] { phase_step(masking, 10); }, "no masking table under vref");

  // The front cell: 0.2 ps a mV slower as vc falls, so the 4 mV of the step's charge moves the next ph0
  // edge 0.8 ps later and the next comparison sees that much less of the correction.
  errors = phase_step(circuit(0, 0, 0), 10, nullptr, flat_pump(100, 100), sloped_front(100.0, 200.0));
  near(errors[0], -10, 1e-9, "the step's own cycle with a sloped front");
  near(errors[1], whole - 0.8, 1e-6, "the next ph0 edge 0.8 ps later after 4 mV down");
  errors = phase_step(circuit(0, 0, 0), -10, nullptr, flat_pump(100, 100), sloped_front(100.0, 200.0));
  near(errors[1], CIRCUIT_T * (std::exp(-CIRCUIT_K * 0.004) - 1) + 0.8, 1e-6,
       "the next ph0 edge 0.8 ps earlier after 4 mV up");
  errors = phase_step(circuit(0, 0, 0), 10, nullptr, flat_pump(100, 100), sloped_front(100.0, -200.0));
  near(errors[1], whole + 0.8, 1e-6, "a front that speeds up as vc falls moves ph0 the other way");

  // the path deck's shifts move each sign's centroid: 300 ps and 50 more is the half-line's 350 ps
  LoopParameters shifted = circuit(300, 0, 0);
  shifted.circuit.centroid_shift_down_ps = 50;
  errors = phase_step(shifted, 10);
  near(errors[1], whole / 2, 1e-6, "down leading takes the down shift");
  shifted.circuit.centroid_shift_down_ps = 0;
  shifted.circuit.centroid_shift_up_ps = 50;
  errors = phase_step(shifted, 10);
  near(errors[1], whole * 5 / 8, 1e-6, "down leading leaves the up shift alone");
  errors = phase_step(shifted, -10);
  near(errors[1], CIRCUIT_T * (std::exp(-CIRCUIT_K * 0.004) - 1) / 2, 1e-6, "up leading takes the up shift");

  // tables
  ChargeTable low = ChargeTable::read(dir + "/model_charge_good.txt", "low", 0.5);
  near(low.charge(10), 1.0, 1e-12, "charge between rows");
  near(low.charge(-50), -5.0, 1e-12, "charge beyond the table on the end rows' line");
  near(low.centroid(10), 30, 0, "centroid of the delayed mode");
  ChargeTable high = ChargeTable::read(dir + "/model_charge_good.txt", "high", 0.2);
  near(high.charge(20), 1.0, 1e-12, "masking mode's rows");
  near(high.centroid(100), 60, 0, "centroid held beyond the table");
  for (const char* name : {"cut", "no_newline", "old_header", "wrong_sign", "one_side", "garbled", "absent"})
    throws([&] { ChargeTable::read(dir + "/model_charge_" + name + ".txt", "low", 0.5); },
           std::string("charge table ") + name);
  throws([&] { ChargeTable::read(dir + "/model_charge_low_only.txt", "high", 0.2); }, "no rows of the mode");
  ChargeTable blind = ChargeTable::read(dir + "/model_charge_dead_zone.txt", "high", 0.2);
  near(blind.centroid(0), 30, 1e-12, "centroid across a dead zone from the rows either side");
  near(blind.centroid(-12), 42, 1e-12, "centroid between a row and the dead zone's far side");
  near(blind.centroid(-30), 50, 0, "centroid held below the table");
  near(blind.charge(2), 0.0005, 1e-12, "charge inside the dead zone");

  // fitted
  LoopParameters fitted = fit_parameters(FigureFile::read(dir + "/model_figures_known.txt"));
  FigureFile known = FigureFile::read(dir + "/model_circuit_known.txt");
  fit_circuit(fitted, known, dir + "/model_charge_good.txt", dir + "/model_charge_low_only.txt");
  near(fitted.circuit.centroid_shift_down_ps, 5, 1e-12, "path deck's centroid 5 ps after the table's, down leading");
  near(fitted.circuit.centroid_shift_up_ps, -8, 1e-12, "path deck's centroid 8 ps before the table's, up leading");
  near(fitted.circuit.bias_tau_n_ps, 40, 0, "vbn's time constant");
  near(fitted.circuit.bias_tau_p_ps, 60, 0, "vbp's time constant");
  near(fitted.circuit.tail_up_fc_per_mv, 0.02, 0, "tail of a step up");
  near(fitted.circuit.tail_down_fc_per_mv, 0.04, 0, "tail of a step down");
  near(fitted.circuit.tail_time_constant_ps, 4000, 0, "tail time constant, mean of both signs");
  near(fitted.circuit.fast.masking.vc(), 0.2, 0, "masking table's vc");
  near(fitted.circuit.fast.delayed.charge(-20), -2.0, 1e-12, "fast delayed table");
  check(fitted.circuit.slow.masking.empty(), "slow table without a masking mode");
  near(fitted.circuit.slow.reference_mhz, 600, 0, "slow table's reference");
  for (const char* name : {"bias_tau_p_ps", "slow_time_constant_ps_dn", "charge_vc_low_v", "path_lead_ps",
                           "path_centroid_ps_dn", "path_centroid_ps_up"}) {
    std::string text;
    std::ifstream file(dir + "/model_circuit_known.txt");
    for (std::string line; std::getline(file, line);)
      if (line.rfind(name, 0) != 0)
        text += line + "\n";
    LoopParameters missing = fit_parameters(FigureFile::read(dir + "/model_figures_known.txt"));
    throws([&] { fit_circuit(missing, FigureFile::from_text(text, name), dir + "/model_charge_good.txt", ""); },
           std::string("circuit figure missing: ") + name);
  }
}


// the search's races

void test_race(const std::string& dir) {
  RaceTable table = RaceTable::read(dir + "/model_race_good.txt");

  // band 2 first, then band 3 if its flight was shorter than T and band 1 if not
  check(race_band(table, 0.0, 650.0) == 0, "race pick at 650 ps: band 2 and band 1 slow, band 0");
  check(race_band(table, 0.0, 833.333) == 1, "race pick at 1200 MHz: band 1");
  check(race_band(table, 0.0, 1111.111) == 1, "race pick at 900 MHz: band 2 at 1138.5 ps is slow, band 1");
  check(race_band(table, 0.0, 1200.0) == 2, "race pick at 1200 ps: band 3 at 1620.9 ps is slow, band 2");
  check(race_band(table, 0.0, 1666.667) == 3, "race pick at 600 MHz: band 3 at 1645 ps is fast");

  // the period at which each band's flight equals it, band 1's below its rows where its flight is held
  double slope2 = 0.8 / 833.334;
  near(table.boundary(2, 0.0), (1138.2 - 833.333 * slope2) / (1 - slope2), 1e-6, "band 2's boundary between its rows");
  double slope3 = 43.0 / 833.334;
  near(table.boundary(3, 0.0), (1602.0 - 833.333 * slope3) / (1 - slope3), 1e-6,
       "band 3's boundary between its rows");
  near(table.boundary(1, 0.0), 701.0, 1e-6, "band 1's boundary below its rows");
  near(table.boundary(2, 20.0), (1158.2 - 833.333 * slope2) / (1 - slope2), 1e-6, "band 2's boundary 20 ps later");
  near(table.boundary(1, -20.0), 681.0, 1e-6, "band 1's boundary 20 ps earlier");

  // against the running line, band b at vsearch = 340.7 (b + 1) ps: at 900 MHz the running pick is band 2
  // and the circuit's band 1
  DelayTable line = circuit_line();
  LoopParameters parameters = plain();
  parameters.vsearch = vc_for(340.7);
  LoopTables running = tables_of(line, flat_pump(100, 100));
  LoopTables raced = running;
  raced.race = table;
  check(picked_band(running, parameters, 1111.111) == 2, "running pick at 900 MHz: band 2");
  check(picked_band(raced, parameters, 1111.111) == 1, "race pick at 900 MHz: band 1");
  near(race_flight(raced, parameters, 2, 1250.0), 1138.6, 1e-9, "race flight from the table");
  parameters.race_offset_ps = 3.0;
  near(race_flight(running, parameters, 2, 1250.0), 3 * 340.7 + 3.0, 1e-6,
       "race flight of the running line at vsearch with the launch offset");
  near(race_flight(raced, parameters, 2, 1250.0), 1138.6 + 3.0, 1e-9, "race flight from the table with the offset");
  std::array<double, BANDS> boundaries = band_boundaries(raced, parameters);
  near(boundaries[0], 340.7, 0.5, "band 0 kept from its running flight at vsearch");
  near(boundaries[2], table.boundary(2, 3.0), 0, "band 2 kept from its race boundary with the offset");
  near(boundaries[1], 704.0, 1e-6, "band 1 kept from its held flight plus the offset");

  // Band 2's race flies 1108.111 ps, 3 ps under T at 900 MHz, and 1114.111 ps, 3 ps over it. retime's
  // launch error of +5 ps reads the first as slower than T, and one of -5 ps the second as faster.
  auto flat_race = [](double band_2_ps) {
    return RaceTable::from_points({std::vector<RacePoint>{},
                                   {{833.333, 701.0}, {1666.667, 701.0}},
                                   {{833.333, band_2_ps}, {1666.667, band_2_ps}},
                                   {{833.333, 1602.0}, {1666.667, 1602.0}}},
                                  "flat race");
  };
  const double t900 = 1111.111;
  for (auto [flight, offset] : {std::pair(1108.111, 5.0), std::pair(1114.111, -5.0)}) {
    bool slower = offset > 0;
    std::string name = "band 2's race " + std::string(slower ? "3 ps under" : "3 ps over") + " T with " +
                       (slower ? "+5" : "-5") + " ps of launch error";
    LoopTables tables = running;
    tables.race = flat_race(flight);
    LoopParameters offset_parameters = plain();
    offset_parameters.vsearch = vc_for(340.7);
    offset_parameters.race_offset_ps = offset;
    near(race_flight(tables, offset_parameters, 2, t900), flight + offset, 1e-9, name + ": flight plus the offset");
    check(race_band(*tables.race, offset, t900) == (slower ? 1 : 2), name + ": the search's pick");
    check(race_band(*tables.race, 0.0, t900) == (slower ? 2 : 1), name + ": the opposite pick without the offset");
    check(picked_band(tables, offset_parameters, t900) == (slower ? 1 : 2), name + ": picked band");
    near(band_boundaries(tables, offset_parameters)[2], flight + offset, 1e-6, name + ": band 2's boundary");
    check(race(340, t900, tables, 2, offset) == !slower, name + ": the loop's sign");
    check(race(340, t900, tables, 2, 0.0) == slower, name + ": the loop's sign without the offset");
  }

  // The loop's sign takes the table's flight against the next ph0 edge. Band 2 runs at 1020 ps and races
  // at 1138.5 ps against 1111 ps; band 1 runs at 1000 ps and races at 701 ps against 833 ps.
  check(race(340, 1111.111, running, 2), "running band 2 at 1020 ps beats 1111 ps");
  check(!race(340, 1111.111, raced, 2), "band 2's race at 1138.5 ps loses to 1111 ps");
  check(!race(500, 833.333, running, 1), "running band 1 at 1000 ps loses to 833 ps");
  check(race(500, 833.333, raced, 1), "band 1's race at 701 ps beats 833 ps");
}

// figures and the fitted parameters

void test_figures(const std::string& dir) {
  FigureFile figures = FigureFile::read(dir + "/model_figures_known.txt");
  near(figures.get("narrow_early_ps"), -28.5, 0, "figure read back");
  check(!figures.has("not_a_figure"), "absent figure");

  LoopParameters parameters = fit_parameters(figures);
  near(parameters.vsearch, 0.455, 0, "vsearch");
  near(parameters.wide_late_ps, 70.5, 0, "wide window late edge");
  near(parameters.capacitance_pf, 0.25, 0, "loop capacitance");
  near(parameters.race_offset_ps, 1.0, 1e-12, "race offset, mean of the launch errors");
  near(parameters.preset_cycles, 8 / std::log(0.455 / 0.005), 1e-12, "preset time constant");
  near(parameters.release_ps, 49.3, 0, "release after ph0");
  near(parameters.reset_ps, 27.0, 0, "detector reset, DN the narrower");
  near(parameters.charge_ratios.delayed_up, 0.97, 0, "charge ratio, delayed mode, up");
  near(parameters.charge_ratios.delayed_down, 0.93, 0, "charge ratio, delayed mode, down");
  near(parameters.charge_ratios.masking_up, 0.91, 0, "charge ratio, masking mode, up");
  near(parameters.charge_ratios.masking_down, 0.89, 0, "charge ratio, masking mode, down");
  near(parameters.charge_ratios_slow.delayed_up, 0.97, 1e-12, "charge ratio at 600 MHz, delayed mode, up");
  near(parameters.charge_ratios_slow.masking_down, 0.89, 1e-12, "charge ratio at 600 MHz, masking mode, down");

  // cp_ref 5% over half its 1200 MHz current at 600 MHz scales the 600 MHz ratios up by 5% for the model,
  // whose pump table scales with the frequency alone; 5% under scales them down
  FigureFile slow = FigureFile::read(dir + "/model_figures_slow.txt");
  LoopParameters over = fit_parameters(slow);
  near(over.charge_ratios_slow.delayed_up, 1.05 * 1.02, 1e-12, "cp_ref over, delayed mode, up");
  near(over.charge_ratios_slow.delayed_down, 1.05 * 0.98, 1e-12, "cp_ref over, delayed mode, down");
  near(over.charge_ratios_slow.masking_up, 1.05 * 0.80, 1e-12, "cp_ref over, masking mode, up");
  near(over.charge_ratios_slow.masking_down, 1.05 * 1.00, 1e-12, "cp_ref over, masking mode, down");
  near(over.charge_ratios.masking_up, 0.91, 0, "1200 MHz ratio kept");
  std::string under_text = read_whole_file(dir + "/model_figures_slow.txt");
  under_text.replace(under_text.find("iref_600_ua = 6.3"), 17, "iref_600_ua = 5.7");
  LoopParameters under = fit_parameters(FigureFile::from_text(under_text, "under"));
  near(under.charge_ratios_slow.masking_up, 0.95 * 0.80, 1e-12, "cp_ref under, masking mode, up");
  for (const char* name : {"iref_600_ua = 6.3", "iref_1200_ua = 12.0"}) {
    std::string zero = read_whole_file(dir + "/model_figures_slow.txt");
    std::string text = name;
    zero.replace(zero.find(text), text.size(), text.substr(0, text.find('=') + 2) + "0");
    throws([&] { fit_parameters(FigureFile::from_text(zero, "zero")); }, std::string("zero ") + name);
  }
  std::string negative = read_whole_file(dir + "/model_figures_slow.txt");
  negative.replace(negative.find("charge_ratio_high_dn_600 = 1.00"), 31, "charge_ratio_high_dn_600 = -1.00");
  throws([&] { fit_parameters(FigureFile::from_text(negative, "negative")); }, "negative ratio at 600 MHz");
  throws([&] { fit_parameters(FigureFile::read(dir + "/model_figures_no_600.txt")); }, "no 600 MHz ratio");

  // the reset time is the narrower of UP and DN in either order, and both must be positive
  auto with_widths = [&](const std::string& up, const std::string& down) {
    std::string text;
    std::ifstream file(dir + "/model_figures_known.txt");
    for (std::string line; std::getline(file, line);) {
      if (line.rfind("path_reset_up_ps", 0) == 0)
        line = up.empty() ? "" : "path_reset_up_ps = " + up;
      else if (line.rfind("path_reset_dn_ps", 0) == 0)
        line = down.empty() ? "" : "path_reset_dn_ps = " + down;
      text += line + "\n";
    }
    return FigureFile::from_text(text, "widths " + up + " / " + down);
  };
  near(fit_parameters(with_widths("25.5", "38.0")).reset_ps, 25.5, 0, "detector reset, UP the narrower");
  near(fit_parameters(with_widths("38.0", "25.5")).reset_ps, 25.5, 0, "detector reset, DN the narrower");
  for (auto [up, down] : {std::pair("", "27.0"), std::pair("29.0", ""), std::pair("0", "27.0"),
                          std::pair("29.0", "-27.0")})
    throws([&] { fit_parameters(with_widths(up, down)); },
           std::string("path deck's widths '") + up + "' and '" + down + "'");

  // preset: e^(-k / tau) of the way left after k cycles, so 5 mV of 455 mV at the measured count
  near(0.455 * std::exp(-8 / preset_time_constant(8, 0.455)), 0.005, 1e-12, "preset reaches 5 mV at its count");
  near(preset_time_constant(0, 0.455), preset_time_constant(1, 0.455), 0, "preset of zero cycles counts as one");

  RetimeChecks retime = retime_checks(figures);
  check(retime.signs_right, "retime levels right");
  near(retime.worst_launch_error_ps, 1.0, 0, "worst launch error");
  FigureFile swapped = FigureFile::from_text("sign_d0p9t = 0\nsign_d1p2t = 1\nsign_d1p6t = 0\nharm_at_t = 0\n"
                                             "harm_at_2t = 1\nsign_d0p9t_held = 1\nsign_d1p2t_held = 1\n"
                                             "sign_d1p6t_held = 1\nlaunch_error_ps_d0p9t = -7\n"
                                             "launch_error_ps_d1p2t = 2\nlaunch_error_ps_d1p6t = 3\n",
                                             "swapped");
  RetimeChecks wrong = retime_checks(swapped);
  check(!wrong.signs_right, "swapped sign levels caught");
  near(wrong.worst_launch_error_ps, 7.0, 0, "worst launch error, the negative one first");
  FigureFile reversed = FigureFile::from_text("sign_d0p9t = 1\nsign_d1p2t = 0\nsign_d1p6t = 0\nharm_at_t = 0\n"
                                              "harm_at_2t = 1\nsign_d0p9t_held = 1\nsign_d1p2t_held = 1\n"
                                              "sign_d1p6t_held = 1\nlaunch_error_ps_d0p9t = 3\n"
                                              "launch_error_ps_d1p2t = 2\nlaunch_error_ps_d1p6t = -7\n",
                                              "reversed");
  near(retime_checks(reversed).worst_launch_error_ps, 7.0, 0, "worst launch error, the negative one last");

  // lines that are not figures are passed over
  FigureFile log = FigureFile::from_text("band 0 up: g 0.3 to 0.4\nicp_ua = 130.5\nFAIL x: y = z w\n", "log");
  near(log.get("icp_ua"), 130.5, 0, "figure among log lines");

  throws([&] { FigureFile::read(dir + "/model_figures_absent.txt"); }, "missing figure file");
  throws([&] { FigureFile::read(dir + "/model_figures_cut.txt"); }, "figure file cut short");
  throws([&] { FigureFile::read(dir + "/model_figures_garbled.txt"); }, "garbled figure");
  throws([&] { FigureFile::read(dir + "/model_figures_twice.txt"); }, "figure given twice");
  throws([&] { fit_parameters(FigureFile::read(dir + "/model_figures_missing.txt")); }, "figure missing");
  throws([&] { FigureFile::from_text("", "empty"); }, "empty figure file");
  throws([&] {
    FigureFile::read_all({dir + "/model_figures_known.txt", dir + "/model_figures_retime_part.txt"});
  }, "figure given in two files");
  throws([&] {
    FigureFile::read_all({dir + "/model_figures_known.txt", dir + "/model_figures_cut.txt"});
  }, "second figure file cut short");
  throws([&] {
    std::string text;
    std::ifstream file(dir + "/model_figures_known.txt");
    for (std::string line; std::getline(file, line);)
      text += (line == "narrow_late_ps = 22.5" ? std::string("narrow_late_ps = 80.0") : line) + "\n";
    fit_parameters(FigureFile::from_text(text, "order"));
  }, "narrow window outside the wide one");
  for (const char* value : {"0", "-0.25"}) {
    throws([&] {
      std::string text;
      std::ifstream file(dir + "/model_figures_known.txt");
      for (std::string line; std::getline(file, line);)
        text += (line == "loop_capacitance_pf = 0.25" ? std::string("loop_capacitance_pf = ") + value : line) + "\n";
      fit_parameters(FigureFile::from_text(text, "capacitance"));
    }, std::string("loop capacitance of ") + value);
  }
}

// listed misses: printed and counted apart from the failures, and a listed check that never ran fails

void test_listed_misses() {
  std::FILE* out = std::tmpfile();
  if (!out) {
    check(false, "no scratch file for the listed misses' lines");
    return;
  }
  Checks tally(out);
  tally.list({{"case_a", "lock", "reason a"}, {"case_b", "phase", "reason b"}, {"case_c", "vc", "reason c"}});
  tally.check(false, "case_a", "not locked", "lock");
  tally.check(true, "case_b", "ph8 off", "phase");
  tally.check(false, "case_b", "an unlabelled check of a listed case");
  tally.check(false, "case_a", "a listed label of another case", "phase");
  tally.check(false, "case_d", "a case with nothing listed", "lock");
  tally.check(true, "case_d", "a passing check");
  check(tally.listed_misses() == 1, "one listed miss");
  check(tally.listed_passes() == 1, "one listed check that passed");
  check(tally.failures() == 3, "three failures outside the list");
  tally.close();
  check(tally.failures() == 4, "the listed check that never ran fails");
  tally.close();
  check(tally.failures() == 4, "closed twice, counted once");

  std::rewind(out);
  std::string printed;
  for (int c; (c = std::fgetc(out)) != EOF;)
    printed += static_cast<char>(c);
  std::fclose(out);
  check(printed == "MISS case_a: not locked (listed: reason a)\n"
                   "LISTED PASS case_b: phase passed, listed as a miss because reason b\n"
                   "FAIL case_b: an unlabelled check of a listed case\n"
                   "FAIL case_a: a listed label of another case\n"
                   "FAIL case_d: a case with nothing listed\n"
                   "FAIL case_c: the listed check 'vc' never ran\n",
        "lines printed for the listed misses:\n" + printed);

  for (const ListedMiss& broken : {ListedMiss{"case_a", "", "reason"}, ListedMiss{"case_a", "lock", ""}}) {
    bool refused = false;
    try {
      Checks().list({broken});
    } catch (const std::invalid_argument&) {
      refused = true;
    }
    check(refused, "a listed miss without a label or a reason refused");
  }
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s CASES_DIR\n", argv[0]);
    return 2;
  }

  const std::vector<std::pair<std::string, std::function<void()>>> groups = {
      {"tables", [&] { test_tables(argv[1]); }},
      {"steering", test_steering},
      {"shift", test_shift},
      {"samples", test_samples},
      {"log slope", test_log_slope},
      {"gains", test_gains},
      {"release", test_release},
      {"detector", test_detector},
      {"detector reset", test_detector_reset},
      {"listed misses", test_listed_misses},
      {"even gain", [&] { test_even_gain(argv[1]); }},
      {"figures", [&] { test_figures(argv[1]); }},
      {"circuit", [&] { test_circuit(argv[1]); }},
      {"race", [&] { test_race(argv[1]); }},
  };
  for (const auto& [name, body] : groups) {
    try {
      body();
    } catch (const std::exception& error) {
      check(false, name + " stopped: " + error.what());
    }
  }

  std::printf("%d passed, %d failed\n", passed, failed);
  return failed == 0 ? 0 : 1;
}
