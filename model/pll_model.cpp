// pll_model: the model bench's run of the loop model at one corner (benches/model.py).
//
//   pll_model PARAMS [CSV]
//
// PARAMS: the corner's block measurements (params.h). It runs, on the Verilated pll_ctrl with
// its reset values (EN 1: the logic starts the PLL itself):
//   1. cold start from reset (bias settle, search, restart, acquisition, gears) until LOCK in the
//      tracking gear with the phase held, over the sweep of coldstart.h: SWEEP_PLACES places of
//      3.0 GHz across one band (both edges of that band) times SWEEP_PHASES release phases;
//      the worst is printed with its place, its phase at release and its acquisition time
//      (FB's first edge after the last restart to lock);
//   2. in lock (the middle target, first phase), outbuf's measured EN step (second review,
//      case 2) applied 5 us after lock, then 20 us: lock held, largest phase error after it;
//   3. the noise run (noise_run.h): in the tracking gear with every noise source on, the output's
//      phase noise and jitter_ps (10 kHz .. 50 MHz), the jitter transfer (jtf_bw_mhz,
//      jtf_peak_db), the split by source written to CSV (default beside PARAMS, its name less
//      .params and _phase_noise.csv added: model_phase_noise.csv beside model.params), and VBN's
//      noise alone for 50 us (vbn_lock_drops, vbn_phase_std_ps).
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
#include "noise_run.h"
#include "params.h"

namespace {
constexpr double EN_AFTER = 5e-6, EN_RUN = 20e-6;
}  // namespace

int main(int argc, char** argv) {
  if (argc != 2 && argc != 3) {
    std::fprintf(stderr, "usage: pll_model PARAMS [CSV]\n");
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
  // 3. the noise run.
  {
    std::string csv = argc == 3 ? argv[2] : std::string(argv[1]);
    if (argc != 3) {                            // beside PARAMS: DIR/STEM_phase_noise.csv
      size_t dot = csv.rfind(".params");
      if (dot != std::string::npos && dot + 7 == csv.size()) csv.resize(dot);
      csv += "_phase_noise.csv";
    }
    NoiseOptions o;
    o.csv = csv;
    NoiseResult r;
    try {
      r = noise_run(p, o);
    } catch (const std::exception& e) {
      std::printf("# noise run failed: %s\n", e.what());
      return 1;
    }
    if (!r.random) {
      std::printf("# noise run: every source is zero: a noiseless run's jitter is no random "
                  "jitter, and none is printed\n");
    } else if (!r.locked) {
      std::printf("# noise run: the loop did not lock; no noise figure\n");
    } else {
      std::printf("# jitter by source, 10 kHz to 50 MHz (ps rms):");
      for (size_t i = 0; i < r.names.size(); ++i)
        std::printf(" %s %.3f,", r.names[i].c_str(), r.jitter_by_ps[i]);
      if (r.drops_a > 0)
        std::printf(" the rest %.3f (quantisation, and the excursions of %d LOCK drops)\n",
                    r.jitter_quant_ps, r.drops_a);
      else
        std::printf(" quantisation %.3f\n", r.jitter_quant_ps);
      std::printf("# the by-source table: %s\n", csv.c_str());
      int drops = r.drops_a + r.drops_b, gear = std::min(r.gear_min_a, r.gear_min_b);
      if (drops == 0 && gear == 2) {
        std::printf("jtf_bw_mhz = %.3f\n", r.jtf_bw_mhz);
        std::printf("jtf_peak_db = %.3f\n", r.jtf_peak_db);
        std::printf("jtf_peak_mhz = %.3f\n", r.jtf_peak_mhz);
      } else {
        // Not the tracking gear's transfer: the rows get no figure (a figure that can't be
        // measured fails), and what was measured is said.
        std::printf("# the loop left the tracking gear in the noise run (LOCK dropped %d times, "
                    "lowest gear %d): the transfer measured (%.3f MHz, %.2f dB peaking) is not "
                    "the tracking gear's, and jtf_bw_mhz and jtf_peak_db are not printed\n",
                    drops, gear, r.jtf_bw_mhz, r.jtf_peak_db);
      }
      std::printf("jitter_ps = %.3f\n", r.jitter_ps);
      std::printf("# jitter_ps: an estimate from the noise keys' simulated densities with the "
                  "loop's quantisation (model), not a measurement\n");
      std::printf("noise_err_rms_ps = %.3f\n", r.err_rms_ps);
      std::printf("noise_lock_drops = %d\n", r.drops_a + r.drops_b);
      std::printf("noise_err_max_ps = %.3f\n", std::max(r.err_max_a_ps, r.err_max_b_ps));
      std::printf("noise_run_max = %d\n", std::max(r.run_max_a, r.run_max_b));
      std::printf("vbn_lock_drops = %d\n", r.vbn_lock_drops);
      std::printf("vbn_phase_std_ps = %.3f\n", r.vbn_phase_std_ps);
      std::printf("vbn_phase_max_ps = %.3f\n", r.vbn_phase_max_ps);
    }
    std::printf("noise_cpu_s = %.2f\n", r.cpu_s);
  }
  std::printf("model_cpu_s = %.2f\n", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
  return 0;
}
