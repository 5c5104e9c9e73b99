// params.h: the block measurements the loop model runs on, at one corner.
//
// The model bench (benches/model.py) measures them on the corner's transistors and writes them
// as "key = value" lines (SI units; '#' starts a comment). Every key below is required, and a key
// that is missing, unknown, repeated, unparsed or out of its range stops the model (Params::load
// throws), so that a missing or garbled measurement never runs.
#pragma once
#include <array>
#include <string>

struct Params {
  std::string corner;  // corner the blocks were measured at

  // DCO: the settled tuning law 1/f^2 = a0 + sum_k w[k] bit_k + ft * n_ft (s^2), from the dco
  // level with its real loads; each coarse bit's own weight, so the bands step as measured.
  double dco_a0_s2 = 0;                 // 1/f^2 at CB 0, FT 0
  std::array<double, 7> dco_w_s2{};     // 1/f^2 added by coarse bit k alone
  double dco_ft_s2 = 0;                 // 1/f^2 added by one fine unit
  double dco_kvbn_hz_v = 0;             // df/dVBN at fixed codes (negative)
  double dco_kick_v = 0;                // VBN less its settled value once the DCO oscillates (L7)
  double dco_tau_vbn_s = 0;             // VBN's time constant (bias_mirror's filter, DCO loaded)
  double dco_code_lag_s = 0;            // a fine code step's lag: driver input edge to the
                                        // equivalent instant frequency step

  // Dividers and count path: div2_cml, div15_tspc with the RSTB retiming flip-flop, CNT stage.
  double div_ratio = 0;                 // DCO cycles per FB period
  double div_release_ck2 = 0;           // CK2 periods from the retiming CK2 rise to FB's first rise
  double div_rstb_delay_s = 0;          // REFB rise that raises RSTB to the last CK2 rise that
                                        // misses it (kit buffer, retiming flip-flop's setup)
  double div_fb_delay_s = 0;            // FB's 50 % rise at the detector after its CK2 rise
  double cnt_ratio = 0;                 // DCO cycles per CNT period
  double cnt_en_delay_s = 0;            // REFB rise that changes CNTEN to CNT starting or stopping

  // Detector: refbuf, bbpd_sa and the capture flip-flops on REFB.
  double refb_after_ref_s = 0;          // REFB's rise at the capture flip-flops after REF's rise
                                        // at the detector
  double pfd_flip_late_s = 0;           // flip point after a LATE decision (FB - REF at the pins)
  double pfd_flip_early_s = 0;          // flip point after an EARLY decision
  double pfd_dec_near_s = 0;            // decision time 0.125 ps past the flip point
  double pfd_dec_far_s = 0;             // decision time 5 ps past the flip point
  double pfd_setup_s = 0;               // capture flip-flop's setup before REFB's rise

  // Output buffer (second review, case 2).
  double outbuf_en_step_hz = 0;         // DCO frequency change when EN goes 0 -> 1

  static Params load(const std::string& path);   // throws std::runtime_error
  double inv_f2(int cb, int n_ft) const;          // the law's 1/f^2 (s^2)
  double f_hz(int cb, int n_ft) const;            // the law's frequency (Hz)
};
