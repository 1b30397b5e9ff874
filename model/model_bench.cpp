#include "fit.hpp"
#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cuatro;

namespace {

constexpr double FASTEST_MHZ = 1200.0;
constexpr double SLOWEST_MHZ = 600.0;
constexpr double BOUNDARY_STEP = 0.0025;
constexpr double FREQUENCY_STEP = 0.02;
constexpr double SETTLED_PS = 2.0;
constexpr double RACE_VC_LIMIT = 0.005;
constexpr double LAUNCH_LIMIT_PS = 5.0;
constexpr int RESET_CYCLES = 1;
constexpr long LOCK_EDGES = 800;
constexpr long SETTLE_EDGES = 600;
constexpr long STEP_EDGES = 1200;

struct Case {
  std::string name;
  double period_ps;
};

// 600, 900 and 1200 MHz, and 0.25% steps either side of every band boundary of the search inside the range
std::vector<Case> cases(const std::array<double, BANDS>& boundaries) {
  std::vector<Case> list;
  for (double mhz : {600.0, 900.0, 1200.0})
    list.push_back({"f" + std::to_string(static_cast<int>(mhz)), period_of(mhz)});
  for (int band = 1; band < BANDS; ++band) {
    double boundary = boundaries[band];
    for (int step : {-2, -1, 1, 2}) {
      double period = boundary * (1.0 + BOUNDARY_STEP * step);
      if (period < period_of(FASTEST_MHZ) || period > period_of(SLOWEST_MHZ))
        continue;
      list.push_back({"b" + std::to_string(band) + (step < 0 ? "m" : "p") + std::to_string(std::abs(step)), period});
    }
  }
  return list;
}

// A case that never locks counts the cycles that it ran, and its failed lock checks are kept apart from
// the others.
struct Acquisition {
  long lock_cycles = 0;
  long relock_cycles = 0;
  long masking_locks = 0;
  long relock_masking = 0;
  int lock_misses = 0;
  bool complete = true;
};

// cp_cmp sets s high, the masking mode, for vc below vref
bool masking(const Bench& bench) { return bench.loop().vc() < bench.loop().parameters().vref; }

void report(const std::string& name, const Bench& bench) {
  std::printf("%s: T %.1f ps, band %d, vc %.3f V, D %.1f ps, ph8 %+.2f ps, lock %d, cal_fail %d, mode %s\n",
              name.c_str(), bench.loop().period(), bench.band(), bench.loop().vc(), bench.loop().delay(),
              bench.loop().phase_error(), static_cast<int>(bench.ctrl().lock),
              static_cast<int>(bench.ctrl().cal_fail), masking(bench) ? "masking" : "delayed");
}

// power-up with an empty loop capacitor, one logic cycle of reset, then the search and the lock
bool cold_start(const std::string& name, Bench& bench, double ref_settle_cycles, Acquisition& figures) {
  bench.reset(RESET_CYCLES);
  bench.run(LOCK_EDGES);
  report(name, bench);

  const Loop& loop = bench.loop();
  int expected = picked_band(loop.tables(), loop.parameters(), loop.period());
  int failures = checks().failures();
  check(bench.band() == expected, name, "band " + std::to_string(bench.band()) + ", expected " + std::to_string(expected));
  check(bench.races() == 2, name, std::to_string(bench.races()) + " search races");
  check(bench.worst_race_vc_error() <= RACE_VC_LIMIT, name,
        "vc " + std::to_string(1e3 * bench.worst_race_vc_error()) + " mV off vsearch at a race");
  check(bench.wrong_races() == 0, name, std::to_string(bench.wrong_races()) + " races answer unlike their flight at vsearch");
  check(bench.false_locks() == 0, name, "lock asserted with |D - T| over 40 ps");
  check(bench.violations() == 0, name, std::to_string(bench.violations()) + " logic edges break the output rules");
  if (bench.release_edge() >= 0)
    check(bench.release_edge() - bench.reset_release_edge() >= ref_settle_cycles, name,
          "loop released before cp_ref settles");
  bool others = checks().failures() != failures;

  // lock, held to the end
  failures = checks().failures();
  check(bench.locked() && !bench.ctrl().cal_fail, name, "not locked at the end");
  check(bench.release_edge() >= 0 && bench.lock_edge() >= 0, name, "no lock after release");
  if (checks().failures() != failures) {
    long run = bench.edges() - bench.reset_release_edge();
    std::printf("%s: no lock, counted as the %ld reference cycles run after reset release\n", name.c_str(), run);
    figures.lock_cycles = std::max(figures.lock_cycles, run);
    figures.lock_misses += checks().failures() - failures;
    return false;
  }
  if (others)
    return false;

  if (masking(bench))
    ++figures.masking_locks;
  long cycles = bench.lock_edge() - bench.reset_release_edge();
  std::printf("%s: released %ld and locked %ld reference cycles after reset release\n", name.c_str(),
              bench.release_edge() - bench.reset_release_edge(), cycles);
  figures.lock_cycles = std::max(figures.lock_cycles, cycles);
  return true;
}

// a 2% step of the reference, counted until ph8 stays within 2 ps of its final phase
void relock(const std::string& name, Bench& bench, double step, Acquisition& figures) {
  bench.run(SETTLE_EDGES);
  double period = bench.loop().period();
  bench.loop().set_period(period / (1.0 + step));

  std::vector<double> errors;
  for (long edge = 0; edge < STEP_EDGES; ++edge) {
    bench.run(1);
    errors.push_back(bench.loop().phase_error());
  }
  report(name, bench);
  if (masking(bench))
    ++figures.relock_masking;

  double final_error = errors.back();
  long last_out = 0;
  for (std::size_t k = 0; k < errors.size(); ++k)
    if (std::fabs(errors[k] - final_error) > SETTLED_PS)
      last_out = static_cast<long>(k) + 1;
  int failures = checks().failures();
  check(last_out + 64 < static_cast<long>(errors.size()), name, "ph8 not settled by the end of the run");
  check(bench.locked() && !bench.ctrl().cal_fail, name, "not locked at the end");
  check(bench.false_locks() == 0 && bench.violations() == 0, name, "false lock or broken output rule");
  if (checks().failures() != failures) {
    figures.complete = false;
    return;
  }
  std::printf("%s: within %.0f ps of its final phase (%+.2f ps) %ld reference cycles after the step\n", name.c_str(),
              SETTLED_PS, final_error, last_out);
  figures.relock_cycles = std::max(figures.relock_cycles, last_out);
}

void usage(const char* program) {
  std::fprintf(stderr,
               "usage: %s --delay TABLE --front TABLE --pump TABLE --charge TABLE --charge-600 TABLE "
               "[--race TABLE] --figures FILE...\n",
               program);
}

}  // namespace

int main(int argc, char** argv) {
  std::string delay_path;
  std::string front_path;
  std::string race_path;
  std::string pump_path;
  std::string charge_path;
  std::string charge_slow_path;
  std::vector<std::string> figure_paths;
  for (int i = 1; i < argc; ++i) {
    std::string option = argv[i];
    if (i + 1 >= argc) {
      usage(argv[0]);
      return 2;
    }
    if (option == "--delay")
      delay_path = argv[++i];
    else if (option == "--front")
      front_path = argv[++i];
    else if (option == "--race")
      race_path = argv[++i];
    else if (option == "--pump")
      pump_path = argv[++i];
    else if (option == "--charge")
      charge_path = argv[++i];
    else if (option == "--charge-600")
      charge_slow_path = argv[++i];
    else if (option == "--figures")
      figure_paths.push_back(argv[++i]);
    else {
      usage(argv[0]);
      return 2;
    }
  }
  if (delay_path.empty() || front_path.empty() || pump_path.empty() || charge_path.empty() || charge_slow_path.empty() ||
      figure_paths.empty()) {
    usage(argv[0]);
    return 2;
  }

  try {
    LoopTables tables{DelayTable::read(delay_path), FrontTable::read(front_path), PumpTable::read(pump_path),
                      std::nullopt};
    if (!race_path.empty())
      tables.race = RaceTable::read(race_path);
    const DelayTable& delay = tables.delay;
    const PumpTable& pump = tables.pump;

    FigureFile figures = FigureFile::read_all(figure_paths);
    LoopParameters parameters = fit_parameters(figures);
    // The gains need none of the circuit's timing, so a pump whose slow tail its bench could not fit
    // still gives them, with the acquisition figures withheld.
    bool circuit = true;
    for (const char* name : {"slow_charge_fc_per_mv_up", "slow_charge_fc_per_mv_dn", "slow_time_constant_ps_up",
                             "slow_time_constant_ps_dn"})
      if (!figures.has(name)) {
        check(false, "circuit", std::string("no ") + name + " from the pump bench");
        circuit = false;
      }
    if (circuit)
      fit_circuit(parameters, figures, charge_path, charge_slow_path);
    RetimeChecks retime = retime_checks(figures);
    double ref_settle = figures.get("ref_settle_cycles");

    std::printf("model: vsearch %.3f V, vref %.3f V, preset time constant %.2f cycles, release %.1f ps after ph0, "
                "detector reset %.1f ps\n",
                parameters.vsearch, parameters.vref, parameters.preset_cycles, parameters.release_ps,
                parameters.reset_ps);
    if (tables.race)
      std::printf("model: races from %s, %.2f ps of launch offset\n", race_path.c_str(), parameters.race_offset_ps);
    else
      std::printf("model: races on the running line's flight at vsearch, %.2f ps of launch offset\n",
                  parameters.race_offset_ps);
    for (const auto& [mhz, ratios] : {std::make_pair(parameters.pump_reference_mhz, parameters.charge_ratios),
                                      std::make_pair(parameters.slow_reference_mhz, parameters.charge_ratios_slow)})
      std::printf("model: charge per ps of error over the pump table's current scaled to %.0f MHz, delayed mode "
                  "%.3f up and %.3f down, masking mode %.3f up and %.3f down\n",
                  mhz, ratios.delayed_up, ratios.delayed_down, ratios.masking_up, ratios.masking_down);
    std::printf("model: vc steps at the charge's centroid by the pump bench's charge against error, vbn and vbp "
                "follow it by %.1f and %.1f ps, and each step shifts the pump's zero-error charge by %.4f (up) or "
                "%.4f (down) fC a mV, decaying over %.0f ps\n",
                parameters.circuit.bias_tau_n_ps, parameters.circuit.bias_tau_p_ps,
                parameters.circuit.tail_up_fc_per_mv, parameters.circuit.tail_down_fc_per_mv,
                parameters.circuit.tail_time_constant_ps);
    std::printf("model: centroids moved to the path deck's by %+.1f ps (down leading) and %+.1f ps (up leading)\n",
                parameters.circuit.centroid_shift_down_ps, parameters.circuit.centroid_shift_up_ps);
    std::array<double, BANDS> boundaries = band_boundaries(tables, parameters);
    for (int band = 0; band < BANDS; ++band)
      std::printf("band %d: kept from %.1f ps, front %.1f ps at vsearch\n", band, boundaries[band],
                  tables.front.delay(band, parameters.vsearch));
    std::printf("model: g = r Icp D |d ln D / dvc| / C with r linear in fref between the two, the log-slope over "
                "%.0f mV on a monotone cubic through ln D\n",
                LOG_STEP_V * 1e3);
    check(retime.signs_right, "retime", "sign or harm levels of the retime bench are wrong");
    check(retime.worst_launch_error_ps <= LAUNCH_LIMIT_PS, "retime",
          "launch error " + std::to_string(retime.worst_launch_error_ps) + " ps");

    // gain over the bands and the range, each direction
    std::vector<Gain> gains =
        loop_gains(delay, pump, parameters, boundaries, period_of(FASTEST_MHZ), period_of(SLOWEST_MHZ));
    std::vector<Gain> up, down;
    for (const Gain& gain : gains) {
      std::printf("band %d %s: g %.3f to %.3f\n", gain.band, gain.up ? "up" : "down", gain.minimum, gain.maximum);
      (gain.up ? up : down).push_back(gain);
    }
    GainSpan all = gain_span(gains);
    GainSpan at_slowest = gain_at(delay, pump, parameters, picked_band(tables, parameters, period_of(SLOWEST_MHZ)),
                                  period_of(SLOWEST_MHZ));
    GainSpan at_fastest = gain_at(delay, pump, parameters, picked_band(tables, parameters, period_of(FASTEST_MHZ)),
                                  period_of(FASTEST_MHZ));
    GainSpan span_up = gain_span(up);
    GainSpan span_down = gain_span(down);

    // acquisition
    Acquisition figures_out;
    figures_out.complete = circuit;
    for (const Case& item : circuit ? cases(boundaries) : std::vector<Case>{}) {
      for (double step : {FREQUENCY_STEP, -FREQUENCY_STEP}) {
        std::string name = item.name + (step > 0 ? "_up" : "_down");
        Bench bench(tables, parameters, item.period_ps, 0.0);
        if (!cold_start(name, bench, ref_settle, figures_out)) {
          figures_out.complete = false;
          continue;
        }
        relock(name, bench, step, figures_out);
      }
    }

    std::printf("g_min = %.4f\n", all.minimum);
    std::printf("g_max = %.4f\n", all.maximum);
    std::printf("g_min_up = %.4f\ng_max_up = %.4f\n", span_up.minimum, span_up.maximum);
    std::printf("g_min_down = %.4f\ng_max_down = %.4f\n", span_down.minimum, span_down.maximum);
    std::printf("g_min_600 = %.4f\ng_max_600 = %.4f\n", at_slowest.minimum, at_slowest.maximum);
    std::printf("g_min_1200 = %.4f\ng_max_1200 = %.4f\n", at_fastest.minimum, at_fastest.maximum);
    std::printf("masking_locks = %ld\n", figures_out.masking_locks);
    std::printf("masking_relocks = %ld\n", figures_out.relock_masking);

    // A case that never locked fails the cold start's row on the cycles that it ran. Any other failed
    // check withholds both acquisition figures, so that their rows have no value and fail.
    if (circuit && checks().failures() == figures_out.lock_misses)
      std::printf("lock_cycles = %ld\n", figures_out.lock_cycles);
    if (figures_out.complete && checks().failures() == 0)
      std::printf("relock_cycles = %ld\n", figures_out.relock_cycles);
    std::printf("failures = %d\n", checks().failures());
  } catch (const std::exception& error) {
    std::fprintf(stderr, "model bench: %s\n", error.what());
    return 2;
  }
  return 0;
}
