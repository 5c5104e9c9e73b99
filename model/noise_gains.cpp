// noise_gains: the noise run against the tracking gear's gains (make model-noise-gains).
//
//   noise_gains PARAMS KP KI_SHIFT [VBN_SCALE [SEED [CSV]]]
//
// Runs the noise run of pll_model (noise_run.h: cold start at the middle place, then every
// source on in the tracking gear) with GAIN_TRK written to Kp = KP/64 codes and Ki =
// 2^-KI_SHIFT just after reset, and prints one line: the jitter transfer's bandwidth and
// peaking, the jitter, the detector's error, LOCK drops with every source (run A + run B, the
// latter with the tones) and with VBN's alone.
// VBN_SCALE (default 1) multiplies VBN's two PSDs, for a what-if on a quieter bias only; SEED
// (default 0, the noise run's own) moves every source's seed, for the spread over realisations;
// CSV, if given, receives the phase-noise table by source (as pll_model's).
#include <cmath>
#include <cstdio>
#include <cstdlib>

#include "noise_run.h"

int main(int argc, char** argv) {
  if (argc < 4 || argc > 7) {
    std::fprintf(stderr, "usage: noise_gains PARAMS KP KI_SHIFT [VBN_SCALE [SEED [CSV]]]\n");
    return 1;
  }
  Params p;
  try {
    p = Params::load(argv[1]);
  } catch (const std::exception& e) {
    std::printf("# noise_gains: parameters refused: %s\n", e.what());
    return 1;
  }
  NoiseOptions o;
  o.kp = std::atoi(argv[2]);
  o.ki_shift = std::atoi(argv[3]);
  o.vbn_scale = argc >= 5 ? std::atof(argv[4]) : 1.0;
  o.seed_offset = argc >= 6 ? std::strtoull(argv[5], nullptr, 10) : 0;
  if (argc == 7) o.csv = argv[6];
  o.verbose = std::getenv("NOISE_GAINS_VERBOSE") != nullptr;
  if (const char* rt = std::getenv("NOISE_RUN_TRK")) o.run_trk = std::atoi(rt);  // RUN_TRK what-if
  if (o.kp < 1 || o.kp > 255 || o.ki_shift < 0 || o.ki_shift > 15 || !(o.vbn_scale >= 0)) {
    std::fprintf(stderr, "noise_gains: KP 1..255, KI_SHIFT 0..15, VBN_SCALE >= 0\n");
    return 1;
  }
  NoiseResult r = noise_run(p, o);
  if (!r.locked) {
    std::printf("%-5s Kp %3d/64 Ki 1/%-5d vbn x%.2f seed %llu: no lock\n", p.corner.c_str(),
                o.kp, 1 << o.ki_shift, o.vbn_scale,
                static_cast<unsigned long long>(o.seed_offset));
    return 0;
  }
  std::printf("%-5s Kp %3d/64 Ki 1/%-5d vbn x%.2f seed %llu: jtf_bw %6.3f MHz peak %5.2f dB at %6.3f MHz  "
              "jitter %6.3f ps  err %6.3f ps  drops %3d+%-3d  max %5.1f+%-5.1f ps  run %3d+%-3d  "
              "vbn_drops %2d vbn_std %6.3f ps  cpu %.1f s\n",
              p.corner.c_str(), o.kp, 1 << o.ki_shift, o.vbn_scale,
              static_cast<unsigned long long>(o.seed_offset), r.jtf_bw_mhz, r.jtf_peak_db,
              r.jtf_peak_mhz, r.jitter_ps, r.err_rms_ps, r.drops_a, r.drops_b, r.err_max_a_ps, r.err_max_b_ps,
              r.run_max_a, r.run_max_b, r.vbn_lock_drops,
              r.vbn_phase_std_ps, r.cpu_s);
  if (o.verbose && r.random) {
    std::printf("# jitter by source, 10 kHz to 50 MHz (ps rms):");
    for (size_t i = 0; i < r.names.size(); ++i)
      std::printf(" %s %.3f,", r.names[i].c_str(), r.jitter_by_ps[i]);
    std::printf(" the rest (quantisation) %.3f\n", r.jitter_quant_ps);
  }
  return 0;
}
