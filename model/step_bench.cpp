#include "fit.hpp"
#include "loop.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdio>
#include <cstdlib>
#include <fstream>
#include <iterator>
#include <map>
#include <sstream>
#include <stdexcept>
#include <string>
#include <vector>

using namespace cuatro;

namespace {

constexpr double PHASE_STEP = 0.05;
constexpr double FREQUENCY_STEP = 0.02;
constexpr double LEAST_CORRECTION_PS = 0.5;

[[noreturn]] void fail(const std::string& what) { throw std::runtime_error(what); }

double number(const std::string& text, const std::string& what) {
  char* end = nullptr;
  errno = 0;
  double value = std::strtod(text.c_str(), &end);
  if (text.empty() || *end != '\0' || errno != 0 || !std::isfinite(value))
    fail(what + ": '" + text + "' is not a number");
  return value;
}

std::string read_text(const std::string& path) {
  std::ifstream file(path, std::ios::binary);
  if (!file)
    fail(path + ": cannot open");
  std::string text((std::istreambuf_iterator<char>(file)), std::istreambuf_iterator<char>());
  if (text.empty())
    fail(path + ": empty");
  if (text.back() != '\n')
    fail(path + ": last line is cut short");
  return text;
}

// edge times in ps from the "edges = N" and "edge_K = T" lines of cuatro_measure edges
std::vector<double> read_edges(const std::string& path) {
  std::istringstream stream(read_text(path));
  std::string line;
  long count = -1;
  std::vector<double> edges;
  while (std::getline(stream, line)) {
    std::istringstream words(line);
    std::string name, equals, value, rest;
    if (!(words >> name >> equals >> value) || equals != "=" || (words >> rest))
      fail(path + ": cannot read '" + line + "'");
    if (name == "edges") {
      if (count >= 0)
        fail(path + ": edges given twice");
      count = static_cast<long>(number(value, path));
    } else if (name == "edge_" + std::to_string(edges.size())) {
      edges.push_back(number(value, path) * 1e12);
    } else {
      fail(path + ": unexpected '" + name + "'");
    }
  }
  if (count < 0)
    fail(path + ": no edge count");
  if (count != static_cast<long>(edges.size()))
    fail(path + ": " + std::to_string(edges.size()) + " edges against a count of " + std::to_string(count));
  for (std::size_t k = 1; k < edges.size(); ++k)
    if (edges[k] <= edges[k - 1])
      fail(path + ": edge " + std::to_string(k) + " does not follow the one before");
  return edges;
}

// the rows (vc, value) of the one band the loop runs in, under the header band vc NAME
std::vector<std::pair<double, double>> read_band_rows(const std::string& path, int band, const std::string& name) {
  std::istringstream stream(read_text(path));
  std::string line;
  bool header = false;
  std::vector<std::pair<double, double>> rows;
  while (std::getline(stream, line)) {
    if (!header && !line.empty() && line[0] == '#')
      continue;
    std::istringstream words(line);
    std::vector<std::string> fields{std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
    if (!header) {
      if (fields != std::vector<std::string>{"band", "vc", name})
        fail(path + ": header is not 'band vc " + name + "'");
      header = true;
      continue;
    }
    if (fields.size() != 3)
      fail(path + ": row '" + line + "' does not have three fields");
    if (number(fields[0], path) != band)
      fail(path + ": a row of band " + fields[0] + " in the table of band " + std::to_string(band));
    rows.push_back({number(fields[1], path), number(fields[2], path)});
  }
  if (!header)
    fail(path + ": no header");
  return rows;
}

// The other bands copy the one in use, since the tables need all four and the comparison never leaves
// this band.
DelayTable read_band(const std::string& path, int band) {
  std::vector<DelayPoint> points;
  for (const auto& [vc, delay] : read_band_rows(path, band, "delay_ps"))
    points.push_back({vc, delay});
  std::array<std::vector<DelayPoint>, BANDS> bands;
  bands.fill(points);
  return DelayTable::from_points(bands, path);
}

FrontTable read_front_band(const std::string& path, int band) {
  std::vector<FrontPoint> points;
  for (const auto& [vc, delay] : read_band_rows(path, band, "front_ps"))
    points.push_back({vc, delay});
  std::array<std::vector<FrontPoint>, BANDS> bands;
  bands.fill(points);
  return FrontTable::from_points(bands, path);
}

constexpr int SETTLE_EDGES = 400;
constexpr double BACK_PS = 2.0;

// ph8 minus ph0 at each ph0 edge from first to last: each ph0 edge owns the ph8 edges within half a
// period of it
std::vector<double> phase_errors(const std::vector<double>& reference, const std::vector<double>& feedback,
                                 double period, int first, int last) {
  std::vector<double> errors;
  for (int k = first; k <= last; ++k) {
    auto low = std::lower_bound(feedback.begin(), feedback.end(), reference[k] - period / 2);
    auto high = std::lower_bound(low, feedback.end(), reference[k] + period / 2);
    if (high - low != 1) {
      std::ostringstream message;
      message << high - low << " ph8 edges within half a period of the ph0 edge at " << reference[k]
              << " ps, need exactly one";
      fail(message.str());
    }
    errors.push_back(*low - reference[k]);
  }
  return errors;
}

// The model on the same step from its own settled state: locked in the band with the logic's lock
// high, so the steering mode is frozen as in the transistor run, each error taken against its own
// before the step.
std::vector<double> model_response(const LoopTables& tables, const LoopParameters& parameters, int band,
                                   double period, bool phase, int cycles, double& before, double& vc) {
  Loop loop(tables, parameters, period, tables.delay.vc_at(band, period));
  Controls controls;
  controls.start = true;
  controls.hold = false;
  controls.run = true;
  controls.band = band;
  controls.lock = true;
  loop.apply(controls);
  for (int k = 0; k < SETTLE_EDGES; ++k)
    loop.edge();
  before = loop.charge_error();
  vc = loop.vc();

  std::vector<double> response;
  if (phase)
    loop.shift_reference(PHASE_STEP * period);
  else
    loop.set_period(period / (1.0 + FREQUENCY_STEP));
  for (int k = 0; k < cycles; ++k) {
    loop.edge();
    response.push_back(loop.charge_error() - before);
  }
  return response;
}

// the first cycle after which every error lies within 2 ps of the settled one, or -1
int back_within(const std::vector<double>& response, double settled) {
  int back = -1;
  for (int k = static_cast<int>(response.size()) - 1; k >= 0; --k) {
    if (std::fabs(response[k] - settled) > BACK_PS)
      break;
    back = k;
  }
  return back;
}

struct Arguments {
  std::map<std::string, std::string> values;
  std::string get(const std::string& name) const {
    auto found = values.find(name);
    if (found == values.end())
      fail("missing --" + name);
    return found->second;
  }
};

const char* USAGE =
    "usage: step_bench --delay TABLE --front TABLE --charge TABLE --figures FILE --ref PH0_EDGES --fb PH8_EDGES\n"
    "                  --band B"
    "                  --period PS --step phase|frequency --cycles N\n";

Arguments parse(int argc, char** argv) {
  static const std::vector<std::string> names{"delay", "front", "charge", "figures", "ref",
                                              "fb",    "band",  "period", "step",    "cycles"};
  Arguments arguments;
  for (int i = 1; i < argc; i += 2) {
    std::string word = argv[i];
    if (word.rfind("--", 0) != 0 || std::find(names.begin(), names.end(), word.substr(2)) == names.end())
      fail("unknown argument '" + word + "'");
    if (i + 1 >= argc)
      fail(word + " needs a value");
    arguments.values[word.substr(2)] = argv[i + 1];
  }
  for (const std::string& name : names)
    arguments.get(name);
  return arguments;
}

int run(const Arguments& arguments) {
  double period = number(arguments.get("period"), "--period");
  double band_number = number(arguments.get("band"), "--band");
  if (band_number != std::floor(band_number) || band_number < 0 || band_number >= BANDS)
    fail("--band is not 0 to 3");
  int band = static_cast<int>(band_number);
  std::string kind = arguments.get("step");
  if (kind != "phase" && kind != "frequency")
    fail("--step is neither phase nor frequency");
  bool phase = kind == "phase";
  double cycles_number = number(arguments.get("cycles"), "--cycles");
  if (cycles_number != std::floor(cycles_number) || cycles_number < 3 || cycles_number > 200)
    fail("--cycles is not a whole number from 3 to 200");
  int cycles = static_cast<int>(cycles_number);

  // The loop bench's own block runs: the band in use with its front cell, the pump's charge in the
  // delayed mode at 1200 MHz, dl_bias's step, the pump's step run and the pump path deck. It measures
  // no current table, so the pump's current is taken as flat over vc, which holds the charge at the
  // table's own vc.
  LoopTables tables{read_band(arguments.get("delay"), band), read_front_band(arguments.get("front"), band),
                    PumpTable::from_points({{0.0, 1.0, 1.0}, {1.0, 1.0, 1.0}}, "flat current"), std::nullopt};
  FigureFile figures = FigureFile::read(arguments.get("figures"));
  LoopParameters parameters;
  parameters.vsearch = figures.get("vsearch_v");
  parameters.vref = figures.get("vref_v");
  parameters.capacitance_pf = figures.get("loop_capacitance_pf");
  parameters.pump_reference_mhz = figures.get("pump_reference_mhz");
  if (parameters.capacitance_pf <= 0 || parameters.pump_reference_mhz <= 0)
    fail(figures.source() + ": loop capacitance or pump reference out of range");
  if (std::fabs(1e6 / period - parameters.pump_reference_mhz) > 0.001 * parameters.pump_reference_mhz)
    fail("the step runs at " + std::to_string(1e6 / period) + " MHz, away from the charge table's " +
         std::to_string(parameters.pump_reference_mhz) + " MHz");
  fit_circuit(parameters, figures, arguments.get("charge"), "");
  double reset_up = figures.get("path_reset_up_ps");
  double reset_down = figures.get("path_reset_dn_ps");
  if (!(reset_up > 0 && reset_down > 0))
    fail(figures.source() + ": the detector's reset widths must be positive");
  parameters.reset_ps = std::min(reset_up, reset_down);

  std::vector<double> reference = read_edges(arguments.get("ref"));
  std::vector<double> feedback = read_edges(arguments.get("fb"));
  if (reference.size() < 3)
    fail("fewer than three ph0 edges");

  // Every ph0 interval is T, T plus the phase step once, or T/1.02 from the frequency step on.
  // Anything else is a missing or extra edge.
  double shifted = period * (1.0 + PHASE_STEP);
  double fast = period / (1.0 + FREQUENCY_STEP);
  int step_edge = -1;
  for (int k = 1; k < static_cast<int>(reference.size()); ++k) {
    double interval = reference[k] - reference[k - 1];
    bool plain = std::fabs(interval - period) < (period - fast) / 2;
    bool stepped = phase ? std::fabs(interval - shifted) < (shifted - period) / 2
                         : std::fabs(interval - fast) < (period - fast) / 2;
    if (stepped && (phase || step_edge < 0)) {
      if (phase && step_edge >= 0)
        fail("a second phase step at " + std::to_string(reference[k]) + " ps");
      step_edge = k;
    } else if (plain) {
      if (!phase && step_edge >= 0)
        fail("a ph0 interval of T after the frequency step, at " + std::to_string(reference[k]) + " ps");
    } else if (!stepped) {
      fail("a ph0 interval of " + std::to_string(interval) + " ps at " + std::to_string(reference[k]) +
           " ps, a missing or extra edge");
    }
  }
  if (step_edge < 0)
    fail("no " + kind + " step in the ph0 edges");
  if (step_edge < 2)
    fail("no settled cycle before the step");
  int last = step_edge + cycles - 1;
  if (last >= static_cast<int>(reference.size()))
    fail("the ph0 edges end before " + std::to_string(cycles) + " cycles after the step");

  std::vector<double> errors = phase_errors(reference, feedback, period, step_edge - 1, last);
  double base = errors[0];
  std::vector<double> transistor;
  for (int k = 0; k < cycles; ++k)
    transistor.push_back(errors[k + 1] - base);

  double model_before = 0.0;
  double model_vc = 0.0;
  std::vector<double> model =
      model_response(tables, parameters, band, period, phase, cycles, model_before, model_vc);

  // The phase step passes through the line for one cycle, so the first correction is the error of the
  // next cycle against the one before the step; the frequency step's is the change over that cycle.
  double correction = phase ? transistor[1] : transistor[1] - transistor[0];
  if (std::fabs(correction) < LEAST_CORRECTION_PS) {
    std::ostringstream message;
    message << kind << " step: the transistor loop corrected by " << correction
            << " ps in the first cycle, too little to compare against";
    fail(message.str());
  }
  double worst = 0.0;
  int worst_cycle = 0;
  for (int k = 0; k < cycles; ++k)
    if (std::fabs(model[k] - transistor[k]) > worst) {
      worst = std::fabs(model[k] - transistor[k]);
      worst_cycle = k;
    }

  // the frequency step settles to a new error, the phase step to the one before it
  double settled_transistor = phase ? 0.0 : transistor.back();
  double settled_model = phase ? 0.0 : model.back();
  std::printf("%s step at ph0 edge %d: transistor error before %.2f ps, model %.2f ps at vc %.4f V\n", kind.c_str(),
              step_edge, base, model_before, model_vc);
  const CircuitParameters& circuit = parameters.circuit;
  std::printf("model: dl_bias %.1f / %.1f ps (vbn / vbp), pump tail %.4f / %.4f fC a mV over %.0f ps, charge "
              "%.3f fC at -20 ps and %.3f fC at +20 ps, centroid %.1f and %.1f ps with the path deck's shifts of "
              "%+.1f and %+.1f ps, front %.2f ps at %.4f V and %.2f ps at %.4f V\n",
              circuit.bias_tau_n_ps, circuit.bias_tau_p_ps, circuit.tail_up_fc_per_mv, circuit.tail_down_fc_per_mv,
              circuit.tail_time_constant_ps, circuit.fast.delayed.charge(-20), circuit.fast.delayed.charge(20),
              circuit.fast.delayed.centroid(-20), circuit.fast.delayed.centroid(20), circuit.centroid_shift_down_ps,
              circuit.centroid_shift_up_ps, tables.front.delay(band, model_vc - 0.005), model_vc - 0.005,
              tables.front.delay(band, model_vc + 0.005), model_vc + 0.005);
  std::printf("cycle transistor_ps model_ps\n");
  for (int k = 0; k < cycles; ++k)
    std::printf("%d %.3f %.3f\n", k, transistor[k], model[k]);
  std::printf("first_correction_ps = %.3f\n", correction);
  std::printf("worst_cycle = %d\n", worst_cycle);
  std::printf("transistor_back_cycle = %d\n", back_within(transistor, settled_transistor));
  std::printf("model_back_cycle = %d\n", back_within(model, settled_model));
  std::printf("%s_step_error_pct = %.2f\n", kind.c_str(), 100.0 * worst / std::fabs(correction));
  if (phase)
    std::printf("model_error_pct = %.2f\n", 100.0 * worst / std::fabs(correction));
  return 0;
}

}  // namespace

int main(int argc, char** argv) {
  try {
    return run(parse(argc, argv));
  } catch (const std::exception& error) {
    std::fprintf(stderr, "step_bench: %s\n%s", error.what(), USAGE);
    return 1;
  }
}
