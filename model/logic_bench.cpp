#include "Vcuatro_ctrl.h"
#include "loop.hpp"
#include "verilated.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <memory>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cuatro;

namespace {

constexpr double LOCK_ERROR_PS = 2.0;
constexpr double FALSE_LOCK_PS = 40.0;
constexpr long LOCK_LIMIT = 64;
constexpr int MISS_SAMPLES = 8;

constexpr int ADDR_BAND = 1;

int failures = 0;

void check(bool condition, const std::string& name, const std::string& what) {
  if (!condition) {
    ++failures;
    std::printf("FAIL %s: %s\n", name.c_str(), what.c_str());
  }
}

int therm_band(int therm) {
  switch (therm) {
    case 0: return 0;
    case 1: return 1;
    case 3: return 2;
    case 7: return 3;
    default: return -1;
  }
}

double period_of(double mhz) { return 1e6 / mhz; }

// the verilated controller around the loop model, one reference edge at a time
class Bench {
 public:
  Bench(const DelayTable& delay, const PumpTable& pump, double period_ps)
      : context_(std::make_unique<VerilatedContext>()),
        ctrl_(std::make_unique<Vcuatro_ctrl>(context_.get())),
        loop_(delay, pump, LoopParameters{}, period_ps, 0.0) {
    // clock the reset synchroniser high first. Verilator starts every flop at 0, so the internal
    // reset would otherwise never fall and the first reset would not reach the other flops.
    ctrl_->clk = 0;
    ctrl_->rst_n = 1;
    ctrl_->eval();
    for (int i = 0; i < 2; ++i) {
      ctrl_->clk = 1;
      ctrl_->eval();
      ctrl_->clk = 0;
      ctrl_->eval();
    }
  }

  ~Bench() { ctrl_->final(); }

  void reset(int logic_cycles) {
    ctrl_->rst_n = 0;
    ctrl_->eval();
    observe();
    check_reset_values();
    for (int i = 0; i < 4 * logic_cycles; ++i)
      reference_edge();
    check_reset_values();
    ctrl_->rst_n = 1;
    ctrl_->eval();
    release_edge_ = -1;
    lock_edge_ = -1;
  }

  void run(long edges) {
    for (long i = 0; i < edges; ++i)
      reference_edge();
  }

  // runs until the condition holds, false if it did not within the limit
  template <typename Condition>
  bool run_until(Condition condition, long limit) {
    for (long i = 0; i < limit; ++i) {
      if (condition())
        return true;
      reference_edge();
    }
    return condition();
  }

  void write(int address, int data) {
    write_pending_ = true;
    write_address_ = address;
    write_data_ = data;
  }

  Loop& loop() { return loop_; }
  Vcuatro_ctrl& ctrl() { return *ctrl_; }
  long edges() const { return edges_; }
  long release_edge() const { return release_edge_; }
  long lock_edge() const { return lock_edge_; }
  long false_locks() const { return false_locks_; }
  long violations() const { return violations_; }
  long wrong_races() const { return wrong_races_; }
  long lock_rises() const { return lock_rises_; }
  long hold_rises() const { return hold_rises_; }
  long hold_falls() const { return hold_falls_; }
  bool cal_fail_seen() const { return cal_fail_seen_; }
  bool lock_seen() const { return lock_rises_ > 0; }
  int band() const { return therm_band(ctrl_->therm); }
  bool locked() const { return ctrl_->lock; }
  bool reset_values_bad() const { return reset_values_bad_; }

 private:
  void reference_edge() {
    bool lvl_before = loop_.controls().lvl;
    loop_.edge();
    ++edges_;

    // a race must give the answer of the line at vsearch
    const Controls& controls = loop_.controls();
    if (controls.lvl && !lvl_before && !controls.run) {
      double at_vsearch = loop_.delay_table().delay(controls.band, loop_.parameters().vsearch);
      if ((loop_.delay() < loop_.period()) != (at_vsearch < loop_.period()))
        ++wrong_races_;
    }
    if (edges_ % 4 == 0)
      logic_edge();
  }

  void logic_edge() {
    const Samples& samples = loop_.samples();
    ctrl_->sign = samples.sign;
    ctrl_->win_in = samples.win_in;
    ctrl_->win_out = samples.win_out;
    ctrl_->harm = samples.harm;
    ctrl_->reg_sel = write_pending_;
    ctrl_->reg_wr = write_pending_;
    ctrl_->reg_addr = write_address_;
    ctrl_->reg_wdata = write_data_;
    ctrl_->clk = 1;
    ctrl_->eval();
    write_pending_ = false;
    ctrl_->reg_sel = 0;
    ctrl_->reg_wr = 0;
    ctrl_->clk = 0;
    ctrl_->eval();
    observe();
  }

  void observe() {
    bool hold = ctrl_->hold;
    bool lock = ctrl_->lock;
    if (hold && !hold_before_)
      ++hold_rises_;
    if (!hold && hold_before_) {
      ++hold_falls_;
      if (release_edge_ < 0)
        release_edge_ = edges_;
    }
    if (lock && !lock_before_) {
      ++lock_rises_;
      if (std::fabs(loop_.delay() - loop_.period()) > FALSE_LOCK_PS)
        ++false_locks_;
      if (lock_edge_ < 0)
        lock_edge_ = edges_;
    }
    hold_before_ = hold;
    lock_before_ = lock;
    cal_fail_seen_ = cal_fail_seen_ || ctrl_->cal_fail;

    if (ctrl_->rst_n && ((lock && hold) || (ctrl_->start != !hold) || band() < 0))
      ++violations_;

    Controls controls;
    controls.start = ctrl_->start;
    controls.hold = hold;
    controls.run = ctrl_->run;
    controls.lvl = ctrl_->lvl;
    controls.band = std::max(band(), 0);
    controls.lock = lock;
    loop_.apply(controls);
  }

  void check_reset_values() {
    const Vcuatro_ctrl& c = *ctrl_;
    if (!(c.hold && !c.start && c.run && !c.lvl && c.therm == 0 && !c.lock && !c.cal_fail))
      reset_values_bad_ = true;
  }

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vcuatro_ctrl> ctrl_;
  Loop loop_;
  long edges_ = 0;
  long release_edge_ = -1;
  long lock_edge_ = -1;
  long false_locks_ = 0;
  long violations_ = 0;
  long wrong_races_ = 0;
  long lock_rises_ = 0;
  long hold_rises_ = 0;
  long hold_falls_ = 0;
  bool hold_before_ = true;
  bool lock_before_ = false;
  bool cal_fail_seen_ = false;
  bool reset_values_bad_ = false;
  bool write_pending_ = false;
  int write_address_ = 0;
  int write_data_ = 0;
};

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

// reference edges from release to lock, checked and kept for the worst figure
void lock_time(const std::string& name, const Bench& bench, Figures& figures) {
  if (bench.lock_edge() < 0 || bench.release_edge() < 0) {
    check(false, name, "no lock after release");
    figures.lock_missing = true;
    return;
  }
  long cycles = bench.lock_edge() - bench.release_edge();
  check(cycles <= LOCK_LIMIT, name, "lock " + std::to_string(cycles) + " reference cycles after release");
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
                Figures& figures) {
  Bench bench(delay, pump, period_of(mhz));
  bench.reset(4);
  bench.run(800);
  report(name, bench);

  int expected = search_band(delay, LoopParameters{}, period_of(mhz));
  check(bench.band() == expected, name, "band " + std::to_string(bench.band()) + ", expected " + std::to_string(expected));
  lock_time(name, bench, figures);
  locked_end(name, bench);
  common_checks(name, bench);
}

void no_false_lock(const std::string& name, const DelayTable& delay, const PumpTable& pump, double mhz,
                   Figures& figures) {
  Bench bench(delay, pump, period_of(mhz));
  bench.reset(4);
  bench.run(800);
  report(name, bench);
  lock_time(name, bench, figures);
  common_checks(name, bench);
}

void unreachable(const std::string& name, const DelayTable& delay, const PumpTable& pump, double period_ps,
                 Figures& figures) {
  Bench bench(delay, pump, period_ps);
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
  Bench bench(delay, pump, period_ps);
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
  Bench bench(delay, pump, period_of(mhz));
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
  Bench bench(delay, pump, start);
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
  Bench bench(delay, pump, period_of(mhz));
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
    Figures figures;

    std::vector<Gain> gains = loop_gains(tt, pump, LoopParameters{}, period_of(600));
    for (const Gain& gain : gains)
      std::printf("tt band %d %s: g %.3f to %.3f\n", gain.band, gain.up ? "up" : "down", gain.minimum, gain.maximum);

    cold_start("cold_tt_600", tt, pump, 600, figures);
    cold_start("cold_tt_900", tt, pump, 900, figures);
    cold_start("cold_tt_1200", tt, pump, 1200, figures);
    no_false_lock("cold_ss_1200", ss, pump, 1200, figures);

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
    std::printf("failures = %d\n", failures);
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic bench: %s\n", error.what());
    return 2;
  }
  return 0;
}
