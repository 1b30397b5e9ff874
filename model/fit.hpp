#pragma once

#include "loop.hpp"

#include <map>
#include <string>
#include <vector>

namespace cuatro {

// "name = value" lines of a bench log; other lines are passed over
class FigureFile {
 public:
  static FigureFile read(const std::string& path);
  static FigureFile from_text(const std::string& text, const std::string& source);
  static FigureFile read_all(const std::vector<std::string>& paths);

  double get(const std::string& name) const;
  bool has(const std::string& name) const { return values_.count(name) > 0; }
  const std::string& source() const { return source_; }

 private:
  std::map<std::string, double> values_;
  std::string source_;
};

struct RetimeChecks {
  double worst_launch_error_ps;
  bool signs_right;
};

// a corner's loop parameters from the figures of the dline, pump and retime benches, with the
// detector's reset time from the pump path deck
LoopParameters fit_parameters(const FigureFile& figures);
RetimeChecks retime_checks(const FigureFile& figures);
// The circuit's equations from the pump bench's charge tables (the slow one may be left out, which
// holds the fast table at every frequency), dl_bias's step, the pump's step run and the pump path
// deck's centroids.
void fit_circuit(LoopParameters& parameters, const FigureFile& figures, const std::string& charge_path,
                 const std::string& charge_slow_path);
double preset_time_constant(double preset_cycles, double vsearch);

}  // namespace cuatro
