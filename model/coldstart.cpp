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
