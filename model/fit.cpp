#include "fit.hpp"

#include <algorithm>
#include <cerrno>
#include <cmath>
#include <cstdlib>
#include <sstream>
#include <stdexcept>

namespace cuatro {

namespace {

// the pump bench counts preset cycles from an empty capacitor to within this of vsearch
constexpr double PRESET_TOLERANCE_V = 0.005;

const char* const LAUNCH_CASES[] = {"d0p9t", "d1p2t", "d1p6t"};

[[noreturn]] void fail(const std::string& source, const std::string& what) {
  throw std::runtime_error(source + ": " + what);
}

}  // namespace

FigureFile FigureFile::read(const std::string& path) { return from_text(read_whole_file(path), path); }

// a name given in two files fails like one given twice in a file
FigureFile FigureFile::read_all(const std::vector<std::string>& paths) {
  if (paths.empty())
    throw std::runtime_error("no figure file");
  std::string text;
  std::string source;
  for (const std::string& path : paths) {
    text += read_whole_file(path);
    source += (source.empty() ? "" : " + ") + path;
  }
  return from_text(text, source);
}

FigureFile FigureFile::from_text(const std::string& text, const std::string& source) {
  if (text.empty())
    fail(source, "empty");
  if (text.back() != '\n')
    fail(source, "last line is cut short");

  FigureFile figures;
  figures.source_ = source;
  std::istringstream stream(text);
  std::string line;
  int number_of_line = 0;
  while (std::getline(stream, line)) {
    ++number_of_line;
    std::istringstream fields(line);
    std::string name, equals, value, extra;
    if (!(fields >> name >> equals >> value) || equals != "=")
      continue;
    if (fields >> extra)
      continue;
    const char* begin = value.c_str();
    char* end = nullptr;
    errno = 0;
    double number = std::strtod(begin, &end);
    if (end == begin || *end != '\0' || errno != 0 || !std::isfinite(number))
      fail(source, "line " + std::to_string(number_of_line) + ": " + name + " = '" + value + "' is not a number");
    if (figures.values_.count(name))
      fail(source, "line " + std::to_string(number_of_line) + ": " + name + " given twice");
    figures.values_[name] = number;
  }
  return figures;
}

double FigureFile::get(const std::string& name) const {
  auto found = values_.find(name);
  if (found == values_.end())
    fail(source_, "no " + name);
  return found->second;
}

double preset_time_constant(double preset_cycles, double vsearch) {
  if (preset_cycles < 0 || vsearch <= PRESET_TOLERANCE_V)
    throw std::runtime_error("preset cycles or vsearch out of range");
  return std::max(preset_cycles, 1.0) / std::log(vsearch / PRESET_TOLERANCE_V);
}

LoopParameters fit_parameters(const FigureFile& figures) {
  LoopParameters parameters;
  parameters.vsearch = figures.get("vsearch_v");
  parameters.vref = figures.get("vref_v");
  parameters.capacitance_pf = figures.get("loop_capacitance_pf");
  parameters.pump_reference_mhz = figures.get("pump_reference_mhz");
  parameters.preset_cycles = preset_time_constant(figures.get("preset_cycles"), parameters.vsearch);
  parameters.narrow_early_ps = figures.get("narrow_early_ps");
  parameters.narrow_late_ps = figures.get("narrow_late_ps");
  parameters.wide_early_ps = figures.get("wide_early_ps");
  parameters.wide_late_ps = figures.get("wide_late_ps");

  parameters.release_ps = figures.get("start_r_after_ph0_rise_ps");
  parameters.charge_ratios.delayed_up = figures.get("charge_ratio_low_up");
  parameters.charge_ratios.delayed_down = figures.get("charge_ratio_low_dn");
  parameters.charge_ratios.masking_up = figures.get("charge_ratio_high_up");
  parameters.charge_ratios.masking_down = figures.get("charge_ratio_high_dn");

  // The pump bench takes its 600 MHz ratios against Icp scaled by cp_ref's current at 600 MHz, and the
  // model scales the pump table by the frequency alone, so the ratios move by the difference.
  double iref_slow = figures.get("iref_600_ua");
  double iref_fast = figures.get("iref_1200_ua");
  if (!(iref_slow > 0 && iref_fast > 0))
    fail(figures.source(), "cp_ref's currents at 600 and 1200 MHz are not positive");
  double slow_scale = iref_slow / iref_fast * parameters.pump_reference_mhz / parameters.slow_reference_mhz;
  parameters.charge_ratios_slow.delayed_up = slow_scale * figures.get("charge_ratio_low_up_600");
  parameters.charge_ratios_slow.delayed_down = slow_scale * figures.get("charge_ratio_low_dn_600");
  parameters.charge_ratios_slow.masking_up = slow_scale * figures.get("charge_ratio_high_up_600");
  parameters.charge_ratios_slow.masking_down = slow_scale * figures.get("charge_ratio_high_dn_600");

  double launch = 0.0;
  for (const char* tag : LAUNCH_CASES)
    launch += figures.get(std::string("launch_error_ps_") + tag);
  parameters.race_offset_ps = launch / 3.0;

  // the narrower of UP and DN in the path deck's zero-error cycle
  double reset_up = figures.get("path_reset_up_ps");
  double reset_down = figures.get("path_reset_dn_ps");
  if (!(reset_up > 0 && reset_down > 0))
    fail(figures.source(), "the path deck's UP or DN width at zero error is not positive");
  parameters.reset_ps = std::min(reset_up, reset_down);

  if (parameters.capacitance_pf <= 0)
    fail(figures.source(), "loop_capacitance_pf is not positive");
  if (parameters.pump_reference_mhz <= 0)
    fail(figures.source(), "pump_reference_mhz is not positive");
  if (parameters.release_ps < 0)
    fail(figures.source(), "start_r_after_ph0_rise_ps is negative");
  for (const ChargeRatios& r : {parameters.charge_ratios, parameters.charge_ratios_slow})
    if (r.delayed_up <= 0 || r.delayed_down <= 0 || r.masking_up <= 0 || r.masking_down <= 0)
      fail(figures.source(), "a charge ratio is not positive");
  if (parameters.pump_reference_mhz != 1200)
    fail(figures.source(), "the pump bench's reference is not 1200 MHz");
  if (!(parameters.wide_early_ps < parameters.narrow_early_ps && parameters.narrow_early_ps < 0 &&
        0 < parameters.narrow_late_ps && parameters.narrow_late_ps < parameters.wide_late_ps))
    fail(figures.source(), "window edges are not in the order wide early, narrow early, 0, narrow late, wide late");
  return parameters;
}

void fit_circuit(LoopParameters& parameters, const FigureFile& figures, const std::string& charge_path,
                 const std::string& charge_slow_path) {
  CircuitParameters& circuit = parameters.circuit;
  double vc_low = figures.get("charge_vc_low_v");
  auto tables = [&](const std::string& path, double mhz) {
    PumpCharge pump;
    pump.reference_mhz = mhz;
    std::string text = read_whole_file(path);
    // the pump bench's short run measures the delayed mode alone
    if (text.find("\nhigh ") != std::string::npos)
      pump.masking = ChargeTable::read(path, "high", figures.get("charge_vc_high_v"));
    pump.delayed = ChargeTable::read(path, "low", vc_low);
    return pump;
  };
  circuit.fast = tables(charge_path, parameters.pump_reference_mhz);
  if (!charge_slow_path.empty())
    circuit.slow = tables(charge_slow_path, parameters.slow_reference_mhz);

  circuit.bias_tau_n_ps = figures.get("bias_tau_n_ps");
  circuit.bias_tau_p_ps = figures.get("bias_tau_p_ps");
  circuit.tail_up_fc_per_mv = figures.get("slow_charge_fc_per_mv_up");
  circuit.tail_down_fc_per_mv = figures.get("slow_charge_fc_per_mv_dn");
  double tau_up = figures.get("slow_time_constant_ps_up");
  double tau_down = figures.get("slow_time_constant_ps_dn");
  if (!(circuit.bias_tau_n_ps > 0 && circuit.bias_tau_p_ps > 0))
    fail(figures.source(), "dl_bias's time constants are not positive");
  if (!(tau_up > 0 && tau_down > 0))
    fail(figures.source(), "the pump's slow time constants are not positive");
  circuit.tail_time_constant_ps = (tau_up + tau_down) / 2;

  // The path deck holds vc at the 1200 MHz lock point, in the delayed mode, and leads by the same
  // error either way. Its shift from the delayed table's centroid at that error moves every table.
  double lead = figures.get("path_lead_ps");
  if (!(lead > 0))
    fail(figures.source(), "path_lead_ps is not positive");
  if (circuit.fast.delayed.empty())
    fail(charge_path, "no delayed-mode rows to compare the path deck with");
  circuit.centroid_shift_down_ps = figures.get("path_centroid_ps_dn") - circuit.fast.delayed.centroid(-lead);
  circuit.centroid_shift_up_ps = figures.get("path_centroid_ps_up") - circuit.fast.delayed.centroid(lead);
}

RetimeChecks retime_checks(const FigureFile& figures) {
  RetimeChecks checks{0.0, true};
  for (const char* tag : LAUNCH_CASES)
    checks.worst_launch_error_ps =
        std::max(checks.worst_launch_error_ps, std::fabs(figures.get(std::string("launch_error_ps_") + tag)));
  checks.signs_right = figures.get("sign_d0p9t") == 1 && figures.get("sign_d1p2t") == 0 &&
                       figures.get("sign_d1p6t") == 0 && figures.get("harm_at_t") == 0 &&
                       figures.get("harm_at_2t") == 1;
  for (const char* tag : LAUNCH_CASES)
    checks.signs_right = checks.signs_right && figures.get(std::string("sign_") + tag + "_held") == 1;
  return checks;
}

}  // namespace cuatro
