#pragma once

#include <array>
#include <deque>
#include <optional>
#include <string>
#include <vector>

namespace cuatro {

constexpr int BANDS = 4;

// a whole text file, refused when it is missing, empty or cut short in its last line
std::string read_whole_file(const std::string& path);

struct DelayPoint {
  double vc;
  double delay_ps;
};

// line delay from ph0 to ph8 against vc, one curve a band
class DelayTable {
 public:
  static DelayTable read(const std::string& path);
  static DelayTable from_points(std::array<std::vector<DelayPoint>, BANDS> bands, const std::string& source);

  double delay(int band, double vc) const;
  double slope(int band, double vc) const;
  // d ln D / d vc as a centred difference over LOG_STEP_V on a monotone cubic (PCHIP) through ln D,
  // the window moved inside the table at its ends
  double log_slope(int band, double vc) const;
  // D from the same cubic, for the gain
  double smooth_delay(int band, double vc) const;
  double vc_at(int band, double delay_ps) const;
  const std::vector<DelayPoint>& points(int band) const { return bands_.at(band); }
  int clipped_rows(int band) const { return clipped_.at(band); }

 private:
  double log_delay(int band, double vc) const;

  std::array<std::vector<DelayPoint>, BANDS> bands_;
  std::array<std::vector<double>, BANDS> log_tangent_;
  std::array<int, BANDS> clipped_{};
};

// the step of the local log-slope of the delay, 10 mV
constexpr double LOG_STEP_V = 0.010;

struct FrontPoint {
  double vc;
  double delay_ps;
};

// The front cell's delay from the reference to ph0 against vc, one curve a band. The front is a
// starved stage on the line's own bias, so ph0 moves with vc.
class FrontTable {
 public:
  static FrontTable read(const std::string& path);
  static FrontTable from_points(std::array<std::vector<FrontPoint>, BANDS> bands, const std::string& source);

  // linear between rows, held at the end rows
  double delay(int band, double vc) const;

 private:
  std::array<std::vector<FrontPoint>, BANDS> bands_;
};

struct RacePoint {
  double period_ps;
  double flight_ps;
};

// The line's flights in the search's races, from the launching ph0 edge to ph8, at two logic timings
// a band: band 2 is the first race, from a line at rest, and bands 3 and 1 the second, after a quiet
// logic cycle. Band 0 is never raced. retime's sampler is not in these flights, so every use adds its
// launch error (race_offset_ps) before the flight meets the period.
class RaceTable {
 public:
  static RaceTable read(const std::string& path);
  static RaceTable from_points(std::array<std::vector<RacePoint>, BANDS> bands, const std::string& source);

  // linear in period between the band's two rows, held outside them
  double flight(int band, double period_ps) const;
  // the period at which the band's race flight plus the offset equals it
  double boundary(int band, double offset_ps) const;

 private:
  std::array<std::vector<RacePoint>, BANDS> bands_;
};

// the band that the binary search keeps: race band 2, then band 3 if its flight plus the offset was
// shorter than the period, band 1 if not, and keep the raced band if its own is shorter
int race_band(const RaceTable& race, double offset_ps, double period_ps);

struct PumpPoint {
  double vc;
  double up_ua;
  double down_ua;
};

// charge pump currents against vc, at the reference of the pump bench
class PumpTable {
 public:
  static PumpTable read(const std::string& path);
  static PumpTable from_points(std::vector<PumpPoint> points, const std::string& source);

  double up(double vc) const;
  double down(double vc) const;
  double vc_low() const { return points_.front().vc; }
  double vc_high() const { return points_.back().vc; }

 private:
  std::vector<PumpPoint> points_;
};

// The pump bench's charge per ps of error over the DC current of the switch, per mode and direction:
// the delayed mode (s low, vc at or above vref) and the masking mode (s high, vc below vref), at one
// reference frequency and against the pump table's current scaled to that frequency.
struct ChargeRatios {
  double delayed_up = 1.0;
  double delayed_down = 1.0;
  double masking_up = 1.0;
  double masking_down = 1.0;
};

// The pump bench's net charge into vc over a reference cycle against the error (ph8 less ph0, up
// leading when positive) in one steering mode, with the centroid of the charge from the later of the
// two detector edges, and the vc that the run held.
struct ChargePoint {
  double error_ps;
  double charge_fc;
  double centroid_ps;
};

class ChargeTable {
 public:
  // the rows of one mode ("high" or "low") of a table with the header mode error_ps charge_fc centroid_ps
  static ChargeTable read(const std::string& path, const std::string& mode, double vc);
  static ChargeTable from_points(std::vector<ChargePoint> points, double vc, const std::string& source);

  // linear between rows, and on the line through the two end rows of a side beyond the table
  double charge(double error_ps) const;
  // linear between rows, held at the end rows
  double centroid(double error_ps) const;
  double vc() const { return vc_; }
  bool empty() const { return points_.empty(); }

 private:
  std::vector<ChargePoint> points_;
  double vc_ = 0.0;
};

// both modes at one reference frequency; a mode that the run did not measure stays empty
struct PumpCharge {
  double reference_mhz = 0.0;
  ChargeTable delayed;
  ChargeTable masking;
};

// The circuit's equations. Vc steps at the centroid of each comparison's charge by that charge on
// the loop capacitor, vbn and vbp follow vc with dl_bias's time constants, and the front cell and
// each of the eight stages delay an edge at the mean of the two as the edge crosses them. A step of
// vc also shifts the pump's zero-error charge, which then decays with the slow time constant of its
// bias generators. The charge tables time their centroids with the detector driven by bench
// inverters, and the two shifts (down leading and up leading) move them to the timing of the detector
// driven by the line's own taps.
struct CircuitParameters {
  PumpCharge fast;
  PumpCharge slow;
  double bias_tau_n_ps = 0.0;
  double bias_tau_p_ps = 0.0;
  double tail_up_fc_per_mv = 0.0;
  double tail_down_fc_per_mv = 0.0;
  double tail_time_constant_ps = 0.0;
  double centroid_shift_down_ps = 0.0;
  double centroid_shift_up_ps = 0.0;
};

struct LoopParameters {
  double capacitance_pf = 0.25;
  double vsearch = 0.455;
  double preset_cycles = 6.0;
  double vref = 0.35;
  double hysteresis = 0.042;
  double pump_reference_mhz = 1200.0;
  // the retime bench's launch error, added to every race's flight
  double race_offset_ps = 0.0;
  double narrow_early_ps = -28.5;
  double narrow_late_ps = 22.5;
  double wide_early_ps = -58.5;
  double wide_late_ps = 70.5;
  // start reaches the detector this long after a ph0 rising edge (retime bench)
  double release_ps = 0.0;
  // UP and DN must both stay high this long for pfd's reset to clear them (pump path deck)
  double reset_ps = 0.0;
  // the ratios at pump_reference_mhz and at slow_reference_mhz, followed linearly in fref between the
  // two and held at the nearer one outside
  ChargeRatios charge_ratios;
  ChargeRatios charge_ratios_slow;
  double slow_reference_mhz = 600.0;
  CircuitParameters circuit;
};

struct LoopTables {
  DelayTable delay;
  FrontTable front;
  PumpTable pump;
  // without one, a race takes the running line's flight at its bias
  std::optional<RaceTable> race;
};

struct Controls {
  bool start = false;
  bool hold = true;
  bool run = true;
  bool lvl = false;
  int band = 0;
  bool lock = false;
};

struct Samples {
  bool sign = false;
  bool win_in = false;
  bool win_out = false;
  bool harm = false;
};

double charge_ratio(const LoopParameters& parameters, double vc, bool up, double period_ps);

struct Gain {
  int band;
  bool up;
  double minimum;
  double maximum;
};

struct GainSpan {
  double minimum;
  double maximum;
};

double pump_scale(const LoopParameters& parameters, double period_ps);
double band_reach_ps(const DelayTable& delay, const PumpTable& pump, int band, bool slow);
// the slowest band whose running flight at vsearch is shorter than the period
int search_band(const DelayTable& delay, const LoopParameters& parameters, double period_ps);
// the search's pick from the race table, or from the running line at vsearch without one
int picked_band(const LoopTables& tables, const LoopParameters& parameters, double period_ps);
// the flight that a race of the band takes with vc at vsearch, with retime's launch error
double race_flight(const LoopTables& tables, const LoopParameters& parameters, int band, double period_ps);
// The shortest period at which the search keeps each band. It is the race boundary of bands 1 to 3,
// or the running line's delay at vsearch without a race table, and band 0's delay at vsearch. A race
// boundary takes the table's flight with retime's launch error.
std::array<double, BANDS> band_boundaries(const LoopTables& tables, const LoopParameters& parameters);
double loop_gain(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters, int band,
                 double vc, bool up);
std::vector<Gain> loop_gains(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters,
                             const std::array<double, BANDS>& boundaries, double fastest_period_ps,
                             double slowest_period_ps);
GainSpan gain_span(const std::vector<Gain>& gains);
// both directions at the lock point of the band for the period
GainSpan gain_at(const DelayTable& delay, const PumpTable& pump, const LoopParameters& parameters, int band,
                 double period_ps);

class Loop {
 public:
  // one pulse of the pump: the error is ph8 less ph0, and a dropped flag ends at its input's fall
  struct Pulse {
    double error;
    bool dropped;
  };

  Loop(LoopTables tables, LoopParameters parameters, double period_ps, double vc);

  void set_period(double period_ps) { period_ = period_ps; }
  void shift_reference(double ps) { shift_ += ps; }
  void apply(const Controls& controls) { next_ = controls; }
  void edge();

  const Samples& samples() const { return samples_; }
  double period() const { return period_; }
  double time() const { return time_; }
  double ph0() const { return ph0_; }
  double vc() const { return vc_; }
  double delay() const { return delay_; }
  // the error of the last pulse that the detector ended at this edge, 0 if none
  double charge_error() const { return charge_error_; }
  double phase_error() const { return phase_error_; }
  // the pulses that the detector ended at this edge, in time order
  const std::vector<Pulse>& pulses() const { return pulses_; }
  bool steering() const { return steering_; }
  bool quiet() const { return launches_.empty(); }
  // the flight of the last race launched
  double race_flight() const { return race_.delay; }
  const Controls& controls() const { return controls_; }
  const LoopTables& tables() const { return tables_; }
  const DelayTable& delay_table() const { return tables_.delay; }
  const PumpTable& pump_table() const { return tables_.pump; }
  const LoopParameters& parameters() const { return parameters_; }

 private:
  // the flight is final once the detector has taken ph8's rise, and until then it is taken again
  // whenever vc has stepped since
  struct Launch {
    double ph0;
    double delay;
    double ph8;
    int band;
    bool arrived;
    bool fell;
    long steps_seen;
  };

  struct VcStep {
    double time;
    double step;
  };

  void detect(double until);
  bool resets(double earlier, double later) const;
  void end_pulse(double ph0, double ph8, bool dropped);
  void correct(double error, double ph0, double ph8);
  void move_vc(double step, double time);
  double pump_charge(double error) const;
  double charge_centroid(double error) const;
  double tail_charge(double time);
  double bias(double time) const;
  double flight(double ph0, int band) const;
  double front_flight(double reference, int band) const;
  void forget_steps();
  void release();
  void launch();
  void steer();
  void retime();

  LoopTables tables_;
  LoopParameters parameters_;
  Controls controls_;
  Controls next_;
  Samples samples_;
  double period_;
  double time_ = 0.0;
  double ph0_ = 0.0;
  double shift_ = 0.0;
  double vc_;
  double delay_ = 0.0;
  double charge_error_ = 0.0;
  double phase_error_ = 0.0;
  bool steering_ = false;
  bool lvl_before_ = false;
  bool race_pending_ = false;
  Launch race_{};
  // the detector: UP is set by a ph0 rise and DN by a ph8 rise after the release, both clear once
  // both have been set for reset_ps, and a flag whose own input falls before that is dropped
  bool released_ = false;
  bool up_ = false;
  double up_time_ = 0.0;
  bool down_ = false;
  double down_time_ = 0.0;
  bool ph0_rose_ = true;
  bool ph0_fell_ = true;
  std::vector<Pulse> pulses_;
  std::deque<Launch> launches_;
  // vc steps that the line's bias and the pump's tail still follow, and vc before them
  std::deque<VcStep> steps_;
  long steps_made_ = 0;
  double vc_settled_ = 0.0;
  std::deque<VcStep> tail_steps_;
};

}  // namespace cuatro
