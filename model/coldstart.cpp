// coldstart.cpp: cold start to lock (coldstart.h).
#include "coldstart.h"

#include <cmath>

namespace {
constexpr int ST_SEARCH = 2, ST_RESTART = 3;
}

ColdStart cold_start(Loop& loop, double t_max) {
  ColdStart r;
  double t_cand = -1, t_flag = -1, max_err = 0;
  bool prev_lock = false;
  double rel_seen = -1;
  int prev_state = -1;
  bool done = false;
  loop.on_cycle = [&](const Cycle& c) {
    if (done) return;
    if (c.state == ST_SEARCH && prev_state != ST_SEARCH) ++r.searches;
    if (prev_state == ST_SEARCH && c.state != ST_SEARCH) r.search_end_s = c.t;
    if (c.state == ST_RESTART && prev_state != ST_RESTART) ++r.restarts;
    if (c.t_release >= 0 && c.t_release != rel_seen && c.t_fb > c.t_release) {
      rel_seen = c.t_release;                 // FB's first edge after this release
      r.release_s = c.t_fb;
      r.release_err_s = c.err_s;
    }
    prev_state = c.state;
    if (c.cal_fail) r.cal_fail = true;
    if (c.lock && !prev_lock) t_flag = c.t;
    if (!c.lock) t_flag = -1;
    prev_lock = c.lock;
    bool good = c.lock && c.gear == 2 && !std::isnan(c.err_s);
    if (good) {
      if (t_cand < 0) {
        t_cand = c.t;
        max_err = 0;
      }
      max_err = std::max(max_err, std::fabs(c.err_s));
      if (max_err > HOLD_ERR_S) t_cand = -1;
      else if (c.t - t_cand >= HOLD_S) {
        r.locked = true;
        r.lock_s = t_cand;
        r.lock_flag_s = t_flag;
        r.band = c.cb;
        r.fine = c.n_ft;
        r.hold_max_err_s = max_err;
        done = true;
      }
    } else {
      t_cand = -1;
    }
  };
  double t = 0;
  while (!done && t < t_max) {
    t += 1e-6;
    loop.run_until(t);
  }
  loop.on_cycle = nullptr;
  return r;
}

int band_nearest(const Params& p) {
  int best = 0;
  for (int b = 0; b < 128; ++b)
    if (std::fabs(p.f_hz(b, 16) - 3.0e9) < std::fabs(p.f_hz(best, 16) - 3.0e9)) best = b;
  return best;
}

double band_step_hz(const Params& p) {
  int b = band_nearest(p);
  return p.f_hz(b, 16) - p.f_hz(b + 1, 16);
}

double sweep_place(int i) { return static_cast<double>(i) / (SWEEP_PLACES - 1) - 0.5; }

LoopOptions sweep_options(const Params& p, int i, int j) {
  LoopOptions o;
  o.f_offset_hz = sweep_place(i) * band_step_hz(p);
  o.ref_t0_s = 3e-9 + j * (1.0 / o.f_ref_hz) / SWEEP_PHASES;
  o.dco_phase0 = 2.0 * j / SWEEP_PHASES;
  o.seed = 1 + i * SWEEP_PHASES + j;
  return o;
}
