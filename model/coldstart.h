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

// The cold-start sweep of the model bench: SWEEP_PLACES places of 3.0 GHz across one band (the
// law shifted by -1/2 to +1/2 of the step of the band nearest 3.0 GHz at FT 16, both ends
// included) x SWEEP_PHASES release phases (REF's first rise and the DCO's phase at t = 0 moved
// together over one reference period and one CK2 period).
constexpr int SWEEP_PLACES = 17, SWEEP_PHASES = 8;
constexpr double SWEEP_T_MAX = 150e-6;  // a cold start not locked by then has failed
int band_nearest(const Params& p);                        // FT 16 nearest 3.0 GHz
double band_step_hz(const Params& p);                      // that band's step to the next
double sweep_place(int i);                                 // -1/2 .. +1/2 of a band
LoopOptions sweep_options(const Params& p, int i, int j);  // place i, phase j
