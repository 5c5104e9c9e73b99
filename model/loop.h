// loop.h: the event-driven loop model around the Verilated logic (pll_ctrl).
//
// Every decision, count and code is the Verilated RTL's own; the analog side is the corner's
// block measurements (params.h):
//   DCO      f(t) = 1/sqrt(law(CB, FT)) + offset + steps + ramp + kvbn * kick * exp(-t/tau)
//            + the coarse bank's recovery: at each CB change applied at t_a, n_off *
//            dco_cbrec_hz_unit * exp(-(t - t_a)/dco_cbrec_tau_s), n_off the units whose bit goes
//            1 -> 0 (the terms share their time constant, so they are kept merged in one);
//            the codes acting dco_code_lag_s after the REFB edge that changes them (a negative
//            lag: at the edge, the phase moved on by the frequency change times |lag|); the phase
//            is the exact integral of f (cycles), so an edge is where the phase reaches its count.
//   divider  RSTB raised at a REFB edge t_r is retimed by the first CK2 rise (an even DCO
//            cycle) after t_r + div_rstb_delay_s; FB rises div_release_ck2 CK2 periods later and
//            every div_ratio DCO cycles after, div_fb_delay_s after each launching crossing.
//            RSTB low stops FB at the next CK2 rise after the same delay.
//   CNT      a rise every cnt_ratio DCO cycles while CNTEN (cnt_en_delay_s after its edge).
//   detector at FB's rise it reads REF at t_fb - flip (the flip point of its last decision):
//            high = LATE. It decides after pfd_dec(d), d the distance to REF's nearest edge,
//            logarithmic through (0.125 ps, pfd_dec_near_s) and (5 ps, pfd_dec_far_s); a
//            decision not made while FB is high leaves the latch as it was.
//   capture  at REFB's rise the flip-flops take the latch as it stood pfd_setup_s before; a
//            latch change within APERTURE_S of that instant is taken either way (seeded).
//   logic    clocked at REFB's rise with the flip-flops' old outputs (latency 1.5 cycles).
// REF rises at ref_t0 + k T at the detector; REFB rises refb_after_ref_s later.
//   noise    (set_noise; off unless set) from REF edge k0 on: the DCO's frequency gains dco_hz[i]
//            from REF edge k0 + i to the next (the phase stays its exact integral); at FB's rise
//            of cycle k0 + i, REF's edge at the detector is late by ref_s[i], FB's by fb_s[i], and
//            the comparison by pfd_s[i] (the detector's input-referred noise as time).
#pragma once
#include <cstdint>
#include <functional>
#include <memory>
#include <random>
#include <vector>

#include "params.h"

class Vpll_ctrl;
class VerilatedContext;

struct LoopOptions {
  double f_ref_hz = 100e6;     // reference
  double ref_t0_s = 3e-9;      // REF's first rise at the detector
  double dco_phase0 = 0;       // DCO phase at t = 0 (cycles); CK2 rises at even cycles
  double f_offset_hz = 0;      // added to the law (a target's place within a band)
  bool kick = true;            // the start-up kick on VBN (L7)
  double reset_until_s = 25e-9;  // rst_n low from t = 0 until here
  uint32_t seed = 1;           // metastable captures, the latch's power-up state
};

// Noise sequences, one value a reference cycle from REF edge k0 (an empty one is zero).
struct NoiseDrive {
  long k0 = 0;
  std::vector<double> dco_hz;  // DCO frequency (Hz), held for the cycle
  std::vector<double> ref_s;   // REF's edge at the detector, late by (s)
  std::vector<double> fb_s;    // FB's edge at the detector, late by (s)
  std::vector<double> pfd_s;   // the comparison's offset (s): as FB late
};

// One reference cycle, recorded at REFB's rise after the logic's edge.
struct Cycle {
  double t;          // REFB rise (s)
  double err_s;      // FB - REF at the detector of the last FB rise (s); NaN before FB runs
  int captured;      // the decision the flip-flops took at this edge: +1 LATE, -1 EARLY
  int logic_in;      // the decision the logic took at this edge (the flip-flops' old output)
  int cb, n_ft;      // codes the logic drives after this edge
  int gear, state;
  bool lock, cal_fail, rstb, cnten;
  double f_hz;       // DCO frequency at this instant
  double t_fb;       // the last FB rise at the detector (s); -1 before FB runs
  double t_release;  // the last retiming CK2 rise that released the divider (s); -1 before
};

class Loop {
 public:
  static constexpr double APERTURE_S = 2e-12;

  Loop(const Params& p, const LoopOptions& o);
  ~Loop();

  void run_until(double t_end);                  // process every event up to t_end
  void run_cycles(int n) { run_until(t_ + n / o_.f_ref_hz); }
  double t() const { return t_; }

  // Register bus: a write is taken at the next REFB rise (queued in order, one an edge).
  void write(int addr, int data);
  bool writes_pending() const { return !writes_.empty(); }
  int read(int addr);                            // combinational read-back, between edges
  void set_reset(bool asserted);                 // rst_n (asynchronous)

  // Disturbances (the logic bench's cases).
  void add_freq_step(double t, double df_hz);    // a step of the DCO's frequency at t
  void set_ramp(double t0, double dfdt_hz_s);    // a ramp from t0 on (temperature drift): the
                                                 // term dfdt (t - t0); a later set_ramp replaces
                                                 // it (add what it reached as a step to keep it)
  void set_noise(const NoiseDrive& d);           // throws when k0 is already past
  long next_ref_edge() const { return k_ref_; }  // index of the next REF rise (its REFB rise)
  double dco_phase() const { return phase_at(t_); }  // DCO phase now (cycles)
  void keep_cycles(bool on) { keep_cycles_ = on; }  // off: cycles() keeps only the last one
  void force_decision_at_edge(bool on) { toggle_at_edge_ = on; }  // R7: the latch changes at
                                                 // each capture instant, alternating

  // State.
  int cb() const;
  int n_ft() const;
  int gear() const;
  int state();                                   // STATUS[15:11], read over the bus
  bool lock() const;
  bool cal_fail() const;
  bool rstb() const;
  bool cnten() const;
  double f_hz() const { return freq(t_); }
  double f_law(int cb, int n_ft) const { return p_.f_hz(cb, n_ft) + o_.f_offset_hz; }
  const std::vector<Cycle>& cycles() const { return cyc_; }
  std::function<void(const Cycle&)> on_cycle;   // called at every REFB rise
  // Called at REF edge k0 + i (the noise's ticks, while set_noise's dco_hz lasts), before the
  // DCO's noise value i applies: i, the time, the DCO's phase (cycles).
  std::function<void(long, double, double)> on_ref_edge;
  long evals() const { return evals_; }

 private:
  double freq(double t) const;
  double phase_at(double t) const;               // DCO phase (cycles) at t >= seg_t_
  double time_of_phase(double target) const;     // first t >= t_ with phase_at(t) = target
  void advance(double t);                        // move the segment start to t
  void eval();
  void refb_rise();
  void refb_fall();
  void fb_rise(double t_fb);
  void to_analog(int old_cb, int old_ft, bool old_cnten, bool old_rstb);  // schedule changes
  int latch_at(double t) const;

  Params p_;
  LoopOptions o_;
  std::unique_ptr<VerilatedContext> ctx_;
  std::unique_ptr<Vpll_ctrl> v_;
  std::mt19937 rng_;
  double T_;

  double t_ = 0, seg_t_ = 0, seg_phase_ = 0;     // time, segment start and its phase
  double f_code_ = 0;                            // law frequency of the applied codes
  double f_steps_ = 0;                           // sum of steps taken
  double ramp_t0_ = 1e9, ramp_ = 0;
  // Noise.
  NoiseDrive nz_;
  bool nz_on_ = false;
  double f_noise_ = 0;                           // the DCO's noise frequency now
  long nz_next_ = 0;                             // index of the next DCO noise value
  double nz_next_t_ = 1e9;                       // when it applies
  bool keep_cycles_ = true;
  struct Timed { double t; double v; int kind; };
  std::vector<Timed> pending_;                   // code applies, cnten, steps (time-ordered)
  int applied_cb_ = 64, applied_ft_ = 16;
  // The coarse bank's recovery: the sum of the decaying terms, cbrec_hz_ * exp(-(t - cbrec_t_) /
  // dco_cbrec_tau_s) (one term: a new one merges in by rescaling, exactly).
  double cbrec_t_ = 0, cbrec_hz_ = 0;
  void apply_cb(int old_cb, int new_cb);         // at time t_ == seg_t_: adds the new term
  double cbrec_f(double t) const;                // the terms' frequency at t

  // Reference and logic clock.
  long k_ref_ = 0;                               // next REF rise index
  double next_refb_fall_ = 1e9;
  // Divider.
  bool fb_run_ = false, rstb_seen_ = false;
  double fb_next_phase_ = 0;                     // phase of the next FB launch (cycles)
  double retime_at_ = -1;                        // RSTB edge + delay, waiting for a CK2 rise
  double retime_phase_ = -1;                     // the retiming CK2 rise (phase)
  bool retime_to_ = false;
  double fb_pending_t_ = -1;                     // FB rise due (launch + div_fb_delay_s)
  double last_err_ = 0, last_fb_t_ = -1, release_t_ = -1;
  bool have_err_ = false;
  // CNT.
  bool cnt_on_ = false, cnt_level_ = false;
  double cnt_next_phase_ = 0;
  // Detector latch: value and when it last changed.
  int latch_ = -1;
  double latch_t_ = -1, latch_prev_t_ = -1;
  int latch_prev_ = -1;
  double latch_due_t_ = -1;
  int latch_due_v_ = 0;
  int captured_ = -1;                            // flip-flops' output (+1 LATE, -1 EARLY)
  bool toggle_at_edge_ = false;
  // Bus.
  struct Write { int addr, data; };
  std::vector<Write> writes_;
  bool we_now_ = false;
  std::vector<Cycle> cyc_;
  long evals_ = 0;
};
