#include "harness.hpp"

#include <algorithm>
#include <cmath>
#include <cstdio>

namespace cuatro {

namespace {

constexpr double FALSE_LOCK_PS = 40.0;

}  // namespace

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

Bench::Bench(const LoopTables& tables, const LoopParameters& parameters, double period_ps, double vc)
    : context_(std::make_unique<VerilatedContext>()),
      ctrl_(std::make_unique<Vcuatro_ctrl>(context_.get())),
      loop_(tables, parameters, period_ps, vc) {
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

Bench::~Bench() { ctrl_->final(); }

void Bench::reset(int logic_cycles) {
  ctrl_->rst_n = 0;
  ctrl_->eval();
  observe();
  check_reset_values();
  for (int i = 0; i < 4 * logic_cycles; ++i)
    reference_edge();
  check_reset_values();
  ctrl_->rst_n = 1;
  ctrl_->eval();
  reset_release_edge_ = edges_;
  release_edge_ = -1;
  lock_edge_ = -1;
}

void Bench::run(long edges) {
  for (long i = 0; i < edges; ++i)
    reference_edge();
}

void Bench::write(int address, int data) {
  write_pending_ = true;
  write_address_ = address;
  write_data_ = data;
}

void Bench::reference_edge() {
  bool lvl_before = loop_.controls().lvl;
  loop_.edge();
  ++edges_;

  // a race must give the answer of its flight with vc at vsearch
  const Controls& controls = loop_.controls();
  if (controls.lvl && !lvl_before && !controls.run) {
    double vsearch = loop_.parameters().vsearch;
    double expected = race_flight(loop_.tables(), loop_.parameters(), controls.band, loop_.period());
    if ((loop_.race_flight() < loop_.period()) != (expected < loop_.period()))
      ++wrong_races_;
    ++races_;
    worst_race_vc_error_ = std::max(worst_race_vc_error_, std::fabs(loop_.vc() - vsearch));
  }
  if (edges_ % 4 == 0)
    logic_edge();
}

void Bench::logic_edge() {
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

void Bench::observe() {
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

  // the line runs under hold for exactly one logic cycle before each release
  bool start = ctrl_->start;
  if (ctrl_->rst_n && start && !start_before_ && fill_edges_ != 1)
    ++unfilled_releases_;
  fill_edges_ = (ctrl_->run && hold) ? fill_edges_ + 1 : 0;
  start_before_ = start;

  Controls controls;
  controls.start = start;
  controls.hold = hold;
  controls.run = ctrl_->run;
  controls.lvl = ctrl_->lvl;
  controls.band = std::max(band(), 0);
  controls.lock = lock;
  loop_.apply(controls);
}

// in reset: vc held, stage 1 quiet, first trial band, detector held
void Bench::check_reset_values() {
  const Vcuatro_ctrl& c = *ctrl_;
  if (!(c.hold && !c.start && !c.run && !c.lvl && c.therm == 3 && !c.lock && !c.cal_fail))
    reset_values_bad_ = true;
}

}  // namespace cuatro
