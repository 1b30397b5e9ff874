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

constexpr int BASE_CYCLES = 4;
constexpr int RESPONSE_CYCLES = 14;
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

// the one band the loop runs in; the other bands copy it, since the table needs all four and the
// comparison never leaves this band
DelayTable read_band(const std::string& path, int band) {
  std::istringstream stream(read_text(path));
  std::string line;
  bool header = false;
  std::vector<DelayPoint> points;
  while (std::getline(stream, line)) {
    if (!header && !line.empty() && line[0] == '#')
      continue;
    std::istringstream words(line);
    std::vector<std::string> fields{std::istream_iterator<std::string>(words), std::istream_iterator<std::string>()};
    if (!header) {
      if (fields != std::vector<std::string>{"band", "vc", "delay_ps"})
        fail(path + ": header is not 'band vc delay_ps'");
      header = true;
      continue;
    }
    if (fields.size() != 3)
      fail(path + ": row '" + line + "' does not have three fields");
    if (number(fields[0], path) != band)
      fail(path + ": a row of band " + fields[0] + " in the table of band " + std::to_string(band));
    points.push_back({number(fields[1], path), number(fields[2], path)});
  }
  if (!header)
    fail(path + ": no header");
  std::array<std::vector<DelayPoint>, BANDS> bands;
  bands.fill(points);
  return DelayTable::from_points(bands, path);
}

struct Step {
  std::string name;
  int cycle = 0;
  double base_error = 0.0;
  double vc = 0.0;
  std::vector<double> transistor;
  std::vector<double> model;
  double correction = 0.0;
  double error_pct = 0.0;
  double model_vc = 0.0;
};

// ph8 minus ph0 in every cycle: each ph0 edge owns the ph8 edges within half a period of it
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

// the model from the transistor loop's error before the step, through the step and on
std::vector<double> model_response(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters,
                                   int band, double period, double base_error, bool phase, double& vc_start) {
  vc_start = delay.vc_at(band, period + base_error);
  Loop loop(delay, pump, parameters, period, vc_start);
  Controls controls;
  controls.start = true;
  controls.hold = false;
  controls.run = true;
  controls.lvl = false;
  controls.band = band;
  controls.lock = true;
  loop.apply(controls);

  // two edges fill the line and the pump's first charge, then the cycle before the step
  for (int k = 0; k < 3; ++k)
    loop.edge();
  double before = loop.phase_error();

  std::vector<double> response;
  for (int k = 0; k < RESPONSE_CYCLES; ++k) {
    if (k == 0) {
      if (phase)
        loop.shift_reference(PHASE_STEP * period);
      else
        loop.set_period(period / (1.0 + FREQUENCY_STEP));
    }
    loop.edge();
    response.push_back(loop.phase_error() - before);
  }
  return response;
}

void score(Step& step, bool phase) {
  // The first correction is the change of the error over the first cycle after the step. The phase
  // step passes through the line for one cycle, so its correction is taken against the error before.
  const std::vector<double>& t = step.transistor;
  step.correction = phase ? t[1] : t[1] - t[0];
  if (std::fabs(step.correction) < LEAST_CORRECTION_PS) {
    std::ostringstream message;
    message << step.name << " step: the transistor loop corrected by " << step.correction
            << " ps in the first cycle, too little to compare against";
    fail(message.str());
  }
  double worst = 0.0;
  for (int k = 0; k < RESPONSE_CYCLES; ++k)
    worst = std::max(worst, std::fabs(step.model[k] - t[k]));
  step.error_pct = 100.0 * worst / std::fabs(step.correction);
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
    "usage: step_bench --delay TABLE --pump TABLE --figures FILE --ref PH0_EDGES --fb PH8_EDGES --band B\n"
    "                  --period PS --from PS --vc-phase V --vc-frequency V\n";

Arguments parse(int argc, char** argv) {
  static const std::vector<std::string> names{"delay", "pump", "figures", "ref", "fb", "band", "period",
                                              "from", "vc-phase", "vc-frequency"};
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

  DelayTable delay = read_band(arguments.get("delay"), band);
  PumpTable pump = PumpTable::read(arguments.get("pump"));
  FigureFile figures = FigureFile::read(arguments.get("figures"));
  LoopParameters parameters;
  parameters.vsearch = figures.get("vsearch_v");
  parameters.vref = figures.get("vref_v");
  parameters.capacitance_pf = figures.get("loop_capacitance_pf");
  parameters.dead_zone_high_ps = figures.get("deadzone_high_ps");
  parameters.dead_zone_low_ps = figures.get("deadzone_low_ps");
  parameters.pump_reference_mhz = figures.get("pump_reference_mhz");
  parameters.latency = static_cast<int>(figures.get("latency_cycles"));
  parameters.switch_width_high_ps = figures.get("switch_width_high_ps");
  parameters.switch_width_low_ps = figures.get("switch_width_low_ps");
  if (parameters.capacitance_pf <= 0 || parameters.pump_reference_mhz <= 0 || parameters.latency < 0 ||
      parameters.switch_width_high_ps < 0 || parameters.switch_width_low_ps < 0 || parameters.dead_zone_high_ps < 0 || parameters.dead_zone_low_ps < 0 ||
      parameters.latency != figures.get("latency_cycles"))
    fail(figures.source() + ": loop capacitance, pump reference, latency, switch width or a dead zone out of range");

  // ph0 from the release on, since the line starts up before it
  double from = number(arguments.get("from"), "--from");
  std::vector<double> reference = read_edges(arguments.get("ref"));
  std::vector<double> feedback = read_edges(arguments.get("fb"));
  reference.erase(reference.begin(), std::lower_bound(reference.begin(), reference.end(), from));
  if (reference.size() < 2)
    fail("fewer than two ph0 edges after " + std::to_string(from) + " ps");

  // Every ph0 interval is T, T plus the phase step once, or T/1.02 from the frequency step on.
  // Anything else is a missing or extra edge.
  double shifted = period * (1.0 + PHASE_STEP);
  double fast = period / (1.0 + FREQUENCY_STEP);
  int phase_cycle = -1;
  int frequency_cycle = -1;
  for (int k = 1; k < static_cast<int>(reference.size()); ++k) {
    double interval = reference[k] - reference[k - 1];
    if (std::fabs(interval - shifted) < (shifted - period) / 2) {
      if (phase_cycle >= 0 || frequency_cycle >= 0)
        fail("a second phase step at " + std::to_string(reference[k]) + " ps");
      phase_cycle = k;
    } else if (std::fabs(interval - fast) < (period - fast) / 2) {
      if (frequency_cycle < 0)
        frequency_cycle = k;
    } else if (std::fabs(interval - period) < (period - fast) / 2) {
      if (frequency_cycle >= 0)
        fail("a ph0 interval of T after the frequency step, at " + std::to_string(reference[k]) + " ps");
    } else {
      fail("a ph0 interval of " + std::to_string(interval) + " ps at " + std::to_string(reference[k]) +
           " ps, a missing or extra edge");
    }
  }
  if (phase_cycle < 0)
    fail("no phase step in the ph0 edges");
  if (frequency_cycle < 0)
    fail("no frequency step in the ph0 edges");

  std::vector<Step> steps(2);
  steps[0].name = "phase";
  steps[0].cycle = phase_cycle;
  steps[0].vc = number(arguments.get("vc-phase"), "--vc-phase");
  steps[1].name = "frequency";
  steps[1].cycle = frequency_cycle;
  steps[1].vc = number(arguments.get("vc-frequency"), "--vc-frequency");
  if (steps[1].cycle < steps[0].cycle + BASE_CYCLES + RESPONSE_CYCLES - 1)
    fail("the frequency step comes before the phase step's response is recorded");

  double model_error = 0.0;
  for (std::size_t i = 0; i < steps.size(); ++i) {
    Step& step = steps[i];
    bool phase = i == 0;
    int first = step.cycle - BASE_CYCLES;
    int last = step.cycle + RESPONSE_CYCLES - 1;
    if (first < 0 || last >= static_cast<int>(reference.size()))
      fail(step.name + " step: the ph0 edges end before " + std::to_string(RESPONSE_CYCLES) +
           " cycles after the step");
    std::vector<double> errors = phase_errors(reference, feedback, period, first, last);
    step.base_error = errors[BASE_CYCLES - 1];
    for (int k = 0; k < RESPONSE_CYCLES; ++k)
      step.transistor.push_back(errors[BASE_CYCLES + k] - step.base_error);
    step.model = model_response(delay, pump, parameters, band, period, step.base_error, phase, step.model_vc);
    score(step, phase);
    model_error = std::max(model_error, step.error_pct);

    std::printf("%s step at ph0 edge %d, error before %.2f ps, vc %.4f V (model from %.4f V)\n", step.name.c_str(),
                step.cycle, step.base_error, step.vc, step.model_vc);
    std::printf("  cycle  transistor_ps  model_ps\n");
    for (int k = 0; k < RESPONSE_CYCLES; ++k)
      std::printf("  %5d  %13.2f  %8.2f\n", k, step.transistor[k], step.model[k]);
  }

  std::printf("phase_first_correction_ps = %.3f\n", steps[0].correction);
  std::printf("phase_step_error_pct = %.2f\n", steps[0].error_pct);
  std::printf("frequency_first_correction_ps = %.3f\n", steps[1].correction);
  std::printf("frequency_step_error_pct = %.2f\n", steps[1].error_pct);
  std::printf("step_vc_v = %.4f\n", steps[0].vc);
  std::printf("model_error_pct = %.2f\n", model_error);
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
