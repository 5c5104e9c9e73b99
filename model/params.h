// params.h: the block measurements the loop model runs on, at one corner.
//
// The model bench (benches/model.py) measures them on the corner's transistors and writes them
// as "key = value" lines (SI units; '#' starts a comment; a list key holds numbers separated by
// spaces). Every key below is required, and a key that is missing, unknown, repeated, unparsed
// or out of its range stops the model (Params::load throws), so that a missing or garbled
// measurement never runs. The noise keys (nz_*) are required too; only a run that injects no
// noise (the logic bench, the acquisition gains' sweep) loads with Noise::ABSENT_OK, which
// takes a file with none of them (noise_given false) and still checks all of them when any is
// there. Scope::STEP is for a run of the loop's step response from a measured state (the loop
// bench's comparison, model/compare.h), whose file comes from the loop bench's own short block
// runs: there the keys of the start-up and of band steps (step_optional() below) may be absent,
// and are range-checked when given; every other key stays required.
#pragma once
#include <array>
#include <string>
#include <utility>
#include <vector>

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
  // The coarse bank's recovery after a band step (design review N15): the units turned off pull
  // their plates to VM and VM sags, so the DCO sits off its law for a while; the model adds
  // n_off * dco_cbrec_hz_unit * exp(-(t - t_a) / dco_cbrec_tau_s) at each coarse change applied
  // at t_a, n_off the units whose bit goes 1 -> 0 (2^k for bit k).
  double dco_cbrec_hz_unit = 0;         // deviation just after a step, per unit turned off (Hz,
                                        // signed as measured)
  double dco_cbrec_tau_s = 0;           // its recovery time constant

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

  // Noise sources (one-sided densities; architecture, "Loop"; the noise keys of the model bench).
  bool noise_given = false;             // the nz_* keys were read
  std::vector<double> nz_vbn_f_hz;      // VBN tables' frequencies, rising
  std::vector<double> nz_vbn_v2_hz;     // VBN's PSD from the bias's own devices (V^2/Hz)
  std::vector<double> nz_iref_v2_hz;    // VBN's PSD from IREF's stated input noise (V^2/Hz)
  // DCO tank-side sources, frequency noise S_f = W + F / f (Hz^2/Hz, Hz^3).
  double nz_dco_pair_w_hz2_hz = 0, nz_dco_pair_f_hz3 = 0;
  double nz_dco_tail_w_hz2_hz = 0, nz_dco_tail_f_hz3 = 0;
  double nz_dco_banks_w_hz2_hz = 0, nz_dco_banks_f_hz3 = 0;
  double nz_dco_coil_w_hz2_hz = 0, nz_dco_coil_f_hz3 = 0;
  // Timing of the edges at the detector, S_t = W + F / f (s^2/Hz, s^2).
  double nz_refbuf_w_s2_hz = 0, nz_refbuf_f_s3 = 0;
  double nz_div_w_s2_hz = 0, nz_div_f_s3 = 0;
  double nz_pfd_w_s2_hz = 0, nz_pfd_f_s3 = 0;
  // The stated 100 MHz reference: L(f) at offsets f.
  std::vector<double> nz_xo_f_hz;       // rising
  std::vector<double> nz_xo_dbc_hz;     // dBc/Hz

  enum class Noise { REQUIRED, ABSENT_OK };
  enum class Scope { FULL, STEP };
  // The keys Scope::STEP lets be absent: VBN's pushing, kick and time constant (no kick in a run
  // from a measured state), the coarse bank's recovery (no band step: such a run stops when CB
  // changes) and the output buffer's EN step (no EN step).
  static const std::vector<std::string>& step_optional();
  static Params load(const std::string& path, Noise noise = Noise::REQUIRED,
                     Scope scope = Scope::FULL);  // throws std::runtime_error
  double inv_f2(int cb, int n_ft) const;          // the law's 1/f^2 (s^2)
  double f_hz(int cb, int n_ft) const;            // the law's frequency (Hz)
};

// A "key = value" file ('#' starts a comment; blank lines skipped): its pairs in order. Throws
// std::runtime_error ("WHAT: can't read PATH", a line without '=', a key given twice).
std::vector<std::pair<std::string, std::string>> read_key_values(const std::string& path,
                                                                 const std::string& what);
std::string trim(const std::string& s);  // spaces, tabs and CR off both ends
