// loop.cpp: the event-driven loop model (loop.h says what each block does).
#include "loop.h"

#include <algorithm>
#include <cmath>
#include <limits>
#include <stdexcept>

#include "Vpll_ctrl.h"
#include "verilated.h"

namespace {
constexpr int LATE = 1, EARLY = -1;
constexpr double NEAR_PS = 0.125e-12, FAR_PS = 5e-12;  // the decision times' two measured points
constexpr double FB_HIGH = 0.45;                       // FB high, in FB periods (7 of 15 CK2)
enum Kind { CODES, CNTEN, STEP, RAMP };
}  // namespace

Loop::Loop(const Params& p, const LoopOptions& o)
    : p_(p), o_(o), ctx_(new VerilatedContext), rng_(o.seed), T_(1.0 / o.f_ref_hz) {
  v_.reset(new Vpll_ctrl(ctx_.get()));
  std::bernoulli_distribution coin(0.5);
  latch_ = coin(rng_) ? LATE : EARLY;                  // power-up state of the SR latch
  latch_prev_ = latch_;
  captured_ = coin(rng_) ? LATE : EARLY;
  v_->clk = 0;
  // Power-up: the reset flops' asynchronous clear is a level in silicon, an edge in Verilator;
  // so rst_n is high for two clock pulses at t = 0 (the synchroniser's output rises), then falls,
  // and every flop sees its reset's falling edge (its reset value, as in silicon).
  v_->rst_n = 1;
  for (int i = 0; i < 2; ++i) {
    v_->clk = 1;
    eval();
    v_->clk = 0;
    eval();
  }
  v_->rst_n = 0;
  v_->cnt = 0;
  v_->we = 0;
  v_->addr = 0;
  v_->wdata = 0;
  v_->late_q = captured_ == LATE;
  v_->early_q = captured_ == EARLY;
  eval();
  applied_cb_ = v_->cb;
  applied_ft_ = n_ft();
  f_code_ = p_.f_hz(applied_cb_, applied_ft_);
  seg_phase_ = o_.dco_phase0;
  if (o_.reset_until_s > 0) pending_.push_back({o_.reset_until_s, 1, -1});  // release rst_n
}

Loop::~Loop() { v_->final(); }

void Loop::eval() {
  v_->eval();
  ++evals_;
}

int Loop::cb() const { return v_->cb; }
int Loop::n_ft() const { return __builtin_popcount(static_cast<uint32_t>(v_->ft)); }
int Loop::gear() const { return v_->gear; }
int Loop::state() { return (read(0xE) >> 11) & 0x1F; }
bool Loop::lock() const { return v_->lock; }
bool Loop::cal_fail() const { return v_->cal_fail; }
bool Loop::rstb() const { return v_->rstb; }
bool Loop::cnten() const { return v_->cnten; }

void Loop::apply_cb(int old_cb, int new_cb) {
  int n_off = old_cb & ~new_cb & 0x7F;                 // units whose bit goes 1 -> 0 (2^k for bit k)
  if (n_off == 0) return;
  cbrec_hz_ = cbrec_f(t_) + n_off * p_.dco_cbrec_hz_unit;
  cbrec_t_ = t_;
}

double Loop::cbrec_f(double t) const {
  if (cbrec_hz_ == 0) return 0;
  return cbrec_hz_ * std::exp(-(t - cbrec_t_) / p_.dco_cbrec_tau_s);
}

double Loop::freq(double t) const {
  double f = f_code_ + o_.f_offset_hz + f_steps_ + f_noise_ + cbrec_f(t);
  if (t >= ramp_t0_) f += ramp_ * (t - ramp_t0_);
  if (o_.kick) f += p_.dco_kvbn_hz_v * p_.dco_kick_v * std::exp(-t / p_.dco_tau_vbn_s);
  return f;
}

double Loop::phase_at(double t) const {
  double dt = t - seg_t_;
  double ph = seg_phase_ + (f_code_ + o_.f_offset_hz + f_steps_ + f_noise_) * dt;
  if (seg_t_ >= ramp_t0_)
    ph += 0.5 * ramp_ * ((t - ramp_t0_) * (t - ramp_t0_) - (seg_t_ - ramp_t0_) * (seg_t_ - ramp_t0_));
  if (o_.kick) {
    double tau = p_.dco_tau_vbn_s;
    ph += p_.dco_kvbn_hz_v * p_.dco_kick_v * tau * (std::exp(-seg_t_ / tau) - std::exp(-t / tau));
  }
  if (cbrec_hz_ != 0)                                  // the recovery's exact integral
    ph += p_.dco_cbrec_tau_s * (cbrec_f(seg_t_) - cbrec_f(t));
  return ph;
}

double Loop::time_of_phase(double target) const {
  double t = t_;
  for (int i = 0; i < 30; ++i) {
    double dt = (target - phase_at(t)) / freq(t);
    t += dt;
    if (std::fabs(dt) < 1e-19) break;
  }
  return std::max(t, t_);
}

void Loop::advance(double t) {
  if (t < seg_t_) return;
  seg_phase_ = phase_at(t);
  seg_t_ = t;
  t_ = t;
  // the recovery dropped once below 1e-6 of a fine step (the phase it leaves: that times tau)
  if (cbrec_hz_ != 0 &&
      std::fabs(cbrec_f(t)) < 1e-6 * 0.5 * f_code_ * f_code_ * f_code_ * p_.dco_ft_s2)
    cbrec_hz_ = 0;
}

void Loop::write(int addr, int data) { writes_.push_back({addr & 0xF, data & 0xFFFF}); }

int Loop::read(int addr) {
  v_->addr = addr & 0xF;
  eval();
  return v_->rdata;
}

void Loop::set_reset(bool asserted) {
  int old_cb = v_->cb, old_ft = n_ft();
  bool old_cnten = v_->cnten, old_rstb = v_->rstb;
  v_->rst_n = !asserted;
  eval();
  to_analog(old_cb, old_ft, old_cnten, old_rstb);     // the reset values reach the analog side
}

void Loop::to_analog(int old_cb, int old_ft, bool old_cnten, bool old_rstb) {
  int cbn = v_->cb, ftn = n_ft();
  if (cbn != old_cb || ftn != old_ft) {
    if (p_.dco_code_lag_s >= 0) {
      pending_.push_back({t_ + p_.dco_code_lag_s, static_cast<double>((cbn << 8) | ftn), CODES});
    } else {
      // A negative lag: the phase after the step is that of a step |lag| before the edge (the
      // bank's switching kicks the tank), so the new frequency acts now and the phase gains
      // the difference that |lag| would have held.
      double f_new = p_.f_hz(cbn, ftn);
      advance(t_);
      seg_phase_ += (f_new - f_code_) * -p_.dco_code_lag_s;
      f_code_ = f_new;
      apply_cb(applied_cb_, cbn);
      applied_cb_ = cbn;
      applied_ft_ = ftn;
    }
  }
  if (v_->cnten != old_cnten)
    pending_.push_back({t_ + p_.cnt_en_delay_s, v_->cnten ? 1.0 : 0.0, CNTEN});
  if (v_->rstb != old_rstb) {
    retime_at_ = t_ + p_.div_rstb_delay_s;
    retime_to_ = v_->rstb;
  }
}

void Loop::add_freq_step(double t, double df) {
  pending_.push_back({t, df, STEP});
}

void Loop::set_ramp(double t0, double dfdt) {
  pending_.push_back({t0, dfdt, RAMP});
}

void Loop::set_noise(const NoiseDrive& d) {
  if (d.k0 < k_ref_) throw std::runtime_error("set_noise: REF edge k0 is already past");
  nz_ = d;
  nz_on_ = true;
  nz_next_ = 0;
  nz_next_t_ = nz_.dco_hz.empty() ? 1e9 : o_.ref_t0_s + d.k0 * T_;
}

int Loop::latch_at(double t) const { return latch_t_ > t ? latch_prev_ : latch_; }

void Loop::run_until(double t_end) {
  const double inf = std::numeric_limits<double>::infinity();
  while (true) {
    // Fixed-time events.
    double t_refb = o_.ref_t0_s + k_ref_ * T_ + p_.refb_after_ref_s;
    double t_fix = std::min({t_refb, next_refb_fall_, t_end});
    int which = t_fix == t_refb ? 0 : t_fix == next_refb_fall_ ? 1 : 9;
    std::sort(pending_.begin(), pending_.end(),
              [](const Timed& a, const Timed& b) { return a.t < b.t; });
    if (!pending_.empty() && pending_.front().t < t_fix) { t_fix = pending_.front().t; which = 2; }
    if (latch_due_t_ >= 0 && latch_due_t_ < t_fix) { t_fix = latch_due_t_; which = 3; }
    if (retime_at_ >= 0 && retime_at_ < t_fix) { t_fix = retime_at_; which = 4; }
    if (fb_pending_t_ >= 0 && fb_pending_t_ < t_fix) { t_fix = fb_pending_t_; which = 5; }
    if (nz_next_t_ < t_fix) { t_fix = nz_next_t_; which = 6; }
    // Phase events inside this segment (the frequency changes only at fixed events).
    double t_ph = inf;
    int pwhich = -1;
    if (fb_run_) {
      double t = time_of_phase(fb_next_phase_);
      if (t < t_ph) { t_ph = t; pwhich = 0; }
    }
    if (cnt_on_ || cnt_level_) {
      double t = time_of_phase(cnt_next_phase_);
      if (t < t_ph) { t_ph = t; pwhich = 1; }
    }
    if (retime_phase_ >= 0) {
      double t = time_of_phase(retime_phase_);
      if (t < t_ph) { t_ph = t; pwhich = 2; }
    }
    if (t_ph <= t_fix) {
      advance(t_ph);
      if (pwhich == 0) {                               // FB launched by this CK2 rise
        fb_pending_t_ = t_ph + p_.div_fb_delay_s;
        fb_next_phase_ += p_.div_ratio;
      } else if (pwhich == 1) {                        // CNT edge
        cnt_level_ = !cnt_level_;
        v_->cnt = cnt_level_;
        eval();
        cnt_next_phase_ += p_.cnt_ratio / 2;
      } else {                                         // the retiming CK2 rise
        if (retime_to_) {
          fb_run_ = true;
          release_t_ = t_ph;
          fb_next_phase_ = retime_phase_ + 2 * p_.div_release_ck2;
        } else {
          fb_run_ = false;
        }
        retime_phase_ = -1;
      }
      continue;
    }
    if (which == 9) {
      advance(t_end);
      return;
    }
    advance(t_fix);
    switch (which) {
      case 0:
        refb_rise();
        ++k_ref_;
        break;
      case 1:
        refb_fall();
        break;
      case 2: {
        Timed e = pending_.front();
        pending_.erase(pending_.begin());
        if (e.kind == -1) {
          v_->rst_n = 1;
          eval();
        } else if (e.kind == CODES) {
          int c = static_cast<int>(e.v) >> 8, n = static_cast<int>(e.v) & 0xFF;
          apply_cb(applied_cb_, c);
          applied_cb_ = c;
          applied_ft_ = n;
          f_code_ = p_.f_hz(c, n);
        } else if (e.kind == CNTEN) {
          if (e.v > 0.5) {
            if (!cnt_on_) {
              cnt_on_ = true;
              double ph = phase_at(t_);
              double half = p_.cnt_ratio / 2;
              cnt_next_phase_ = (std::floor(ph / half) + 1) * half;
            }
          } else {
            cnt_on_ = false;
            if (cnt_level_) {                          // CNTEN low holds CNT low
              cnt_level_ = false;
              v_->cnt = 0;
              eval();
            }
          }
        } else if (e.kind == STEP) {
          f_steps_ += e.v;
        } else if (e.kind == RAMP) {
          ramp_t0_ = e.t;
          ramp_ = e.v;
        }
        break;
      }
      case 3:
        latch_prev_ = latch_;
        if (latch_due_v_ != latch_) {
          latch_ = latch_due_v_;
          latch_t_ = t_;
        }
        latch_due_t_ = -1;
        break;
      case 4: {                                        // RSTB has reached the retiming flop
        double ph = phase_at(t_);
        retime_phase_ = 2 * (std::floor(ph / 2) + 1);
        retime_at_ = -1;
        break;
      }
      case 5:
        fb_rise(t_);
        fb_pending_t_ = -1;
        break;
      case 6:                                          // the DCO's next noise value
        if (nz_next_ >= static_cast<long>(nz_.dco_hz.size()))
          throw std::runtime_error("loop: the DCO's noise sequence is shorter than the run");
        if (on_ref_edge) on_ref_edge(nz_next_, t_, seg_phase_);
        f_noise_ = nz_.dco_hz[nz_next_];
        ++nz_next_;
        nz_next_t_ = o_.ref_t0_s + (nz_.k0 + nz_next_) * T_;
        break;
    }
  }
}

void Loop::refb_rise() {
  // The logic takes the flip-flops' old outputs and any write on this edge.
  v_->late_q = captured_ == LATE;
  v_->early_q = captured_ == EARLY;
  we_now_ = !writes_.empty();
  if (we_now_) {
    v_->we = 1;
    v_->addr = writes_.front().addr;
    v_->wdata = writes_.front().data;
    writes_.erase(writes_.begin());
  }
  int old_cb = v_->cb, old_ft = n_ft();
  bool old_cnten = v_->cnten, old_rstb = v_->rstb;
  int logic_in = captured_;
  v_->clk = 1;
  eval();
  // The capture flip-flops on the same edge.
  double ts = t_ - p_.pfd_setup_s;
  if (toggle_at_edge_) {                               // R7: the latch turns at the instant
    latch_prev_ = latch_;
    latch_ = -latch_;
    latch_t_ = ts;
  }
  if (std::fabs(latch_t_ - ts) < APERTURE_S && latch_ != latch_prev_) {
    std::bernoulli_distribution coin(0.5);
    captured_ = coin(rng_) ? latch_ : latch_prev_;
  } else {
    captured_ = latch_at(ts);
  }
  // The logic's outputs reach the analog side.
  int cbn = v_->cb, ftn = n_ft();
  to_analog(old_cb, old_ft, old_cnten, old_rstb);
  next_refb_fall_ = t_ + T_ / 2;
  Cycle c;
  c.t = t_;
  c.err_s = have_err_ ? last_err_ : std::numeric_limits<double>::quiet_NaN();
  c.captured = captured_;
  c.logic_in = logic_in;
  c.cb = cbn;
  c.n_ft = ftn;
  c.gear = v_->gear;
  int a = v_->addr;
  c.state = state();
  v_->addr = a;
  eval();
  c.lock = v_->lock;
  c.cal_fail = v_->cal_fail;
  c.rstb = v_->rstb;
  c.cnten = v_->cnten;
  c.f_hz = freq(t_);
  c.t_fb = last_fb_t_;
  c.t_release = release_t_;
  if (!keep_cycles_) cyc_.clear();
  cyc_.push_back(c);
  if (on_cycle) on_cycle(cyc_.back());
}

void Loop::refb_fall() {
  v_->clk = 0;
  if (we_now_) {
    v_->we = 0;
    we_now_ = false;
  }
  eval();
  next_refb_fall_ = std::numeric_limits<double>::infinity();
}

void Loop::fb_rise(double t) {
  double k = std::round((t - o_.ref_t0_s) / T_);
  // Timing noise of this cycle's edges at the detector.
  double ref_late = 0, fb_late = 0, cmp = 0;
  if (nz_on_) {
    long i = static_cast<long>(k) - nz_.k0;
    auto at = [&](const std::vector<double>& v) {
      if (v.empty() || i < 0) return 0.0;
      if (i >= static_cast<long>(v.size()))
        throw std::runtime_error("loop: a timing noise sequence is shorter than the run");
      return v[i];
    };
    ref_late = at(nz_.ref_s);
    fb_late = at(nz_.fb_s);
    cmp = at(nz_.pfd_s);
  }
  t += fb_late;
  last_err_ = t - (o_.ref_t0_s + k * T_ + ref_late);
  last_fb_t_ = t;
  have_err_ = true;
  if (toggle_at_edge_) return;
  double flip = latch_ == LATE ? p_.pfd_flip_late_s : p_.pfd_flip_early_s;
  double s = t + cmp - ref_late - flip;                // REF is read here (REF's own lateness
                                                       // moves its edge the other way)
  double x = std::fmod(s - o_.ref_t0_s, T_);
  if (x < 0) x += T_;
  int d = x < T_ / 2 ? LATE : EARLY;                   // REF high: FB late
  double dist = std::min({x, std::fabs(x - T_ / 2), T_ - x});
  dist = std::max(dist, 1e-18);
  double t_dec = p_.pfd_dec_near_s + (p_.pfd_dec_far_s - p_.pfd_dec_near_s) *
                                         std::log(dist / NEAR_PS) / std::log(FAR_PS / NEAR_PS);
  t_dec = std::max(t_dec, 0.0);
  if (t_dec > FB_HIGH * T_) return;                    // not decided while FB is high
  latch_due_t_ = std::max(t + t_dec, t_);
  latch_due_v_ = d;
}
