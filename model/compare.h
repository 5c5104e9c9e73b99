// compare.h: the loop model run from the transistor loop's state, and the measure that holds it
// to the transistors (architecture, "Transistor loop run"; design review N10, N14, N20, R10).
//
// The model's run (run_model). The same register sequence as the loop bench (benches/pllsim.py,
// wake_writes and manual_ctrl): after reset CTRL = MANUAL | SEARCH_DIS | RESTART_DIS | GEAR_OVR
// with the state's gear and EN 0, MAN_CB = band, MAN_FT = fine (5.11), SETTLE 0, LOCK_CNT; the
// logic idles at CB = band, FT = round(fine) with the divider running; then CTRL with EN is
// written a quarter period after a REF rise and taken at that REF's REFB rise; decision 0 is
// the next FB rise (FB - REF at the detector, + = FB late). The DCO starts at the measured
// frequency (N14): f(t) = law(CB, FT) + offset + drift (t - t0), the offset set so that
// law(band, round(fine)) + offset = f_start_hz at t0, the instant of decision 0; the law gives
// only the code steps. No kick on VBN, no EN step of the output buffer, no band step (a run
// whose CB changes stops with an error, so the coarse bank's recovery never acts). FB is put
// at start_err_s at decision 0 by the DCO's phase: a first run at EN 0 reads where FB lands,
// and a frequency pulse long before the release (the codes are fixed at EN 0, so the phase it
// adds is exact) moves it there; the run with EN 0 from that state is the held-code run.
//
// The measure. settle mode: the loop's response to a phase step, then its limit cycle. A
// bang-bang limit cycle's decisions near the flip point go either way (0.1 ps of flip point or
// 50 fs of integration error turn one), so two correct loops' limit cycles of the same mean,
// swing and period drift a few cycles out of step: point by point is only the part before it
// (N20), and the limit cycle is judged by its statistics. Each side's features are its own:
//   turns       the extremes of the phase, a zigzag with hysteresis h = TURN_FRACTION of the
//               range of the last TAIL_CYCLES cycles (the side's own limit cycle's size: a
//               turn of the limit cycle moves back by its whole swing, a wiggle of one
//               cycle's integration or modulator noise by a small part of it). Turn 0 is the
//               start's extreme, turn 1 the first overshoot, turns 2 on the limit cycle.
//   limit cycle from turn 2 to the last turn of its kind: whole periods only (a part period
//               biases the mean by up to a quarter swing over its length), at least
//               MIN_PERIODS of them. mean and rms (about the mean) over those cycles;
//               peak-to-peak: the mean of its maxima less the mean of its minima (the largest
//               less the smallest would hang on the one decision that went the other way);
//               period: the cycles between turns of one kind (the decision's period: each
//               turn is a reversal of the decision, 1.5 cycles' latency later).
//   level       the limit cycle's mean: the loop settles about its detector's flip point
//               (about +3 ps at tt) and the asymmetry that its latency and the drift leave,
//               not about 0; the side's own, so that a difference of the mean counts once, in
//               the mean.
//   crossing    the first crossing of the level, as a fractional cycle index (interpolated
//               between the cycles on either side), between turn 0 and turn 1; turn 1 not past
//               the level (a turn inside the slew) is no single step response: not read.
//   overshoot   |e(turn 1) - level|: how far the first swing goes past the level.
//   slew        the phase change a cycle over the slew: 0.6 |e(0) - level| over the cycles
//               from the first crossing of level + 0.8 (e(0) - level) to that of level + 0.2
//               (e(0) - level) (a rise time's 80 to 20 %: past the latency's first cycles and
//               before the turn).
// Each component, in %:
//   slew_err_pct       |slew_m - slew_t| / slew_t          a rate against itself
//   cross_err_pct      |cross_m - cross_t| / cross_t       a time from release against itself
//   overshoot_err_pct  |over_m - over_t| / step_t          a point of the step response against
//                      the step it answers, |e(0) - level| (as N20 weighs a point: 8 ps, 42 % of
//                      a 19 ps step); the overshoot itself moves by up to a slew step with where
//                      the crossing falls in the cycle: against the swing (an early choice) that
//                      was over 20 % from 11 of 121 starts of the model against itself with its
//                      flip points moved by 0.1 ps (make model-compare-sweep)
//   lc_mean_err_pct    |mean_m - mean_t| / pp_t            the mean can be near zero: a level
//                      against the swing about it
//   lc_rms_err_pct     |rms_m - rms_t| / rms_t
//   lc_pp_err_pct      |pp_m - pp_t| / pp_t
//   lc_period_err_pct  |period_m - period_t| / period_t
//   model_err_pct      the largest of them.
// ten mode (R10): ten cycles in the acquisition gear from +20 or -20 ps, each side against its
// held-code run from the same state: the correction c(k) = err(k) - held(k); point by point (no
// limit cycle yet: every decision is of one sign), |c_m(k) - c_t(k)| / |c_t(last)|, the
// transistors' correction at the last cycle the scale; corr_max_err_pct, the largest over k,
// is model_err_pct.
#pragma once
#include <string>
#include <vector>

#include "params.h"

// The transistor loop's state at release (STATE: "key = value" lines, '#' comments; every key
// required, none unknown, none repeated).
struct CompareState {
  enum class Mode { SETTLE, TEN };
  Mode mode = Mode::SETTLE;
  int band = 0;             // coarse code held (MAN_CB)
  double fine = 0;          // integral preset MAN_FT in fine codes: a multiple of 1/2048, written
                            // exactly (at most 11 decimals: "%.11f")
  int gear = 0;             // forced gear (0 acquisition)
  int lock_cnt = 0;         // LOCK_CNT
  double start_err_s = 0;   // FB - REF at decision 0 (+ = FB late)
  double f_start_hz = 0;    // DCO frequency at the held start codes at decision 0
  double drift_hz_s = 0;    // DCO's drift at held codes, a ramp through decision 0
  int cycles = 0;           // decisions compared, from decision 0
  static CompareState load(const std::string& path);  // throws std::runtime_error
};

// The transistor run's trajectory (TRAJ: settle "cycle,err_s", ten "cycle,err_s,held_err_s";
// cycles 0, 1, ... in order; the first `cycles` rows are compared, fewer are refused).
struct Trajectory {
  std::vector<double> err, held;
  static Trajectory load(const std::string& path, CompareState::Mode mode, int cycles);  // throws
};

struct ModelRun {
  std::vector<double> err;   // the loop (EN written), decision 0 on
  std::vector<double> held;  // the codes held (EN 0) from the same state
  int n_ft0 = 0;             // the logic's idle fine count
  double law_hz = 0;         // law(band, n_ft0)
  double offset_hz = 0;      // f_start_hz - law_hz
  double place_s = 0;        // how far the first run's FB was moved (s)
  long evals = 0;            // the Verilated logic's evaluations, three runs
};
// Throws std::runtime_error when a run can't be made as stated: CB changes, the logic fails,
// FB does not run, the idle count is not round(fine), FB can't be placed.
ModelRun run_model(const Params& p, const CompareState& s);

struct SettleFeatures {
  std::string why;                   // empty: every feature read
  double h = 0;                      // the turns' hysteresis (s)
  std::vector<int> turns;
  double level = 0, cross = 0, overshoot = 0, slew = 0, k80 = 0, k20 = 0;
  double step = 0;                   // |e(0) - level|: the step the response answers
  int lc_from = 0, lc_to = 0, periods = 0;  // limit cycle: cycles [lc_from, lc_to)
  double mean = 0, rms = 0, pp = 0, period = 0;
  bool ok() const { return why.empty(); }
};
constexpr int TAIL_CYCLES = 20;        // the bench's settling tail (pllsim.SETTLE_TAIL)
constexpr double TURN_FRACTION = 0.25;
constexpr int MIN_PERIODS = 2;
SettleFeatures settle_features(const std::vector<double>& e);
std::string describe(const SettleFeatures& f);   // '#' lines

struct Comparison {
  std::string why;                                   // empty: measured
  std::vector<std::pair<std::string, double>> parts;  // name, %
  double model_err_pct = 0;
  std::vector<std::string> notes;                    // the features, for '#' lines
  bool ok() const { return why.empty(); }
};
Comparison compare_settle(const std::vector<double>& model, const std::vector<double>& trans);
Comparison compare_ten(const std::vector<double>& model, const std::vector<double>& model_held,
                       const std::vector<double>& trans, const std::vector<double>& trans_held);
