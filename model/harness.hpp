#pragma once

#include "Vcuatro_ctrl.h"
#include "checks.hpp"
#include "loop.hpp"
#include "verilated.h"

#include <memory>
#include <string>

namespace cuatro {

int therm_band(int therm);
double period_of(double mhz);

// the verilated controller around the loop model, one reference edge at a time
class Bench {
 public:
  Bench(const LoopTables& tables, const LoopParameters& parameters, double period_ps, double vc = 0.0);
  ~Bench();

  void reset(int logic_cycles);
  void run(long edges);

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

  void write(int address, int data);

  Loop& loop() { return loop_; }
  const Loop& loop() const { return loop_; }
  Vcuatro_ctrl& ctrl() { return *ctrl_; }
  const Vcuatro_ctrl& ctrl() const { return *ctrl_; }
  long edges() const { return edges_; }
  long reset_release_edge() const { return reset_release_edge_; }
  long release_edge() const { return release_edge_; }
  long lock_edge() const { return lock_edge_; }
  long false_locks() const { return false_locks_; }
  long violations() const { return violations_; }
  long unfilled_releases() const { return unfilled_releases_; }
  long wrong_races() const { return wrong_races_; }
  long races() const { return races_; }
  double worst_race_vc_error() const { return worst_race_vc_error_; }
  long lock_rises() const { return lock_rises_; }
  long hold_rises() const { return hold_rises_; }
  long hold_falls() const { return hold_falls_; }
  bool cal_fail_seen() const { return cal_fail_seen_; }
  bool lock_seen() const { return lock_rises_ > 0; }
  int band() const { return therm_band(ctrl_->therm); }
  bool locked() const { return ctrl_->lock; }
  bool reset_values_bad() const { return reset_values_bad_; }

 private:
  void reference_edge();
  void logic_edge();
  void observe();
  void check_reset_values();

  std::unique_ptr<VerilatedContext> context_;
  std::unique_ptr<Vcuatro_ctrl> ctrl_;
  Loop loop_;
  long edges_ = 0;
  long reset_release_edge_ = -1;
  long release_edge_ = -1;
  long lock_edge_ = -1;
  long false_locks_ = 0;
  long violations_ = 0;
  long unfilled_releases_ = 0;
  long fill_edges_ = 0;
  bool start_before_ = false;
  long wrong_races_ = 0;
  long races_ = 0;
  double worst_race_vc_error_ = 0.0;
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

}  // namespace cuatro
