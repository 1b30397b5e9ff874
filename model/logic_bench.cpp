#include "fit.hpp"
#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cuatro;

namespace {

constexpr double SETTLED_PS = 2.0;
constexpr double STATIC_PHASE_PS = 10.0;
constexpr long LOCK_LIMIT = 64;
constexpr int MISS_SAMPLES = 8;
constexpr int DROP_SAMPLES = 4;
constexpr double RELOCK_STEP = 0.02;
constexpr double RAMP_PS = 0.25;
constexpr long RAMP_SETTLE = 4000;
constexpr double SLOWEST_MHZ = 600.0;

constexpr int ADDR_BAND = 1;

const char* const SHORT_BAND = "a forced band whose delay at vsearch is under half the period cannot pull in";
const char* const SHORT_RELOCK =
    "after the end stop the relock runs at a period where every band is under half the period";

const std::vector<ListedMiss> LISTED_MISSES = {
    {"band_write_tt", "lock after the write", SHORT_BAND},
    {"end_stop_tt", "vc pinned at the end stop", SHORT_RELOCK},
    {"end_stop_tt", "ph8 at the end stop", SHORT_RELOCK},
};

// the tables of one corner with the loop parameters fitted at that corner, as the model bench fits them
struct Corner {
  LoopTables tables;
  LoopParameters parameters;
};

// A corner without a race table races on the running line's flight at vsearch, and says so.
Corner read_corner(const std::string& dir, const std::string& name) {
  std::string prefix = dir + "/model_";
  std::string figures_path = prefix + "figures_" + name + ".txt";
  Corner corner{{DelayTable::read(prefix + "dline_" + name + ".txt"), FrontTable::read(prefix + "front_" + name + ".txt"),
                 PumpTable::read(prefix + "pump_" + name + ".txt"), std::nullopt},
                fit_parameters(FigureFile::read(figures_path))};
  fit_circuit(corner.parameters, FigureFile::read(figures_path), prefix + "charge_" + name + ".txt",
              prefix + "charge_600_" + name + ".txt");
  std::string race_path = prefix + "race_" + name + ".txt";
  if (std::ifstream(race_path)) {
    corner.tables.race = RaceTable::read(race_path);
    std::printf("%s: races from %s\n", name.c_str(), race_path.c_str());
  } else {
    std::printf("%s: no %s, so the races take the running line's flight at vsearch\n", name.c_str(),
                race_path.c_str());
  }
  return corner;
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
  check(bench.unfilled_releases() == 0, name,
        std::to_string(bench.unfilled_releases()) + " releases without one logic cycle of a running line under hold");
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

// The pump's charge tables leave a static phase error, so ph8 is held to the specification's static
// phase error and to its own phase of 64 edges before.
void locked_end(const std::string& name, Bench& bench) {
  double before = bench.loop().phase_error();
  bench.run(64);
  double error = bench.loop().phase_error();
  check(bench.locked() && !bench.ctrl().cal_fail, name, "not locked at the end");
  check(std::fabs(error) <= STATIC_PHASE_PS, name, "ph8 " + std::to_string(error) + " ps from ph0 at the end");
  check(std::fabs(error - before) <= SETTLED_PS, name,
        "ph8 moved " + std::to_string(error - before) + " ps over the last 64 edges");
}

void report(const std::string& name, Bench& bench) {
  std::printf("%s: band %d, vc %.3f V, D %.1f ps, T %.1f ps, ph8 %+.2f ps, lock %d, cal_fail %d\n", name.c_str(),
              bench.band(), bench.loop().vc(), bench.loop().delay(), bench.loop().period(),
              bench.loop().phase_error(), static_cast<int>(bench.ctrl().lock), static_cast<int>(bench.ctrl().cal_fail));
}

// settings from the tables

// A write from the band that the search picks to another band that can hold the same period, the pair
// with the widest span of such periods. The search picks band p from its delay at vsearch up to band
// p + 1's, and band w holds from its delay at the top of the window to its delay at the bottom, each end
// pulled in by the relock step. A far write takes a band two or more away. A write within pull-in takes
// any other band, at periods where the written band's delay at vsearch lies over T/2 and under 3T/2 by
// more than the detector's reset time, so that its first comparisons complete.
struct BandWrite {
  int picked = -1;
  int written = -1;
  double period_ps = -1.0;
};

BandWrite band_write_plan(const Corner& corner, bool within_pull_in) {
  const DelayTable& delay = corner.tables.delay;
  const LoopParameters& parameters = corner.parameters;
  std::array<double, BANDS> boundaries = band_boundaries(corner.tables, parameters);
  BandWrite plan;
  double span = 0.0;
  double plan_fast = 0.0;
  double plan_slow = 0.0;
  for (int picked = 0; picked < BANDS; ++picked) {
    double picked_fast = boundaries[picked];
    double picked_slow = picked + 1 < BANDS ? boundaries[picked + 1] : period_of(SLOWEST_MHZ);
    for (int written = 0; written < BANDS; ++written) {
      if (written == picked || (!within_pull_in && std::abs(written - picked) < 2))
        continue;
      double fast = std::max(picked_fast, band_reach_ps(delay, corner.tables.pump, written, false));
      double slow = std::min(picked_slow, band_reach_ps(delay, corner.tables.pump, written, true));
      if (within_pull_in) {
        double at_vsearch = delay.smooth_delay(written, parameters.vsearch);
        fast = std::max(fast, (at_vsearch + parameters.reset_ps) / 1.5);
        slow = std::min(slow, 2.0 * (at_vsearch - parameters.reset_ps));
      }
      fast *= 1.0 + RELOCK_STEP;
      slow /= 1.0 + RELOCK_STEP;
      if (fast >= slow)
        continue;
      if (plan.picked < 0 || slow / fast > span) {
        span = slow / fast;
        plan = {picked, written, 0.5 * (fast + slow)};
        plan_fast = fast;
        plan_slow = slow;
      }
    }
  }
  if (plan.picked >= 0)
    std::printf("band write%s: band %d picked and band %d held from %.1f to %.1f ps, written at %.1f ps, where "
                "band %d delays %.1f ps at vsearch\n",
                within_pull_in ? " within pull-in" : "", plan.picked, plan.written, plan_fast, plan_slow,
                plan.period_ps, plan.written, delay.smooth_delay(plan.written, parameters.vsearch));
  return plan;
}

// cases

void cold_start(const std::string& name, const Corner& corner, double mhz, Figures& figures, bool settles = true) {
  Bench bench(corner.tables, corner.parameters, period_of(mhz));
  bench.reset(4);
  bench.run(800);
  report(name, bench);

  int expected = picked_band(corner.tables, corner.parameters, period_of(mhz));
  check(bench.band() == expected, name, "band " + std::to_string(bench.band()) + ", expected " + std::to_string(expected));
  lock_time(name, bench, figures);
  if (settles)
    locked_end(name, bench);
  else
    check(bench.locked() && !bench.ctrl().cal_fail, name, "not locked at the end");
  common_checks(name, bench);
}

void no_false_lock(const std::string& name, const Corner& corner, double mhz, Figures& figures) {
  Bench bench(corner.tables, corner.parameters, period_of(mhz));
  bench.reset(4);
  bench.run(800);
  report(name, bench);
  lock_time(name, bench, figures);
  common_checks(name, bench);
}

void unreachable(const std::string& name, const Corner& corner, double period_ps, Figures& figures) {
  Bench bench(corner.tables, corner.parameters, period_ps);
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

void band_write(const std::string& name, const Corner& corner, bool within_pull_in, Figures& figures) {
  BandWrite plan = band_write_plan(corner, within_pull_in);
  if (plan.picked < 0) {
    check(false, name,
          within_pull_in ? "no period at which one band is picked and another can hold and pull in"
                         : "no period at which one band is picked and a band two or more away can hold");
    return;
  }
  Bench bench(corner.tables, corner.parameters, plan.period_ps);
  bench.reset(4);
  bench.run(600);
  check(bench.band() == plan.picked && bench.locked(), name,
        "not locked in band " + std::to_string(plan.picked) + " before the write");
  lock_time(name, bench, figures);

  long hold_rises = bench.hold_rises();
  long hold_falls = bench.hold_falls();
  bench.write(ADDR_BAND, plan.written);
  bench.run(800);
  report(name, bench);
  check(bench.hold_rises() == hold_rises + 1, name, "vc not held after the write");
  check(bench.hold_falls() == hold_falls + 1, name, "loop not released after the write");
  check(bench.band() == plan.written, name, "band " + std::to_string(bench.band()) + " after the write");
  check(bench.locked() && !bench.ctrl().cal_fail, name,
        "not locked in band " + std::to_string(plan.written) + " after the write", "lock after the write");
  common_checks(name, bench);
}

void reset_in_search(const std::string& name, const Corner& corner, double mhz, Figures& figures) {
  Bench bench(corner.tables, corner.parameters, period_of(mhz));
  bench.reset(4);
  bool launched = bench.run_until([&] { return static_cast<bool>(bench.ctrl().lvl); }, 400);
  check(launched, name, "no search launch before the reset");
  bench.run(9);
  check(bench.ctrl().hold && !bench.ctrl().run, name, "not searching at the reset");
  bench.reset(3);
  check(!bench.reset_values_bad(), name, "outputs not at their reset values in reset");
  bench.run(800);
  report(name, bench);

  int expected = picked_band(corner.tables, corner.parameters, period_of(mhz));
  check(bench.band() == expected, name, "band " + std::to_string(bench.band()) + ", expected " + std::to_string(expected));
  lock_time(name, bench, figures);
  locked_end(name, bench);
  common_checks(name, bench);
}

// The end-stop cases start locked in band 3, at the slowest reference of the range or, where the
// races keep band 2 there, 2% beyond band 3's race boundary.
double band3_period(const Corner& corner) {
  std::array<double, BANDS> boundaries = band_boundaries(corner.tables, corner.parameters);
  return std::max(period_of(SLOWEST_MHZ), 1.02 * boundaries[3]);
}

// edges at which vc reached the end stop, ph8 passed the watched edge and lock fell, -1 for never
struct Ramp {
  long pinned = -1;
  long passed = -1;
  long lock_fell = -1;
};

// The period is ramped slowly from the case's start, so the loop tracks it until vc
// sits on the bottom of the window, and then on to band 3's slow reach with ph8 early by the offset.
// With stop_at_drop the ramp ends at the edge where lock falls.
Ramp ramp_to_stop(Bench& bench, double reach, double offset_ps, double watched_edge_ps, bool stop_at_drop = false) {
  Ramp ramp;
  double period = bench.loop().period();
  double target = reach - offset_ps;
  long limit = static_cast<long>(std::ceil((target - period) / RAMP_PS)) + RAMP_SETTLE;
  for (long edge = 0; edge < limit; ++edge) {
    period = std::min(target, period + RAMP_PS);
    bench.loop().set_period(period);
    bench.run(1);
    bool at_stop = bench.loop().vc() <= bench.loop().pump_table().vc_low();
    if (at_stop && ramp.pinned < 0)
      ramp.pinned = bench.edges();
    if (!at_stop)
      ramp.pinned = -1;
    if (ramp.passed < 0 && bench.loop().phase_error() < watched_edge_ps)
      ramp.passed = bench.edges();
    if (ramp.passed >= 0 && ramp.lock_fell < 0 && !bench.locked()) {
      ramp.lock_fell = bench.edges();
      if (stop_at_drop)
        break;
    }
    if (period >= target && ramp.pinned >= 0 && bench.edges() - ramp.pinned > 400)
      break;
  }
  return ramp;
}

// the count of win_in samples from ph8 leaving the narrow window to lock falling
void drop_count(const std::string& name, const Ramp& ramp) {
  long after = ramp.lock_fell - ramp.passed;
  if (ramp.lock_fell >= 0)
    std::printf("%s: lock dropped %ld reference cycles after ph8 left the narrow window\n", name.c_str(), after);
  check(ramp.lock_fell >= 0 && ramp.passed >= 0 && after <= 4 * (MISS_SAMPLES + 4) &&
            after >= 4 * (MISS_SAMPLES - 1),
        name,
        ramp.lock_fell < 0 ? "lock never dropped at the end stop"
                           : "lock dropped " + std::to_string(after) +
                                 " reference cycles after ph8 left the narrow window");
}

// S3 with win_in: ph8 settles between the narrow and the wide window, where only the count of
// samples with win_in low can drop lock, and it must not drop before that count. The checks of vc
// and ph8 read the end of the run, after the relock that follows the drop.
void end_stop(const std::string& name, const Corner& corner, Figures& figures) {
  const int band = 3;
  const LoopParameters& parameters = corner.parameters;
  double reach = band_reach_ps(corner.tables.delay, corner.tables.pump, band, true);
  double offset = 0.5 * (parameters.narrow_early_ps + parameters.wide_early_ps);
  Bench bench(corner.tables, parameters, band3_period(corner));
  bench.reset(4);
  bench.run(600);
  check(bench.band() == band && bench.locked(), name, "not locked in band 3 before the ramp");
  lock_time(name, bench, figures);

  Ramp ramp = ramp_to_stop(bench, reach, offset, parameters.narrow_early_ps);
  report(name, bench);

  check(ramp.pinned >= 0, name, "vc never pinned at the window edge", "vc pinned at the end stop");
  check(std::fabs(bench.loop().phase_error() - offset) < 1.0, name,
        "ph8 " + std::to_string(bench.loop().phase_error()) + " ps from ph0 at the end stop, expected " +
            std::to_string(offset) + " ps",
        "ph8 at the end stop");
  drop_count(name, ramp);
  common_checks(name, bench);
}

// The same end stop with its checks read at the edge where lock drops. Lock falls while the ramp is still
// moving, so with vc pinned ph8 lies RAMP_PS an edge beyond the narrow window for each edge since it left
// it, and at the offset once the ramp has ended.
void end_stop_at_drop(const std::string& name, const Corner& corner, Figures& figures) {
  const int band = 3;
  const LoopParameters& parameters = corner.parameters;
  double reach = band_reach_ps(corner.tables.delay, corner.tables.pump, band, true);
  double offset = 0.5 * (parameters.narrow_early_ps + parameters.wide_early_ps);
  Bench bench(corner.tables, parameters, band3_period(corner));
  bench.reset(4);
  bench.run(600);
  check(bench.band() == band && bench.locked(), name, "not locked in band 3 before the ramp");
  lock_time(name, bench, figures);

  Ramp ramp = ramp_to_stop(bench, reach, offset, parameters.narrow_early_ps, true);
  report(name, bench);

  check(ramp.lock_fell >= 0 && ramp.pinned >= 0, name, "vc not pinned at the window edge where lock drops");
  double expected = std::max(offset, parameters.narrow_early_ps - RAMP_PS * (ramp.lock_fell - ramp.passed));
  check(ramp.lock_fell >= 0 && std::fabs(bench.loop().phase_error() - expected) < 1.0, name,
        "ph8 " + std::to_string(bench.loop().phase_error()) + " ps from ph0 where lock drops, expected " +
            std::to_string(expected) + " ps");
  check(bench.loop().phase_error() > parameters.wide_early_ps, name,
        "ph8 " + std::to_string(bench.loop().phase_error()) + " ps from ph0 where lock drops, beyond the wide window");
  drop_count(name, ramp);
  common_checks(name, bench);
}

// S3 with win_out: vc on its end stop with ph8 still inside the narrow window, then a step of the
// period puts ph8 beyond the wide window, and lock must drop on the win_out count
void end_stop_out(const std::string& name, const Corner& corner, Figures& figures) {
  const int band = 3;
  const LoopParameters& parameters = corner.parameters;
  double reach = band_reach_ps(corner.tables.delay, corner.tables.pump, band, true);
  Bench bench(corner.tables, parameters, band3_period(corner));
  bench.reset(4);
  bench.run(600);
  check(bench.band() == band && bench.locked(), name, "not locked in band 3 before the ramp");
  lock_time(name, bench, figures);

  Ramp ramp = ramp_to_stop(bench, reach, 0.5 * parameters.narrow_early_ps, parameters.narrow_early_ps);
  check(ramp.pinned >= 0, name, "vc never pinned at the window edge");
  check(ramp.passed < 0 && bench.locked(), name, "lock lost at the end stop with ph8 inside the narrow window");

  double offset = parameters.wide_early_ps - 0.5 * (parameters.narrow_early_ps - parameters.wide_early_ps);
  bench.loop().set_period(reach - offset);
  long stepped = bench.edges();
  bool dropped = bench.run_until([&] { return !bench.locked(); }, 400);
  report(name, bench);
  long after = bench.edges() - stepped;
  if (dropped)
    std::printf("%s: lock dropped %ld reference cycles after ph8 left the wide window\n", name.c_str(), after);
  check(dropped && after <= 4 * (DROP_SAMPLES + 4), name,
        dropped ? "lock dropped " + std::to_string(after) + " reference cycles after ph8 left the wide window"
                : "lock never dropped beyond the wide window");
  common_checks(name, bench);
}

void relock(const std::string& name, const Corner& corner, double mhz, double step, Figures& figures) {
  Bench bench(corner.tables, corner.parameters, period_of(mhz));
  bench.reset(4);
  bench.run(600);
  check(bench.locked(), name, "not locked before the step");
  lock_time(name, bench, figures);

  bench.loop().set_period(period_of(mhz * (1.0 + step)));
  std::vector<double> errors;
  for (int edge = 0; edge < 1200; ++edge) {
    bench.run(1);
    errors.push_back(bench.loop().phase_error());
  }
  report(name, bench);

  // counted until ph8 stays within 2 ps of its final phase, as in the model bench
  double final_error = errors.back();
  long last_out = 0;
  for (std::size_t k = 0; k < errors.size(); ++k)
    if (std::fabs(errors[k] - final_error) > SETTLED_PS)
      last_out = static_cast<long>(k) + 1;
  bool settled = last_out + 64 < static_cast<long>(errors.size());
  long cycles = last_out;
  if (settled) {
    std::printf("%s: within %.0f ps of its final phase (%+.2f ps) %ld reference cycles after the step\n",
                name.c_str(), SETTLED_PS, final_error, cycles);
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
    Corner tt = read_corner(dir, "tt");
    Corner ss = read_corner(dir, "ss");

    // The schedule against a line whose log-slope is even over every band, with the charge of 130 uA a
    // ps of error that gives it a g of about 0.39, on the tt figures otherwise. Its races take the even
    // line's flight, since a race table belongs to the tt line.
    Corner even{{DelayTable::read(dir + "/model_dline_even.txt"), tt.tables.front,
                 PumpTable::read(dir + "/model_pump_even.txt"), std::nullopt},
                tt.parameters};
    fit_circuit(even.parameters, FigureFile::read(dir + "/model_figures_tt.txt"), dir + "/model_charge_even.txt",
                dir + "/model_charge_even_600.txt");
    Figures figures;
    checks().list(LISTED_MISSES);

    const LoopParameters& p = tt.parameters;
    std::printf("tt parameters: vsearch %.3f V, vref %.3f V, C %.4f pF, windows %.1f / %.1f / %.1f / %.1f ps, "
                "dl_bias %.1f / %.1f ps, centroid shifts %+.1f / %+.1f ps\n",
                p.vsearch, p.vref, p.capacitance_pf, p.wide_early_ps, p.narrow_early_ps, p.narrow_late_ps,
                p.wide_late_ps, p.circuit.bias_tau_n_ps, p.circuit.bias_tau_p_ps, p.circuit.centroid_shift_down_ps,
                p.circuit.centroid_shift_up_ps);
    for (const auto& [name, corner] : {std::make_pair("tt", &tt), std::make_pair("ss", &ss)}) {
      std::array<double, BANDS> boundaries = band_boundaries(corner->tables, corner->parameters);
      std::printf("%s: the search keeps band 1 from %.1f ps, band 2 from %.1f ps and band 3 from %.1f ps\n", name,
                  boundaries[1], boundaries[2], boundaries[3]);
    }
    std::vector<Gain> gains = loop_gains(tt.tables.delay, tt.tables.pump, tt.parameters,
                                         band_boundaries(tt.tables, tt.parameters), 0.0, period_of(SLOWEST_MHZ));
    for (const Gain& gain : gains)
      std::printf("tt band %d %s: g %.3f to %.3f\n", gain.band, gain.up ? "up" : "down", gain.minimum, gain.maximum);

    cold_start("cold_tt_600", tt, 600, figures);
    cold_start("cold_tt_900", tt, 900, figures);
    cold_start("cold_tt_1200", tt, 1200, figures);
    no_false_lock("cold_ss_1200", ss, 1200, figures);

    cold_start("cold_even_600", even, 600, figures, false);
    cold_start("cold_even_900", even, 900, figures, false);
    cold_start("cold_even_1200", even, 1200, figures, false);

    unreachable("fast_tt", tt, band_reach_ps(tt.tables.delay, tt.tables.pump, 0, false) / 1.1, figures);
    unreachable("slow_tt", tt, band_reach_ps(tt.tables.delay, tt.tables.pump, 3, true) * 1.1, figures);

    band_write("band_write_tt", tt, false, figures);
    band_write("band_write_pull_in_tt", tt, true, figures);
    reset_in_search("reset_search_tt_900", tt, 900, figures);
    end_stop("end_stop_tt", tt, figures);
    end_stop_at_drop("end_stop_drop_tt", tt, figures);
    end_stop_out("end_stop_out_tt", tt, figures);

    relock("relock_tt_600_up", tt, 600, RELOCK_STEP, figures);
    relock("relock_tt_600_down", tt, 600, -RELOCK_STEP, figures);
    relock("relock_tt_1200_up", tt, 1200, RELOCK_STEP, figures);
    relock("relock_tt_1200_down", tt, 1200, -RELOCK_STEP, figures);

    checks().close();

    // -1 marks a figure that a case never reached
    std::printf("lock_cycles = %ld\n", figures.lock_missing ? -1L : figures.lock_cycles);
    std::printf("relock_cycles = %ld\n", figures.relock_missing ? -1L : figures.relock_cycles);
    std::printf("unreachable_flagged = %d\n", figures.unreachable_passed == 2 ? 1 : 0);
    std::printf("listed_misses = %d\n", checks().listed_misses());
    std::printf("listed_passes = %d\n", checks().listed_passes());
    std::printf("failures = %d\n", checks().failures());
  } catch (const std::exception& error) {
    std::fprintf(stderr, "logic bench: %s\n", error.what());
    return 2;
  }
  return 0;
}
