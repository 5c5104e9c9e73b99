// coldstart.h: one cold start of the loop model, from reset until lock with the phase held.
#pragma once
#include "loop.h"

struct ColdStart {
  bool locked = false;
  double lock_s = 0;         // LOCK high in the tracking gear, held to the end of the hold window
  double lock_flag_s = 0;    // LOCK's rise (from which it stayed high)
  double release_s = 0;      // FB's first edge after the divider restart (the last restart)
  double release_err_s = 0;  // FB - REF at that edge
  double search_end_s = 0;   // the last search's end (STATE leaves SEARCH)
  int band = -1;             // CB at lock
  int fine = -1;             // FT count at lock
  int restarts = 0, searches = 0;
  bool cal_fail = false;
  double hold_max_err_s = 0; // largest |FB - REF| over the hold window
};

// Hold window: LOCK 1, tracking gear and |FB - REF| <= HOLD_ERR_S for HOLD_S.
constexpr double HOLD_S = 10e-6;
constexpr double HOLD_ERR_S = 20e-12;   // the lock rows' bound on the held phase error

// Runs `loop` (fresh, default registers: EN = 1 at reset starts it) until lock is held or t_max.
ColdStart cold_start(Loop& loop, double t_max);
