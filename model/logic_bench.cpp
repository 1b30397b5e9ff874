#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cuatro;

namespace {

constexpr double LOCK_ERROR_PS = 2.0;
constexpr long LOCK_LIMIT = 64;
constexpr int MISS_SAMPLES = 8;

constexpr int ADDR_BAND = 1;

Checks checks;

void check(bool condition, const std::string& name, const std::string& what) {
  checks.check(condition, name, what);
}

struct Figures {
  long lock_cycles = 0;
  bool lock_missing = false;
  long relock_cycles = 0;
  bool relock_missing = false;
  int unreachable_passed = 0;
};

void common_checks(const std::string& name, const Bench& bench) {
  check(bench.false_locks() == 0,
        name, "lock asserted " + std::to_string(bench.false_locks()) + " times with |D - T| over 40 ps");
  check(bench.wrong_races() == 0, name, std::to_string(bench.wrong_races()) + " search races run with vc off vsearch");
  check(bench.violations() == 0, name, std::to_string(bench.violations()) + " logic edges break the output rules");
}

// reference edges from reset release to lock, checked and kept for the worst figure
void lock_time(const std::string& name, const Bench& bench, Figures& figures) {
  if (bench.lock_edge() < 0 || bench.release_edge() < 0) {
    check(false, name, "no lock after release");
    figures.lock_missing = true;
    return;
  }
  long cycles = bench.lock_edge() - bench.reset_release_edge();
  std::printf("%s: lock %ld reference cycles after reset release\n", name.c_str(), cycles);
  check(cycles <= LOCK_LIMIT, name, "lock " + std::to_string(cycles) + " reference cycles after reset release");
  figures.lock_cycles = std::max(figures.lock_cycles, cycles);
}

void locked_end(const std::string& name, Bench& bench) {
  double error = bench.loop().phase_error();
  check(bench.locked() && !bench.ctrl().cal_fail, name, "not locked at the end");
  check(std::fabs(error) <= LOCK_ERROR_PS, name, "ph8 " + std::to_string(error) + " ps from ph0 at the end");
}

void report(const std::string& name, Bench& bench) {
  std::printf("%s: band %d, vc %.3f V, D %.1f ps, T %.1f ps, ph8 %+.2f ps, lock %d, cal_fail %d\n", name.c_str(),
              bench.band(), bench.loop().vc(), bench.loop().delay(), bench.loop().period(),
              bench.loop().phase_error(), static_cast<int>(bench.ctrl().lock), static_cast<int>(bench.ctrl().cal_fail));
}

// cases

void cold_start(const std::string& name, const DelayTable& delay, const PumpTable& pump, double mhz,
                Figures& figures, bool settles = true) {
  Bench bench(delay, pump, LoopParameters{}, period_of(mhz));
  bench.reset(4);
  bench.run(800);
  report(name, bench);

  int expected = search_band(delay, LoopParameters{}, period_of(mhz));
  check(bench.band() == expected, name, "band " + std::to_string(bench.band()) + ", expected " + std::to_string(expected));
  lock_time(name, bench, figures);
  if (settles)
    locked_end(name, bench);
  else
    check(bench.locked() && !bench.ctrl().cal_fail, name, "not locked at the end");
  common_checks(name, bench);
}

void no_false_lock(const std::string& name, const DelayTable& delay, const PumpTable& pump, double mhz,
                   Figures& figures) {
  Bench bench(delay, pump, LoopParameters{}, period_of(mhz));
  bench.reset(4);
  bench.run(800);
  report(name, bench);
  lock_time(name, bench, figures);
  common_checks(name, bench);
}

void unreachable(const std::string& name, const DelayTable& delay, const PumpTable& pump, double period_ps,
                 Figures& figures) {
  Bench bench(delay, pump, LoopParameters{}, period_ps);
  bench.reset(4);
  bench.run(800);
  report(name, bench);
  bool flagged = bench.cal_fail_seen() && bench.ctrl().cal_fail && !bench.lock_seen();
  check(bench.cal_fail_seen() && bench.ctrl().cal_fail, name, "cal_fail not raised");
  check(!bench.lock_seen(), name, "lock asserted outside every band");
  common_checks(name, bench);
  if (flagged)
    ++figures.unreachable_passed;
}

void band_write(const std::string& name, const DelayTable& delay, const PumpTable& pump, double period_ps,
                Figures& figures) {
  Bench bench(delay, pump, LoopParameters{}, period_ps);
  bench.reset(4);
  bench.run(600);
  check(bench.band() == 0 && bench.locked(), name, "not locked in band 0 before the write");
  lock_time(name, bench, figures);

  long hold_rises = bench.hold_rises();
  long hold_falls = bench.hold_falls();
  bench.write(ADDR_BAND, 3);
  bench.run(800);
  report(name, bench);
  check(bench.hold_rises() == hold_rises + 1, name, "vc not held after the write");
  check(bench.hold_falls() == hold_falls + 1, name, "loop not released after the write");
  check(bench.band() == 3, name, "band " + std::to_string(bench.band()) + " after the write");
  common_checks(name, bench);
}

void reset_in_search(const std::string& name, const DelayTable& delay, const PumpTable& pump, double mhz,
                     Figures& figures) {
  Bench bench(delay, pump, LoopParameters{}, period_of(mhz));
  bench.reset(4);
  bool launched = bench.run_until([&] { return static_cast<bool>(bench.ctrl().lvl); }, 400);
  check(launched, name, "no search launch before the reset");
  bench.run(9);
  check(bench.ctrl().hold && !bench.ctrl().run, name, "not searching at the reset");
  bench.reset(3);
  check(!bench.reset_values_bad(), name, "outputs not at their reset values in reset");
  bench.run(800);
  report(name, bench);

  int expected = search_band(delay, LoopParameters{}, period_of(mhz));
  check(bench.band() == expected, name, "band " + std::to_string(bench.band()) + ", expected " + std::to_string(expected));
  lock_time(name, bench, figures);
  locked_end(name, bench);
  common_checks(name, bench);
}

// vc driven onto the bottom of the window by a slow ramp of the period, so ph8 ends 35 ps early,
// between the narrow and the wide window, where only the win_in count can drop lock
void end_stop(const std::string& name, const DelayTable& delay, const PumpTable& pump, Figures& figures) {
  const int band = 3;
  double start = 0.5 * (delay.delay(band, LoopParameters{}.vsearch) + band_reach_ps(delay, pump, band, true));
  double target = band_reach_ps(delay, pump, band, true) + 35.0;
  Bench bench(delay, pump, LoopParameters{}, start);
  bench.reset(4);
  bench.run(600);
  check(bench.band() == band && bench.locked(), name, "not locked in band 3 before the ramp");
  lock_time(name, bench, figures);

  double period = start;
  long pinned = -1;
  long outside = -1;
  long lock_fell = -1;
  const double narrow_early = LoopParameters{}.narrow_early_ps;
  for (long edge = 0; edge < 4000; ++edge) {
    period = std::min(target, period + 0.25);
    bench.loop().set_period(period);
    bench.run(1);
    bool at_stop = bench.loop().vc() <= bench.loop().pump_table().vc_low();
    if (at_stop && pinned < 0)
      pinned = bench.edges();
    if (!at_stop)
      pinned = -1;
    if (outside < 0 && bench.loop().phase_error() < narrow_early)
      outside = bench.edges();
    if (outside >= 0 && lock_fell < 0 && !bench.locked())
      lock_fell = bench.edges();
    if (period >= target && pinned >= 0 && bench.edges() - pinned > 400)
      break;
  }
  report(name, bench);

  check(pinned >= 0, name, "vc never pinned at the window edge");
  check(std::fabs(bench.loop().phase_error() + 35.0) < 1.0, name,
        "ph8 " + std::to_string(bench.loop().phase_error()) + " ps from ph0 at the end stop, expected -35 ps");
  long allowed = 4 * (MISS_SAMPLES + 4);
  check(lock_fell >= 0 && outside >= 0 && lock_fell - outside <= allowed, name,
        lock_fell < 0 ? "lock never dropped at the end stop"
                      : "lock dropped " + std::to_string(lock_fell - outside) +
                            " reference cycles after ph8 left the narrow window");
  common_checks(name, bench);
}

void relock(const std::string& name, const DelayTable& delay, const PumpTable& pump, double mhz, double step,
            Figures& figures) {
  Bench bench(delay, pump, LoopParameters{}, period_of(mhz));
  bench.reset(4);
  bench.run(600);
  check(bench.locked(), name, "not locked before the step");
  lock_time(name, bench, figures);

  bench.loop().set_period(period_of(mhz * (1.0 + step)));
  long stepped = bench.edges();
  long last_out = stepped;
  for (int edge = 0; edge < 1200; ++edge) {
    bench.run(1);
    if (std::fabs(bench.loop().phase_error()) > LOCK_ERROR_PS)
      last_out = bench.edges();
  }
  report(name, bench);

  bool settled = std::fabs(bench.loop().phase_error()) <= LOCK_ERROR_PS;
  long cycles = last_out - stepped;
  if (settled) {
    std::printf("%s: within %.0f ps %ld reference cycles after the step\n", name.c_str(), LOCK_ERROR_PS, cycles);
    figures.relock_cycles = std::max(figures.relock_cycles, cycles);
  } else {
    figures.relock_missing = true;
  }
  locked_end(name, bench);
  common_checks(name, bench);
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: %s CASES_DIR\n", argv[0]);
    return 2;
  }
  std::string dir = argv[1];

  try {
    DelayTable tt = DelayTable::read(dir + "/model_dline_tt.txt");
    DelayTable ss = DelayTable::read(dir + "/model_dline_ss.txt");
    PumpTable pump = PumpTable::read(dir + "/model_pump_tt.txt");
    DelayTable even = DelayTable::read(dir + "/model_dline_even.txt");
    PumpTable low_gain = PumpTable::read(dir + "/model_pump_low_gain.txt");
    Figures figures;

    std::vector<Gain> gains = loop_gains(tt, pump, LoopParameters{}, 0.0, period_of(600));
    for (const Gain& gain : gains)
      std::printf("tt band %d %s: g %.3f to %.3f\n", gain.band, gain.up ? "up" : "down", gain.minimum, gain.maximum);

    cold_start("cold_tt_600", tt, pump, 600, figures);
    cold_start("cold_tt_900", tt, pump, 900, figures);
    cold_start("cold_tt_1200", tt, pump, 1200, figures);
    no_false_lock("cold_ss_1200", ss, pump, 1200, figures);

    // The schedule against a loop whose g is inside the specification's range throughout. Above vref
    // the pump's 12 ps dead zone can leave ph8 short of 2 ps, so these cases judge lock, not settling.
    cold_start("cold_even_600", even, low_gain, 600, figures, false);
    cold_start("cold_even_900", even, low_gain, 900, figures, false);
    cold_start("cold_even_1200", even, low_gain, 1200, figures, false);

    unreachable("fast_tt", tt, pump, band_reach_ps(tt, pump, 0, false) / 1.1, figures);
    unreachable("slow_tt", tt, pump, band_reach_ps(tt, pump, 3, true) * 1.1, figures);

    band_write("band_write_tt", tt, pump, 600.0, figures);
    reset_in_search("reset_search_tt_900", tt, pump, 900, figures);
    end_stop("end_stop_tt", tt, pump, figures);

    relock("relock_tt_600_up", tt, pump, 600, 0.02, figures);
    relock("relock_tt_600_down", tt, pump, 600, -0.02, figures);
    relock("relock_tt_1200_up", tt, pump, 1200, 0.02, figures);
    relock("relock_tt_1200_down", tt, pump, 1200, -0.02, figures);

    // -1 marks a figure that a case never reached
    std::printf("lock_cycles = %ld\n", figures.lock_missing ? -1L : figures.lock_cycles);
    std::printf("relock_cycles = %ld\n", figures.relock_missing ? -1L : figures.relock_cycles);
    std::printf("unreachable_flagged = %d\n", figures.unreachable_passed == 2 ? 1 : 0);
    std::printf("failures = %d\n", checks.failures());
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic bench: %s\n", error.what());
    return 2;
  }
  return 0;
}
