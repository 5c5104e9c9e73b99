// pll_model: the model bench's run of the loop model at one corner (benches/model.py).
//
//   pll_model PARAMS
//
// PARAMS: the corner's block measurements (params.h). It runs, on the Verilated pll_ctrl with
// its reset values (EN 1: the logic starts the PLL itself):
//   1. cold start from reset (bias settle, search, restart, acquisition, gears) until LOCK in the
//      tracking gear with the phase held, over the sweep of coldstart.h: SWEEP_PLACES places of
//      3.0 GHz across one band (both edges of that band) times SWEEP_PHASES release phases;
//      the worst is printed with its place, its phase at release and its acquisition time
//      (FB's first edge after the last restart to lock);
//   2. in lock (the middle target, first phase), outbuf's measured EN step (second review,
//      case 2) applied 5 us after lock, then 20 us: lock held, largest phase error after it.
// Prints "name = value" figures; exits 1 when the parameters can't be read. When a cold start
// does not lock within SWEEP_T_MAX, lock_us is printed as that (a lower bound of the worst,
// which the 60 us row never passes) and the EN step's figures are not printed.
#include <algorithm>
#include <chrono>
#include <cmath>
#include <cstdio>
#include <ctime>
#include <stdexcept>
#include <string>

#include "coldstart.h"
#include "loop.h"
#include "params.h"

namespace {
constexpr double EN_AFTER = 5e-6, EN_RUN = 20e-6;
}  // namespace

int main(int argc, char** argv) {
  if (argc != 2) {
    std::fprintf(stderr, "usage: pll_model PARAMS\n");
    return 1;
  }
  Params p;
  try {
    p = Params::load(argv[1]);
  } catch (const std::exception& e) {
    std::printf("# model: parameters refused: %s\n", e.what());
    return 1;
  }
  std::clock_t c0 = std::clock();
  int b = band_nearest(p);
  double lsb = band_step_hz(p);
  double fine = p.f_hz(b, 16) - p.f_hz(b, 17);
  std::printf("# model at %s: law %.4f to %.4f GHz; band %d nearest 3.0 GHz, step %.3f MHz, "
              "fine %.1f kHz (%.1f codes a band)\n",
              p.corner.c_str(), p.f_hz(127, 32) / 1e9, p.f_hz(0, 0) / 1e9, b, lsb / 1e6,
              fine / 1e3, lsb / fine);
  std::printf("# cold start: %d places x %d release phases, each until LOCK in tracking with "
              "|FB - REF| <= %.0f ps for %.0f us (at most %.0f us)\n",
              SWEEP_PLACES, SWEEP_PHASES, HOLD_ERR_S * 1e12, HOLD_S * 1e6, SWEEP_T_MAX * 1e6);
  std::printf("# place  phase  lock_us  flag_us  search_end_us  release_err_ps  acq_us  band  "
              "fine  searches  restarts\n");
  int failed = 0;
  double worst = -1, worst_place = 0, worst_rel = 0, worst_acq = 0, sum = 0;
  int worst_phase = 0;
  for (int i = 0; i < SWEEP_PLACES; ++i) {
    double place = sweep_place(i);
    for (int j = 0; j < SWEEP_PHASES; ++j) {
      Loop loop(p, sweep_options(p, i, j));
      ColdStart r = cold_start(loop, SWEEP_T_MAX);
      double acq = r.lock_s - r.release_s;
      std::printf("# %+5.3f  %5d  %7.2f  %7.2f  %13.2f  %14.1f  %6.2f  %4d  %4d  %8d  %8d%s\n",
                  place, j, r.locked ? r.lock_s * 1e6 : NAN, r.locked ? r.lock_flag_s * 1e6 : NAN,
                  r.search_end_s * 1e6, r.release_err_s * 1e12, r.locked ? acq * 1e6 : NAN, r.band,
                  r.fine, r.searches, r.restarts,
                  r.locked ? "" : (r.cal_fail ? "  CAL_FAIL, no lock" : "  no lock"));
      std::fflush(stdout);
      if (!r.locked) {
        ++failed;
        continue;
      }
      sum += r.lock_s;
      if (r.lock_s > worst) {
        worst = r.lock_s;
        worst_place = place;
        worst_phase = j;
        worst_rel = r.release_err_s;
        worst_acq = acq;
      }
    }
  }
  int n = SWEEP_PLACES * SWEEP_PHASES;
  std::printf("cases = %d\n", n);
  std::printf("no_lock_cases = %d\n", failed);
  if (failed == 0) {
    std::printf("# worst cold start: place %+.3f of a band, phase %d\n", worst_place, worst_phase);
    std::printf("lock_us = %.3f\n", worst * 1e6);
    std::printf("lock_mean_us = %.3f\n", sum / n * 1e6);
    std::printf("lock_worst_release_ps = %.1f\n", worst_rel * 1e12);
    std::printf("lock_worst_acq_us = %.3f\n", worst_acq * 1e6);
  } else {
    // Not a pass and not a guess: the cases that did not lock ran the whole SWEEP_T_MAX, so the
    // worst cold start is longer than that; it is printed, which the 60 us row never passes.
    std::printf("# %d cold starts did not lock within %.0f us: lock_us is printed as that length, "
                "a lower bound of the worst\n", failed, SWEEP_T_MAX * 1e6);
    std::printf("lock_us = %.3f\n", SWEEP_T_MAX * 1e6);
  }

  // 2. outbuf's EN step in lock.
  {
    LoopOptions o;
    Loop loop(p, o);
    ColdStart r = cold_start(loop, SWEEP_T_MAX);
    if (!r.locked) {
      std::printf("# EN step: the loop did not lock; no figure\n");
    } else {
      double t_step = loop.t() + EN_AFTER;
      loop.run_until(t_step);
      loop.add_freq_step(t_step, p.outbuf_en_step_hz);
      int drops = 0;
      double emax = 0;
      bool prev = true;
      loop.on_cycle = [&](const Cycle& c) {
        if (prev && !c.lock) ++drops;
        prev = c.lock;
        if (!std::isnan(c.err_s)) emax = std::max(emax, std::fabs(c.err_s));
      };
      loop.run_until(t_step + EN_RUN);
      std::printf("en_step_hz = %.1f\n", p.outbuf_en_step_hz);
      std::printf("en_lock_drops = %d\n", drops);
      std::printf("en_phase_max_ps = %.3f\n", emax * 1e12);
    }
  }
  std::printf("model_cpu_s = %.2f\n", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
  return 0;
}
