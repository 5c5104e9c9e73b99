// noise_run.h: the loop model's noise run at one corner (pll_model; make model-noise-gains).
//
// Sources (params.h's noise keys), each its own seeded sequence, one value a reference cycle:
//   vbn, iref              VBN's PSD times dco_kvbn_hz_v^2: DCO frequency noise
//   dco_pair, dco_tail, dco_banks, dco_coil   S_f = W + F / f: DCO frequency noise
//   xo                     the reference's phase, S_t = 2 L(f) / (2 pi f_ref)^2: REF's edge
//   refbuf                 S_t = W + F / f: REF's edge
//   div                    S_t: FB's edge
//   pfd                    S_t: the detector's comparison
// The runs (each from the same cold start to lock at the middle place, noiseless, then the
// noise switched on in the tracking gear and left SETTLE_CYCLES before recording):
//   A  every source: the output phase (the DCO's against an ideal f_ref div_ratio clock, one
//      sample a reference cycle at REFB's rise) over RECORD_CYCLES, its PSD (Welch), jitter
//      10 kHz .. 50 MHz, the transfer from the DCO's open-loop phase (the cross-spectrum of the
//      DCO sources' summed phase with the output over its auto-spectrum), the detector's error;
//   B  every source and a multi-tone stimulus on REF's phase (TONES_A_DECADE log-spaced tones
//      from TONE_LO_HZ to TONE_HI_HZ, each at a whole bin of the record, its amplitude set for
//      TONE_SNR over run A's output PSD in that bin, at most TONE_MAX_S): the jitter transfer
//      at each tone (the output's DFT over the stimulus's, Hann over the record), smoothed over
//      three neighbouring tones in dB, its -3 dB bandwidth and peaking (the largest).
//      The detector's error with and without the tones is printed: the tones must not set the
//      detector's gain, which the loop's own noise does;
//   C  VBN's sources alone for VBN_HOLD_S: LOCK drops, the phase error's standard deviation.
// Each source's share of the output PSD: |transfer|^2 times its own PSD (the DCO's transfer for
// the DCO's sources; the jitter transfer for REF's, and for FB's and the comparison's, which
// enter the detector as REF's with the other sign); the rest of the total is quantisation (the
// bang-bang decisions and the sigma-delta modulator).
#pragma once
#include <cstdint>
#include <string>
#include <vector>

#include "params.h"

constexpr int SETTLE_CYCLES = 4096;          // after the noise is on, before recording
constexpr int RECORD_CYCLES = 1 << 18;       // 2.62 ms
constexpr int PSD_SEGMENT = 1 << 16;         // 655 us: bins of 1.53 kHz
constexpr int JTF_SEGMENT = 1 << 13;         // 82 us: the DCO transfer's bins, 12.2 kHz
constexpr int JTF_CYCLES = 1 << 20;          // run B's record, 10.5 ms
constexpr double TONE_LO_HZ = 12e3, TONE_HI_HZ = 45e6;
constexpr int TONES_A_DECADE = 12;
constexpr double TONE_SNR = 2000;            // 33 dB in its bin
constexpr double TONE_MAX_S = 1e-12;
constexpr double STIM_OF_ERR = 0.3;          // the tones at the detector, at most, over run A's
                                             // detector error (rms): 9 % of its variance
constexpr double VBN_HOLD_S = 50e-6;
constexpr double BAND_LO_HZ = 10e3, BAND_HI_HZ = 50e6;

enum class Point { DCO, REF, FB, PFD };

struct NoiseOptions {
  int kp = -1, ki_shift = -1;   // GAIN_TRK written after reset; -1: the register's reset value
  int run_trk = -1;             // RUN_TRK written after reset; -1: the register's reset value
  bool run_c = true;            // the VBN-alone run
  bool by_source = true;        // the split by source
  double vbn_scale = 1;         // VBN's PSDs (vbn, iref) times this (what-if runs only)
  uint64_t seed_offset = 0;     // added to every sequence's fixed seed (a spread of runs only)
  std::string csv;              // the by-source table, if not empty
  bool verbose = true;          // '#' lines
};

struct NoiseResult {
  bool locked = false;          // the noiseless cold start reached lock
  bool random = false;          // some source is not zero (else nothing runs and no jitter
                                // is printed)
  int kp = 0, ki_shift = 0;
  double jitter_ps = 0;         // run A, 10 kHz .. 50 MHz, the output's timing
  double err_rms_ps = 0;        // run A: the detector's error (FB - REF), its standard deviation
  double err_rms_b_ps = 0;      // run B, with the stimulus
  double stim_rms_ps = 0;
  int drops_a = 0, drops_b = 0; // LOCK drops in runs A and B (settling and record)
  int gear_min_a = 2, gear_min_b = 2;
  double err_max_a_ps = 0, err_max_b_ps = 0;  // the largest |FB - REF| in runs A and B
  int run_max_a = 0, run_max_b = 0;           // the longest run of one decision in A and B
  double jtf_bw_mhz = 0;        // -3 dB of |JTF| (NaN: not crossed below 50 MHz)
  double jtf_peak_db = 0;       // the largest |JTF| in dB
  double jtf_peak_mhz = 0;
  std::vector<double> jtf_f_hz, jtf_db; // the tones and |JTF| at each (dB, smoothed)
  int vbn_lock_drops = 0;
  double vbn_phase_std_ps = 0, vbn_phase_max_ps = 0;
  int vbn_gear_min = 2;
  std::vector<std::string> names;      // the sources, in the table's order
  std::vector<double> jitter_by_ps;    // each source's share, integrated over the band
  double jitter_quant_ps = 0;          // the rest
  std::vector<double> psd_f, psd_s2_hz; // run A's output timing PSD (Welch bins)
  std::vector<std::vector<double>> share_s2_hz;  // each source's share of it
  double cpu_s = 0;
};

NoiseResult noise_run(const Params& p, const NoiseOptions& o);
