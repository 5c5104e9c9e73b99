// gain_sweep: cold start against the acquisition gear's gains (make model-gains).
//
//   gain_sweep PARAMS KP KI_SHIFT
//
// Runs the model bench's cold-start sweep (pll_model: 17 places of 3.0 GHz across a band x 8
// release phases, each until LOCK in tracking with the phase held, at most 150 us) with
// GAIN_ACQ written to Kp = KP/64 codes and Ki = 2^-KI_SHIFT just after reset, and prints the
// cold starts that did not lock, the worst and the mean lock time.
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "coldstart.h"

int main(int argc, char** argv) {
  if (argc != 4) {
    std::fprintf(stderr, "usage: gain_sweep PARAMS KP KI_SHIFT\n");
    return 1;
  }
  Params p;
  try {
    p = Params::load(argv[1], Params::Noise::ABSENT_OK);
  } catch (const std::exception& e) {
    std::printf("# gain_sweep: parameters refused: %s\n", e.what());
    return 1;
  }
  int kp = std::atoi(argv[2]), ki = std::atoi(argv[3]);
  int fail = 0, n = 0;
  double worst = 0, sum = 0;
  for (int i = 0; i < SWEEP_PLACES; ++i)
    for (int j = 0; j < SWEEP_PHASES; ++j) {
      Loop l(p, sweep_options(p, i, j));
      l.run_until(60e-9);                    // reset released (25 ns and two REFB edges)
      l.write(0x4, (ki << 8) | (kp & 0xFF));
      ColdStart r = cold_start(l, SWEEP_T_MAX);
      ++n;
      if (!r.locked) {
        ++fail;
        continue;
      }
      worst = std::fmax(worst, r.lock_s);
      sum += r.lock_s;
    }
  std::printf("%s: Kp %.3f codes, Ki 1/%d: %d of %d did not lock; worst %.2f us, mean %.2f us\n",
              p.corner.c_str(), kp / 64.0, 1 << ki, fail, n, worst * 1e6,
              n > fail ? sum / (n - fail) * 1e6 : NAN);
  return 0;
}
