// model_tests: the loop model's own tests, with known answers (make model-test).
//
//   model_tests PARAMS OUTDIR
//
// PARAMS: tests/cases/model/known.params (round numbers, f(CB 64, FT 16) = 3.0 GHz exactly, no
// kick). OUTDIR: a folder for the garbled copies. Each test prints "test NAME: ..." and each
// failed check "FAIL NAME: ...", or "MISS NAME: ..." for a test listed in
// tests/cases/model/test_misses (a failing test kept in with its reason; a listed test that no
// longer fails is a failure); then listed_misses, and the last line "N passed, M failed"; exit
// 1 on any failure (a missing list among them).
//   law        FB's phase ramp a cycle at fixed codes (EN 0, the divider running) equals
//              div_ratio / f - T for FT 16 and FT 17: a factor of 2 in the DCO's gain, a fine
//              step of the wrong sign or a wrong divider ratio fails it (0.1 %).
//   step       a +300 kHz frequency step turns the ramp by 30 / (f + 300 kHz) - 30 / f.
//   release    FB's first edge after RSTB rises at a REFB edge t_r: the first even DCO cycle
//              after t_r + div_rstb_delay_s, 2 div_release_ck2 cycles on, div_fb_delay_s later
//              (to 1 fs).
//   detector   on a slow ramp of FB across REF's rise, each decision captured at REFB is LATE
//              exactly when FB - REF exceeds the flip point of the last decision, and the logic
//              takes it one edge later (a swapped sign, a swapped edge or a lost cycle fails).
//   loop       the closed loop in the acquisition gear from FB 20 to 30 ps late: after the
//              latency the phase falls Kp s1 to (Kp + 3/4) s1 a cycle (Kp from GAIN_ACQ, s1 one
//              fine code's phase a cycle from the law, Ki's 1/16 code a cycle adding), reaches
//              |FB - REF| < 4 ps within 40 cycles and stays within 2.5 Kp s1 beyond the flip
//              point for 200 more (1.5 cycles' latency); a swapped loop sign diverges, a DCO
//              gain off by 2 slews twice as fast.
//   search     cold start with the default registers: the band search ends at band 64, the
//              band whose count is 1920 (a count path off by 2 ends at an end or fails).
//   cbrec      the coarse bank's recovery: MAN_CB 64 -> 63 with EN 0 (64 units off): one time
//              constant after the code applies, f is the law's f(63, 16) + 64 A / e (A =
//              dco_cbrec_hz_unit; 1e-6 Hz), and 20 time constants on the phase leads a twin loop
//              without the recovery by 64 A tau (1 - e^-20) cycles, within what dropping the term
//              below 1e-6 of a fine step leaves; 63 -> 64 (63 units off) adds 63 A tau; a file
//              without either key is refused, with or without the noise keys.
//   params     a measurement missing, garbled, repeated, unknown, off by a unit prefix or with
//              bits not binary is refused.
//   noise_params  a noise key missing, garbled (a list too), repeated, unknown, a negative
//              density, an unsorted frequency list or lists of unequal length is refused; a file
//              with no noise key loads only for a run without noise (Noise::ABSENT_OK), and one
//              with some of them not even then.
//   noise_white  the codes held (no loop): FB's edge late by white noise of W_t gives FB - REF
//              of sqrt(W_t (50 MHz - 10 kHz)) rms over 10 kHz to 50 MHz (2 %); white DCO
//              frequency noise of W = 1000 Hz^2/Hz held a reference cycle gives the output's
//              known sqrt(W T (cot(pi f1 T) - cot(pi f2 T)) / (4 pi f0^2)) from 10 kHz (10 %, its
//              lowest bins hold it) and from 1 MHz (3 %) to 50 MHz.
//   noise_tone the codes held, a 10 kHz frequency tone at 1 MHz: the output's spur is
//              20 log10(beta / 2) = -46.02 dBc (beta = 10 kHz / 1 MHz) within 0.05 dB.
//   compare_run  the loop model from a stated state (model/compare.h) on known.params: the held
//              run's FB - REF is the start error plus the exact integral of the stated start
//              frequency and ramp (0.001 fs), the loop's first correction is at decision 3 (the
//              transistor loop's cycle table: the fine count changes after cycle 2's REFB).
//   compare_self  the measure, the model against itself from a tt-like state (tt.params's law,
//              start +18 ps, acquisition gear, no drift, 52 cycles): 0 against itself, below 5 %
//              with its flip points moved by up to 0.1 ps either way, above 20 % with the DCO's
//              fine gain doubled (dco_ft_s2) and with the code lag one reference period longer
//              (dco_code_lag_s, a parameter in the test); ten mode from +20 and -20 ps: 0
//              against itself, below 5 % with the flip points moved, above 20 % with the gain
//              doubled (the longer lag is printed, not checked: in ten cycles of one sign it
//              moves the correction by less, N10). From +18 ps no decision falls within 0.1 ps
//              of a flip point; at other starts one can, and the first overshoot moves by a
//              step (make model-compare-sweep, docs/notes/model-compare.md).
//   compare_band  a compare run whose band walks (the integral pinned at its clamp) stops with an
//              error, never a figure.
//   compare_files  a state, trajectory or step-scope parameter file missing, unknown, repeated,
//              garbled or out of range is refused; a parameter file without the noise keys and
//              the start-up, recovery and EN-step keys loads in Scope::STEP only.
//   compare_unread  a record too short, or a pure slew with no limit cycle, gives no figure.
//   noise_double  the closed loop's noise run with REF's white timing noise (refbuf, 1 ps rms)
//              dominating inside the loop's bandwidth: doubling its density raises the output
//              PSD over 20 to 100 kHz by 3 dB (within 0.5) and that source's share there by
//              sqrt 2 in rms (5 %); the jitter transfer's tones read 0 dB (within 0.5) up to
//              50 kHz and below -10 dB from 30 MHz.
#include <cmath>
#include <cstdlib>
#include <cstdio>
#include <fstream>
#include <functional>
#include <sstream>
#include <map>
#include <string>
#include <vector>

#include "compare.h"
#include "loop.h"
#include "noise.h"
#include "noise_run.h"
#include "params.h"

namespace {
int passed = 0, failed = 0, listed = 0;
// Tests that fail and stay in as listed misses: <test> <reason> a line (# comments).
constexpr const char* MISSES = "tests/cases/model/test_misses";
constexpr const char* TT_PARAMS = "tests/cases/model/tt.params";  // the compare tests' law
std::map<std::string, std::string> misses;
std::map<std::string, int> missed;
constexpr int LATE = 1, EARLY = -1;
constexpr int CTRL = 0x0, MAN_FT = 0x2, SETTLE = 0x3;
constexpr double T_AWAKE = 60e-9;   // the reset (25 ns) and its two-flop release are over
constexpr int EN = 1, MANUAL = 2, SEARCH_DIS = 4, RESTART_DIS = 8, GEAR_OVR = 16;

void check(const std::string& test, bool ok, const std::string& what) {
  auto m = misses.find(test);
  if (ok) {
    ++passed;
  } else if (m != misses.end()) {
    ++listed;
    ++missed[test];
    std::printf("MISS %s: %s (listed: %s)\n", test.c_str(), what.c_str(), m->second.c_str());
  } else {
    ++failed;
    std::printf("FAIL %s: %s\n", test.c_str(), what.c_str());
  }
}

std::string fmt(const char* f, double a, double b) {
  char s[200];
  std::snprintf(s, sizeof s, f, a, b);
  return s;
}

// FB - REF at each FB edge (one a cycle) while the codes are held (EN 0, RESTART_DIS: the
// divider runs), from t_from to t_to; MAN_FT in 5.11.
std::vector<double> ramp(const Params& p, int man_ft, double t_from, double t_to,
                         double step_hz = 0, double t_step = 0) {
  LoopOptions o;
  o.kick = false;
  Loop l(p, o);
  l.run_until(T_AWAKE);
  l.write(MAN_FT, man_ft);
  l.write(CTRL, RESTART_DIS);
  if (step_hz != 0) l.add_freq_step(t_step, step_hz);
  std::vector<double> e;
  double last_fb = -1;
  l.on_cycle = [&](const Cycle& c) {
    if (c.t >= t_from && c.t_fb > last_fb && c.t_fb > 0) e.push_back(c.err_s);
    last_fb = c.t_fb;
  };
  l.run_until(t_to);
  return e;
}

double mean_slope(const std::vector<double>& e) {
  double s = 0;
  for (size_t i = 1; i < e.size(); ++i) s += e[i] - e[i - 1];
  return s / (e.size() - 1);
}

void test_law(const Params& p) {
  for (int ft : {16, 17}) {
    auto e = ramp(p, ft << 11, 1e-6, 2e-6);
    // the law written out (64 is bit 6 alone), not Params::f_hz: a slip there fails here
    double f = 1.0 / std::sqrt(p.dco_a0_s2 + p.dco_w_s2[6] + ft * p.dco_ft_s2);
    double want = p.div_ratio / f - 1e-8;
    double got = mean_slope(e);
    std::printf("test law: FT %d, %zu cycles, ramp %.6f ps a cycle, expected %.6f\n", ft,
                e.size(), got * 1e12, want * 1e12);
    check("law", e.size() > 80 && std::fabs(got - want) <= 1e-3 * std::fabs(want) + 1e-17,
          fmt("ramp %.6g s a cycle, expected %.6g", got, want));
  }
}

void test_step(const Params& p) {
  double df = 300e3, f = 3.0e9;                      // known.params: f(64, 16) = 3.0 GHz
  auto e = ramp(p, 16 << 11, 1.0e-6, 2.0e-6, df, 1.5e-6);
  if (e.size() < 80) {
    check("step", false, "FB did not run");
    return;
  }
  std::vector<double> a(e.begin(), e.begin() + 40), b(e.end() - 40, e.end());
  double turn = mean_slope(b) - mean_slope(a);
  double want = p.div_ratio / (f + df) - p.div_ratio / f;
  std::printf("test step: +300 kHz turns the ramp by %.6f ps a cycle, expected %.6f\n",
              turn * 1e12, want * 1e12);
  check("step", std::fabs(turn - want) <= 1e-3 * std::fabs(want),
        fmt("turn %.6g s a cycle, expected %.6g", turn, want));
}

void test_release(const Params& p) {
  LoopOptions o;
  o.kick = false;
  o.dco_phase0 = 0.37;
  Loop l(p, o);
  l.run_until(T_AWAKE);
  l.write(CTRL, RESTART_DIS);
  double t_r = -1, t_fb = -1, err = 0;
  l.on_cycle = [&](const Cycle& c) {
    if (t_r < 0 && c.rstb) t_r = c.t;
    if (t_fb < 0 && c.t_fb > 0) {
      t_fb = c.t_fb;
      err = c.err_s;
    }
  };
  l.run_until(300e-9);
  // the law holds 3.0 GHz exactly at the reset codes: phase(t) = 0.37 + 3e9 t
  double f = 3.0e9;
  double ph = o.dco_phase0 + f * (t_r + p.div_rstb_delay_s);
  double ph_ck2 = 2 * (std::floor(ph / 2) + 1);
  double want = (ph_ck2 + 2 * p.div_release_ck2 - o.dco_phase0) / f + p.div_fb_delay_s;
  double T = 1e-8;
  double want_err = want - (o.ref_t0_s + std::round((want - o.ref_t0_s) / T) * T);
  std::printf("test release: RSTB at %.4f ns, FB's first edge %.6f ns (expected %.6f), "
              "FB - REF %.1f ps\n", t_r * 1e9, t_fb * 1e9, want * 1e9, err * 1e12);
  check("release", t_r > 0 && std::fabs(t_fb - want) < 1e-15,
        fmt("FB's first edge at %.9g s, expected %.9g", t_fb, want));
  check("release", std::fabs(err - want_err) < 1e-15,
        fmt("FB - REF %.6g s, expected %.6g", err, want_err));
}

// Slews FB by a frequency step of df (FB earlier each cycle) from now until FB - REF is at or
// below `target`, then takes the step off: FB - REF ends within one cycle's slew below target.
void walk_to(Loop& l, double target, double df, double t_max) {
  l.add_freq_step(l.t(), df);
  bool done = false;
  double last_fb = -1;
  l.on_cycle = [&](const Cycle& c) {
    if (!done && c.t_fb > last_fb && c.t_fb > 0 && c.err_s <= target) {
      l.add_freq_step(c.t, -df);
      done = true;
    }
    last_fb = c.t_fb;
  };
  while (!done && l.t() < t_max) l.run_until(l.t() + 10e-9);
  l.on_cycle = nullptr;
}

void test_detector(const Params& p) {
  // FB walked to ~30 ps early, then FT 17 drifts it later by ~0.67 ps a cycle across REF's rise.
  LoopOptions o;
  o.kick = false;
  Loop l(p, o);
  l.run_until(T_AWAKE);
  l.write(MAN_FT, 17 << 11);
  l.write(CTRL, RESTART_DIS);
  l.run_until(200e-9);
  walk_to(l, -30e-12, 3e6, 2e-6);
  int n = 0, bad = 0, lat_bad = 0, late = 0, prev_cap = 0;
  double last_fb = -1, e0 = NAN;
  l.on_cycle = [&](const Cycle& c) {
    if (prev_cap != 0 && c.logic_in != prev_cap) ++lat_bad;
    if (c.t_fb > last_fb && c.t_fb > 0) {
      if (std::isnan(e0)) e0 = c.err_s;
      double flip = prev_cap == LATE ? p.pfd_flip_late_s : p.pfd_flip_early_s;
      if (std::fabs(c.err_s - flip) > 0.7e-12) {
        int want = c.err_s > flip ? LATE : EARLY;
        ++n;
        if (c.captured != want) ++bad;
        if (c.captured == LATE) ++late;
      }
    }
    last_fb = c.t_fb;
    prev_cap = c.captured;
  };
  l.run_until(l.t() + 1.2e-6);
  std::printf("test detector: from %.1f ps, %d decisions read (%d LATE), %d against FB - REF "
              "and the flip point, %d taken by the logic other than one edge later\n",
              e0 * 1e12, n, late, bad, lat_bad);
  check("detector", n > 60 && late > 10 && n - late > 10 && bad == 0,
        fmt("%g decisions against the phase, %g LATE", bad, late));
  check("detector", lat_bad == 0, fmt("%g logic inputs not the last capture (of %g)", lat_bad, n));
}

void test_loop(const Params& p) {
  LoopOptions o;
  o.kick = false;
  int ctrl = MANUAL | SEARCH_DIS | RESTART_DIS | GEAR_OVR;  // gear 0
  Loop l(p, o);
  l.run_until(T_AWAKE);
  l.write(CTRL, ctrl);
  l.write(SETTLE, 0);                               // no bias-settle wait: the loop runs at once
  l.run_until(200e-9);
  walk_to(l, 30e-12, 3e6, 2e-6);                    // FB 20 to 30 ps late, at 3.0 GHz
  l.write(CTRL, ctrl | EN);
  std::vector<double> e;
  double last_fb = -1;
  l.on_cycle = [&](const Cycle& c) {
    if (c.t_fb > last_fb && c.t_fb > 0) e.push_back(c.err_s);
    last_fb = c.t_fb;
  };
  l.run_until(l.t() + 3e-6);
  if (getenv("MODEL_TESTS_TRACE"))
    for (size_t k = 0; k < e.size() && k < 60; ++k) std::printf("  loop %zu %.3f\n", k, e[k] * 1e12);
  // the slew: from the sixth edge on (the EN write's way through the sequencer, the latency)
  double lo = 1e9, hi = -1e9;
  for (int k = 6; k < 12 && k < static_cast<int>(e.size()); ++k) {
    double d = e[k - 1] - e[k];
    lo = std::min(lo, d);
    hi = std::max(hi, d);
  }
  int reach = -1;
  for (size_t k = 0; k < e.size(); ++k)
    if (std::fabs(e[k]) < 4e-12) {
      reach = static_cast<int>(k);
      break;
    }
  double held = 0;
  if (reach >= 0)
    for (size_t k = reach; k < e.size() && k < static_cast<size_t>(reach + 200); ++k)
      held = std::max(held, std::fabs(e[k]));
  std::printf("test loop: start %.2f ps, slew %.3f to %.3f ps a cycle, within 4 ps at cycle %d, "
              "then within %.2f ps\n", e.empty() ? 0 : e[0] * 1e12, lo * 1e12, hi * 1e12, reach,
              held * 1e12);
  check("loop", e.size() > 250 && e[0] > 15e-12 && e[0] < 35e-12,
        fmt("start %.4g s, %g edges", e.empty() ? 0 : e[0], e.size()));
  // Known answers from the gain register: Kp codes held a cycle move FB by Kp s1, s1 one code's
  // phase a cycle (the law written out); Ki adds at most 3/4 code over cycles 6 to 12. The limit
  // cycle: 1.5 cycles of latency and the next decision, 2.5 Kp s1, beyond the flip point.
  double kp = (l.read(0x4) & 0xFF) / 64.0;
  double s1 = p.div_ratio / 3.0e9 -
              p.div_ratio / (1.0 / std::sqrt(p.dco_a0_s2 + p.dco_w_s2[6] + 15 * p.dco_ft_s2));
  double bound = 2.5 * kp * s1 + std::max(p.pfd_flip_late_s, p.pfd_flip_early_s) + 1e-12;
  std::printf("test loop: Kp %.3f codes (GAIN_ACQ), one code %.4f ps a cycle: slew expected "
              "%.3f to %.3f ps, the limit cycle within %.2f ps\n", kp, s1 * 1e12,
              0.95 * kp * s1 * 1e12, (kp + 0.75) * s1 * 1e12, bound * 1e12);
  check("loop", lo >= 0.95 * kp * s1 && hi <= (kp + 0.75) * s1,
        fmt("slew %.4g to %.4g s a cycle", lo, hi));
  check("loop", reach >= 0 && reach <= 40 && held <= bound,
        fmt("reached 4 ps at cycle %g, then within %.4g s", reach, held));
}

void test_search(const Params& p) {
  LoopOptions o;
  o.kick = false;
  Loop l(p, o);
  int band = -1, prev_state = 0;
  l.on_cycle = [&](const Cycle& c) {
    if (prev_state == 2 && c.state != 2 && band < 0) band = c.cb;
    prev_state = c.state;
  };
  l.run_until(35e-6);
  std::printf("test search: the search ended at band %d (expected 64)\n", band);
  check("search", band == 64, fmt("band %g, expected %g", band, 64));
}

// The coarse bank's recovery (design review N15) on known keys.
void test_cbrec(const Params& p) {
  constexpr int MAN_CB = 0x1;
  Params q = p;                                      // the twin: no recovery
  q.dco_cbrec_hz_unit = 0;
  LoopOptions o;
  o.kick = false;
  Loop a(p, o), b(q, o);
  double t_edge = -1;
  a.on_cycle = [&](const Cycle& c) {
    if (t_edge < 0 && c.cb == 63) t_edge = c.t;
  };
  for (Loop* l : {&a, &b}) {
    l->run_until(T_AWAKE);
    l->write(CTRL, RESTART_DIS);                     // EN 0: IDLE, CB = MAN_CB
    l->run_until(T_AWAKE + 1e-6);                    // the reset's codes long applied
    l->write(MAN_CB, 63);
    l->run_until(T_AWAKE + 1.05e-6);
  }
  if (t_edge < 0) {
    check("cbrec", false, "CB did not go to 63");
    return;
  }
  double tau = p.dco_cbrec_tau_s, amp = 64 * p.dco_cbrec_hz_unit;
  double t_a = t_edge + p.dco_code_lag_s;            // known.params: a positive lag
  a.run_until(t_a + tau);
  // the law written out (63 is bits 0 to 5), not Params::f_hz
  double law = 0;
  for (int k = 0; k < 6; ++k) law += p.dco_w_s2[k];
  double f_want = 1.0 / std::sqrt(p.dco_a0_s2 + law + 16 * p.dco_ft_s2) + amp / std::exp(1.0);
  std::printf("test cbrec: CB 64 -> 63 applied at %.4f ns; f one tau later %.6f Hz, expected "
              "%.6f\n", t_a * 1e9, a.f_hz(), f_want);
  check("cbrec", a.cb() == 63 && std::fabs(a.f_hz() - f_want) < 1e-6,
        fmt("f %.12g Hz one tau after the step, expected %.12g", a.f_hz(), f_want));
  a.run_until(t_a + 20 * tau);
  b.run_until(t_a + 20 * tau);
  double area = a.dco_phase() - b.dco_phase(), want = amp * tau * (1 - std::exp(-20.0));
  std::printf("test cbrec: phase against the twin %.9f cycles, expected %.9f\n", area, want);
  // the model drops the term below 1e-6 of a fine step, which leaves at most that times tau
  double fine = 1.0 / std::sqrt(p.dco_a0_s2 + law + 16 * p.dco_ft_s2) -
                1.0 / std::sqrt(p.dco_a0_s2 + law + 17 * p.dco_ft_s2);
  double tol = 1e-9 + 1e-6 * fine * tau;
  check("cbrec", std::fabs(area - want) < tol, fmt("area %.9g cycles, expected %.9g", area, want));
  // the same with a negative lag (the codes act at the edge: to_analog's other branch)
  {
    Params pn = p, qn = q;
    pn.dco_code_lag_s = qn.dco_code_lag_s = -4e-10;
    Loop c(pn, o), d(qn, o);
    for (Loop* l : {&c, &d}) {
      l->run_until(T_AWAKE);
      l->write(CTRL, RESTART_DIS);
      l->run_until(T_AWAKE + 1e-6);
      l->write(MAN_CB, 63);
      l->run_until(t_edge + 20 * tau);
    }
    double an = c.dco_phase() - d.dco_phase();
    std::printf("test cbrec: with a negative lag %.9f cycles, expected %.9f\n", an, want);
    check("cbrec", c.cb() == 63 && std::fabs(an - want) < tol,
          fmt("area %.9g cycles with a negative lag, expected %.9g", an, want));
  }
  // back to 64: bit 6 on, bits 0 to 5 off: 63 units off
  double ph_a = a.dco_phase(), ph_b = b.dco_phase();
  t_edge = -1;
  a.on_cycle = [&](const Cycle& c) {
    if (t_edge < 0 && c.cb == 64) t_edge = c.t;
  };
  for (Loop* l : {&a, &b}) {
    l->write(MAN_CB, 64);
    l->run_until(t_a + 20 * tau + 60e-9);
  }
  double t_b = t_edge + p.dco_code_lag_s;
  for (Loop* l : {&a, &b}) l->run_until(t_b + 20 * tau);
  double area2 = (a.dco_phase() - ph_a) - (b.dco_phase() - ph_b);
  double rest = amp * tau * std::exp(-20.0);         // what the first step's term still adds
  double want2 = 63 * p.dco_cbrec_hz_unit * tau * (1 - std::exp(-20.0)) + rest;
  std::printf("test cbrec: CB 63 -> 64 (63 units off): %.9f cycles, expected %.9f\n", area2, want2);
  check("cbrec", t_edge > 0 && std::fabs(area2 - want2) < tol,
        fmt("area %.9g cycles, expected %.9g", area2, want2));
}

// A parameter file's text, and the same with the line of `key` replaced by `line`.
std::string read_text(const std::string& path) {
  std::ifstream in(path);
  std::stringstream ss;
  ss << in.rdbuf();
  return ss.str();
}

std::string replace_key(const std::string& text, const std::string& key, const std::string& line) {
  std::istringstream is(text);
  std::string l, out;
  while (std::getline(is, l)) out += (l.rfind(key + " ", 0) == 0 ? line : l) + "\n";
  return out;
}

void test_params(const std::string& path, const std::string& outdir) {
  std::string good = read_text(path);
  auto replace = [&](const std::string& key, const std::string& line) {
    return replace_key(good, key, line);
  };
  struct Bad { std::string name, text; };
  std::vector<Bad> bad = {
      {"missing", replace("dco_ft_s2", "")},
      {"garbled", replace("dco_ft_s2", "dco_ft_s2 = 1.5e-23x")},
      {"prefix", replace("dco_ft_s2", "dco_ft_s2 = 1.5e-17")},
      {"sign", replace("dco_kvbn_hz_v", "dco_kvbn_hz_v = 2e9")},
      {"repeated", good + "div_ratio = 30\n"},
      {"unknown", good + "dco_gain = 1\n"},
      {"ratio", replace("div_ratio", "div_ratio = 30.5")},
      {"bits", replace("dco_w6_s2", "dco_w6_s2 = 2.0e-22")},
      {"no corner", replace("corner", "")},
      {"no cbrec amplitude", replace("dco_cbrec_hz_unit", "")},
      {"no cbrec tau", replace("dco_cbrec_tau_s", "")},
      {"cbrec tau prefix", replace("dco_cbrec_tau_s", "dco_cbrec_tau_s = 1e-1")},
  };
  try {
    Params::load(path);
    check("params", true, "");
  } catch (const std::exception& e) {
    check("params", false, std::string("the good file refused: ") + e.what());
  }
  for (const auto& b : bad) {
    std::string f = outdir + "/bad.params";
    std::ofstream(f) << b.text;
    bool refused = false;
    try {
      Params::load(f);
    } catch (const std::exception& e) {
      refused = true;
      std::printf("test params: %s refused (%s)\n", b.name.c_str(), e.what());
    }
    check("params", refused, b.name + " taken");
  }
  // the recovery's keys are required in a run without noise too (Noise::ABSENT_OK covers only
  // the noise keys)
  std::string quiet;
  {
    std::istringstream is(good);
    std::string l;
    while (std::getline(is, l))
      if (l.rfind("nz_", 0) != 0) quiet += l + "\n";
  }
  for (const char* key : {"dco_cbrec_hz_unit", "dco_cbrec_tau_s"}) {
    std::string f = outdir + "/bad.params";
    std::ofstream(f) << replace_key(quiet, key, "");
    bool refused = false;
    try {
      Params::load(f, Params::Noise::ABSENT_OK);
    } catch (const std::exception& e) {
      refused = true;
      std::printf("test params: %s missing, no noise keys, refused (%s)\n", key, e.what());
    }
    check("params", refused, std::string(key) + " missing taken without the noise keys");
  }
}

void test_noise_params(const std::string& path, const std::string& outdir) {
  std::string good = read_text(path);
  auto replace = [&](const std::string& key, const std::string& line) {
    return replace_key(good, key, line);
  };
  auto without_noise = [&]() {
    std::istringstream is(good);
    std::string l, out;
    while (std::getline(is, l)) out += (l.rfind("nz_", 0) == 0 ? "" : l) + "\n";
    return out;
  };
  const std::string f6 = "nz_vbn_f_hz = 1e3 1e4 1e5 1e6 1e7 1e8";
  struct Bad { std::string name, text; Params::Noise mode; };
  const auto REQ = Params::Noise::REQUIRED, OK = Params::Noise::ABSENT_OK;
  std::vector<Bad> bad = {
      {"missing", replace("nz_pfd_w_s2_hz", ""), REQ},
      {"missing list", replace("nz_xo_dbc_hz", ""), REQ},
      {"garbled", replace("nz_div_w_s2_hz", "nz_div_w_s2_hz = 4.5e-34s"), REQ},
      {"garbled list", replace("nz_vbn_v2_hz", "nz_vbn_v2_hz = 1e-17 1e-17 1e-17,1e-17 1e-17 1e-17"), REQ},
      {"short list", replace("nz_xo_f_hz", "nz_xo_f_hz = 1e2"), REQ},
      {"repeated", good + "nz_pfd_f_s3 = 0\n", REQ},
      {"unknown", good + "nz_dco_varactor_w_hz2_hz = 1\n", REQ},
      {"negative density", replace("nz_dco_coil_w_hz2_hz", "nz_dco_coil_w_hz2_hz = -0.5"), REQ},
      {"negative in a list", replace("nz_iref_v2_hz", "nz_iref_v2_hz = 1e-18 1e-18 -1e-18 1e-18 1e-18 1e-18"), REQ},
      {"unsorted", replace("nz_vbn_f_hz", "nz_vbn_f_hz = 1e3 1e4 1e6 1e5 1e7 1e8"), REQ},
      {"repeated frequency", replace("nz_vbn_f_hz", "nz_vbn_f_hz = 1e3 1e4 1e5 1e5 1e7 1e8"), REQ},
      {"unequal lists", replace("nz_iref_v2_hz", "nz_iref_v2_hz = 1e-18 1e-18 1e-18 1e-18 1e-18"), REQ},
      {"unequal xo lists", replace("nz_xo_dbc_hz", "nz_xo_dbc_hz = -110 -140 -150 -157"), REQ},
      {"prefix", replace("nz_refbuf_w_s2_hz", "nz_refbuf_w_s2_hz = 2e-22"), REQ},
      {"no noise keys", without_noise(), REQ},
      {"some noise keys (no noise run)", without_noise() + f6 + "\n", OK},
  };
  try {
    Params p = Params::load(path);
    check("noise_params", p.noise_given && p.nz_vbn_f_hz.size() == 6, "the good file's lists");
    std::string f = outdir + "/nonoise.params";
    std::ofstream(f) << without_noise();
    Params q = Params::load(f, Params::Noise::ABSENT_OK);
    check("noise_params", !q.noise_given, "a file without noise keys read as having them");
    std::printf("test noise_params: the good file read (%zu VBN points); without noise keys it "
                "loads for a run without noise\n", p.nz_vbn_f_hz.size());
  } catch (const std::exception& e) {
    check("noise_params", false, std::string("the good file refused: ") + e.what());
  }
  for (const auto& b : bad) {
    std::string f = outdir + "/bad.params";
    std::ofstream(f) << b.text;
    bool refused = false;
    try {
      Params::load(f, b.mode);
    } catch (const std::exception& e) {
      refused = true;
      std::printf("test noise_params: %s refused (%s)\n", b.name.c_str(), e.what());
    }
    check("noise_params", refused, b.name + " taken");
  }
}

// Once a cycle with the codes held at CB 64, FT 16 (3.0 GHz exactly on known.params; EN 0, the
// divider running) and the noise d from a REF edge on: the output's timing at each REF edge
// (s, a delay positive) and FB - REF at the detector.
struct OpenLoop {
  std::vector<double> x, err;
};
OpenLoop open_loop(const Params& p, NoiseDrive d, int cycles) {
  LoopOptions o;
  o.kick = false;
  Loop l(p, o);
  l.run_until(T_AWAKE);
  l.write(MAN_FT, 16 << 11);
  l.write(CTRL, RESTART_DIS);
  l.run_until(400e-9);                            // FB runs
  l.keep_cycles(false);
  d.k0 = l.next_ref_edge() + 1;
  if (d.dco_hz.empty()) d.dco_hz.assign(cycles + 8, 0.0);
  l.set_noise(d);
  const double f0 = 3.0e9, T = 1e-8;
  OpenLoop r;
  l.on_ref_edge = [&](long i, double t, double phase) {
    if (i < cycles) r.x.push_back(-(phase - f0 * t) / f0);
  };
  l.on_cycle = [&](const Cycle& c) {
    long i = l.next_ref_edge() - d.k0;
    if (i >= 0 && i < cycles) r.err.push_back(c.err_s);
  };
  l.run_until(o.ref_t0_s + (d.k0 + cycles) * T + T / 2);
  return r;
}

void test_noise_white(const Params& p) {
  const double PI = 3.14159265358979323846, T = 1e-8, f0 = 3.0e9;
  const int n = 1 << 19, rec = (1 << 18) + (1 << 17);   // 11 segments of PSD_SEGMENT
  // FB's edge late by white timing noise of W_t: FB - REF holds it alone, flat to 50 MHz.
  {
    const double Wt = 8e-34;                      // (0.2 ps)^2 / 50 MHz
    NoiseDrive d;
    d.fb_s = coloured([&](double) { return Wt; }, n, 1 / T, 5);
    OpenLoop r = open_loop(p, d, rec);
    Spectra s = welch(r.err, {}, PSD_SEGMENT, 1 / T);
    double got = std::sqrt(integrate(s.f, s.sxx, BAND_LO_HZ, BAND_HI_HZ));
    double want = std::sqrt(Wt * (BAND_HI_HZ - BAND_LO_HZ));
    std::printf("test noise_white: FB late by white noise of %.2g s^2/Hz: FB - REF %.4f ps rms "
                "over 10 kHz to 50 MHz, known %.4f ps\n", Wt, got * 1e12, want * 1e12);
    check("noise_white", std::fabs(got / want - 1) < 0.02, fmt("%.4g s, known %.4g s", got, want));
  }
  // White DCO frequency noise of W held a cycle, no loop: the output's phase is its sum, of
  // density W T^2 / (4 sin^2(pi f T)) / f0^2 (s^2/Hz), whose integral from f1 to f2 is
  // W T (cot(pi f1 T) - cot(pi f2 T)) / (4 pi f0^2). The band from 10 kHz rests on its lowest
  // bins (1/f^2), so it holds to 10 %; from 1 MHz to 3 %.
  {
    const double W = 1000;
    NoiseDrive d;
    d.dco_hz = coloured([&](double) { return W; }, n, 1 / T, 7);
    OpenLoop r = open_loop(p, d, rec);
    Spectra s = welch(r.x, {}, PSD_SEGMENT, 1 / T);
    for (double f1 : {BAND_LO_HZ, 1e6}) {
      double got = std::sqrt(integrate(s.f, s.sxx, f1, BAND_HI_HZ));
      double want = std::sqrt(W * T / (4 * PI * f0 * f0) *
                              (1 / std::tan(PI * f1 * T) - 1 / std::tan(PI * BAND_HI_HZ * T)));
      double tol = f1 < 1e6 ? 0.10 : 0.03;
      std::printf("test noise_white: DCO white frequency noise %.0f Hz^2/Hz, no loop: %.4f ps rms "
                  "over %.0f kHz to 50 MHz, known %.4f ps (%d segments)\n", W, got * 1e12,
                  f1 / 1e3, want * 1e12, s.segments);
      check("noise_white", std::fabs(got / want - 1) < tol, fmt("%.4g s, known %.4g s", got, want));
    }
  }
}

void test_noise_tone(const Params& p) {
  const double df = 10e3, fm = 1e6, T = 1e-8, PI = 3.14159265358979323846;
  const int n = 1 << 18;
  std::vector<double> f(n);
  for (int i = 0; i < n; ++i) f[i] = df * std::cos(2 * PI * fm * i * T);
  NoiseDrive d;
  d.dco_hz = f;
  OpenLoop r = open_loop(p, d, 1 << 17);
  Spectra s = welch(r.x, {}, PSD_SEGMENT, 1 / T);
  double pw = 0;
  for (size_t k = 0; k < s.f.size(); ++k)
    if (std::fabs(s.f[k] - fm) <= 4 * s.df) pw += s.sxx[k] * s.df;
  // the tone's timing amplitude sqrt(2 P), as phase at f0; each sideband beta / 2
  double beta = std::sqrt(2 * pw) * 2 * PI * 3.0e9;
  double got = 20 * std::log10(beta / 2);
  double want = 20 * std::log10(df / fm / 2);
  std::printf("test noise_tone: a %.0f kHz tone at %.1f MHz: spur %.3f dBc, known %.3f dBc\n",
              df / 1e3, fm / 1e6, got, want);
  check("noise_tone", std::fabs(got - want) < 0.05, fmt("spur %.4g dBc, known %.4g", got, want));
}

void test_noise_double(const Params& known) {
  // REF's edge with white timing noise of 1 ps rms (refbuf), VBN quiet and the reference's
  // phase noise at the table's floor: inside the loop's bandwidth the output follows REF's
  // edge, so there this source dominates the output.
  Params p = known;
  p.nz_vbn_v2_hz.assign(p.nz_vbn_v2_hz.size(), 0);
  p.nz_iref_v2_hz.assign(p.nz_iref_v2_hz.size(), 0);
  p.nz_xo_dbc_hz.assign(p.nz_xo_dbc_hz.size(), -200);
  p.nz_refbuf_w_s2_hz = 2e-32;                    // (1 ps)^2 / 50 MHz
  NoiseOptions o;
  o.run_c = false;
  o.verbose = false;
  NoiseResult a = noise_run(p, o);
  p.nz_refbuf_w_s2_hz = 4e-32;
  NoiseResult b = noise_run(p, o);
  if (!a.locked || !b.locked || a.share_s2_hz.size() != a.names.size()) {
    check("noise_double", false, "the noise run did not lock");
    return;
  }
  size_t k = 0;
  while (k < a.names.size() && a.names[k] != "refbuf") ++k;
  check("noise_double", k < a.names.size(), "no source refbuf");
  if (k == a.names.size()) return;
  const double f1 = 20e3, f2 = 100e3;
  double rise = 10 * std::log10(integrate(b.psd_f, b.psd_s2_hz, f1, f2) /
                                integrate(a.psd_f, a.psd_s2_hz, f1, f2));
  double ratio = std::sqrt(integrate(b.psd_f, b.share_s2_hz[k], f1, f2) /
                           integrate(a.psd_f, a.share_s2_hz[k], f1, f2));
  std::printf("test noise_double: refbuf's white timing noise (1 ps rms) doubled: the output "
              "PSD over 20 to 100 kHz +%.2f dB (known +3.01 where it dominates), its share's "
              "jitter there x%.3f (known sqrt 2); jitter %.3f -> %.3f ps, JTF bandwidth %.2f -> "
              "%.2f MHz, detector error %.3f -> %.3f ps\n", rise, ratio, a.jitter_ps, b.jitter_ps,
              a.jtf_bw_mhz, b.jtf_bw_mhz, a.err_rms_ps, b.err_rms_ps);
  check("noise_double", std::fabs(rise - 3.01) < 0.5, fmt("rise %.4g dB, known %.4g", rise, 3.01));
  // The jitter transfer's tones: inside the bandwidth the output follows REF's phase (0 dB), far
  // above it the loop does not pass it.
  double lo_max = 0, hi_max = -99;
  for (size_t i = 0; i < a.jtf_f_hz.size(); ++i) {
    if (a.jtf_f_hz[i] <= 50e3) lo_max = std::max(lo_max, std::fabs(a.jtf_db[i]));
    if (a.jtf_f_hz[i] >= 30e6) hi_max = std::max(hi_max, a.jtf_db[i]);
  }
  std::printf("test noise_double: the jitter transfer within %.2f dB of 0 dB up to 50 kHz, at "
              "most %.1f dB from 30 MHz\n", lo_max, hi_max);
  check("noise_double", !a.jtf_f_hz.empty() && lo_max < 0.5,
        fmt("|JTF| %.3g dB off 0 dB below 50 kHz (%g)", lo_max, 0));
  check("noise_double", hi_max < -10, fmt("|JTF| %.3g dB above 30 MHz (%g)", hi_max, 0));
  check("noise_double", std::fabs(ratio / std::sqrt(2.0) - 1) < 0.05,
        fmt("share x%.4g, known %.4g", ratio, std::sqrt(2.0)));
}

// ---- the loop model from a stated state, and the measure against the transistors (compare.h)

CompareState tt_like_state(CompareState::Mode mode, double start_err_s, int cycles) {
  CompareState s;
  s.mode = mode;
  s.band = 65;                                      // the tt loop run's band and preset
  s.fine = 22561 / 2048.0;                          // MAN_FT for 11.016
  s.gear = 0;
  s.lock_cnt = 16;
  s.start_err_s = start_err_s;
  s.f_start_hz = 2999.975e6;                        // the tt run's start, about
  s.drift_hz_s = 0;
  s.cycles = cycles;
  return s;
}

void test_compare_run(const Params& p) {
  CompareState s;
  s.mode = CompareState::Mode::SETTLE;
  s.band = 64;
  s.fine = 16.0;
  s.gear = 0;
  s.lock_cnt = 16;
  s.start_err_s = 18e-12;
  s.f_start_hz = 3.001e9;
  s.drift_hz_s = -2e12;
  s.cycles = 12;
  ModelRun m;
  try {
    m = run_model(p, s);
  } catch (const std::exception& e) {
    check("compare_run", false, e.what());
    return;
  }
  // FB's edges div_fb_delay_s after CK2 rises at the DCO's phase 30 k from decision 0's
  // launch, where f is the start's less the drift over that delay: f tau + D tau^2 / 2 = 30 k
  double worst = 0;
  for (int k = 0; k < s.cycles; ++k) {
    double d = s.drift_hz_s, f = s.f_start_hz - d * p.div_fb_delay_s, ph = p.div_ratio * k;
    double tau = 2 * ph / (f + std::sqrt(f * f + 2 * d * ph));
    double want = s.start_err_s + tau - k * 1e-8;
    worst = std::max(worst, std::fabs(m.held[k] - want));
  }
  std::printf("test compare_run: held run from %.3f ps at %.4f MHz, %.1f kHz/us: %d cycles "
              "within %.3g fs of the integral; law offset %.1f kHz; loop - held at decisions 0 "
              "to 3: %.3f %.3f %.3f %.3f ps\n", m.held[0] * 1e12, s.f_start_hz / 1e6,
              s.drift_hz_s / 1e9, s.cycles, worst * 1e15, m.offset_hz / 1e3,
              (m.err[0] - m.held[0]) * 1e12, (m.err[1] - m.held[1]) * 1e12,
              (m.err[2] - m.held[2]) * 1e12, (m.err[3] - m.held[3]) * 1e12);
  check("compare_run", worst < 1e-18, fmt("held run %.3g s off the integral (%g)", worst, 0));
  check("compare_run", m.n_ft0 == 16 && std::fabs(m.offset_hz - 1e6) < 1e-3,
        fmt("idle count %g, offset %.6g Hz", m.n_ft0, m.offset_hz));
  bool first3 = true;
  for (int k = 0; k < 3; ++k) first3 = first3 && m.err[k] == m.held[k];
  check("compare_run", first3 && m.err[3] < m.held[3] - 1e-12,
        fmt("the loop's first correction not at decision 3 (at 3: %.4g s against %.4g)",
            m.err[3], m.held[3]));
}

// The model from `s` on `p` against the record `ref` (the model from `s` on tt.params).
Comparison compare_model(const Params& p, const CompareState& s, const ModelRun& ref) {
  ModelRun m = run_model(p, s);
  return s.mode == CompareState::Mode::TEN ? compare_ten(m.err, m.held, ref.err, ref.held)
                                           : compare_settle(m.err, ref.err);
}

std::string parts(const Comparison& c) {
  if (!c.ok()) return "not measured: " + c.why;
  std::string r;
  char b[80];
  for (const auto& x : c.parts) {
    std::snprintf(b, sizeof b, " %s %.2f", x.first.c_str(), x.second);
    r += b;
  }
  return r;
}

void test_compare_self() {
  Params tt;
  try {
    tt = Params::load(TT_PARAMS, Params::Noise::ABSENT_OK, Params::Scope::STEP);
  } catch (const std::exception& e) {
    check("compare_self", false, e.what());
    return;
  }
  struct Case { std::string name; Params p; bool near; };
  auto flips = [&](double dl, double de) {
    Params q = tt;
    q.pfd_flip_late_s += dl;
    q.pfd_flip_early_s += de;
    return q;
  };
  Params gain = tt, lag = tt;
  gain.dco_ft_s2 *= 2;                              // the DCO's fine gain doubled
  lag.dco_code_lag_s += 1e-8;                       // the codes act a reference period later
  std::vector<Case> cases = {
      {"itself", tt, true},
      {"flips +0.1 +0.1 ps", flips(0.1e-12, 0.1e-12), true},
      {"flips -0.1 -0.1 ps", flips(-0.1e-12, -0.1e-12), true},
      {"flips +0.1 -0.1 ps", flips(0.1e-12, -0.1e-12), true},
      {"flips -0.1 +0.1 ps", flips(-0.1e-12, 0.1e-12), true},
      {"gain x2", gain, false},
      {"latency +1 cycle", lag, false},
  };
  struct Start { CompareState s; std::vector<std::string> skip; };
  std::vector<Start> starts = {
      {tt_like_state(CompareState::Mode::SETTLE, 18e-12, 52), {}},
      {tt_like_state(CompareState::Mode::TEN, 20e-12, 10), {"latency +1 cycle"}},
      {tt_like_state(CompareState::Mode::TEN, -20e-12, 10), {"latency +1 cycle"}},
  };
  for (const auto& st : starts) {
    bool ten = st.s.mode == CompareState::Mode::TEN;
    ModelRun ref;
    try {
      ref = run_model(tt, st.s);
    } catch (const std::exception& e) {
      check("compare_self", false, e.what());
      continue;
    }
    for (const auto& c : cases) {
      Comparison r;
      try {
        r = compare_model(c.p, st.s, ref);
      } catch (const std::exception& e) {
        r.why = e.what();
      }
      bool info = std::find(st.skip.begin(), st.skip.end(), c.name) != st.skip.end();
      std::printf("test compare_self: %s from %+.0f ps, %s: model_err_pct %s (%s)%s\n",
                  ten ? "ten" : "settle", st.s.start_err_s * 1e12, c.name.c_str(),
                  r.ok() ? fmt("%.2f", r.model_err_pct, 0).c_str() : "none",
                  parts(r).c_str(), info ? " [not a check: N10]" : "");
      if (info) continue;
      std::string what = std::string(ten ? "ten" : "settle") + fmt(" from %+.0f ps, ",
                                                                 st.s.start_err_s * 1e12, 0) +
                         c.name + ": " + parts(r);
      if (c.name == "itself") check("compare_self", r.ok() && r.model_err_pct == 0, what);
      else if (c.near) check("compare_self", r.ok() && r.model_err_pct < 5, what);
      else check("compare_self", r.ok() && r.model_err_pct > 20, what);
    }
  }
}

void test_compare_band() {
  Params tt;
  try {
    tt = Params::load(TT_PARAMS, Params::Noise::ABSENT_OK, Params::Scope::STEP);
  } catch (const std::exception& e) {
    check("compare_band", false, e.what());
    return;
  }
  // the preset at 28.25 and the DCO 3 codes fast there: the integral pins at 29.0 and after
  // PIN (64) cycles the band walks
  CompareState s = tt_like_state(CompareState::Mode::SETTLE, -18e-12, 120);
  s.fine = 28.25;
  s.f_start_hz = 3.0e9 + 3 * (tt.f_hz(65, 27) - tt.f_hz(65, 28));
  std::string why;
  try {
    run_model(tt, s);
  } catch (const std::exception& e) {
    why = e.what();
  }
  std::printf("test compare_band: a run that walks: %s\n", why.empty() ? "no error" : why.c_str());
  check("compare_band", why.find("coarse code changed") != std::string::npos,
        "a band walk in a compare run not stopped: " + why);
}

void test_compare_files(const std::string& params_path, const std::string& outdir) {
  const std::string good_state =
      "mode = settle\nband = 65\nfine = 11.01611328125   # MAN_FT\ngear = 0\nlock_cnt = 16\n"
      "start_err_s = 17.993e-12\nf_start_hz = 2999.975e6\ndrift_hz_s = -2.0639e12\n"
      "cycles = 52\n";
  struct Bad { std::string name, text; };
  std::vector<Bad> bad = {
      {"missing", replace_key(good_state, "gear", "")},
      {"unknown", good_state + "release_ns = 22.352\n"},
      {"repeated", good_state + "band = 66\n"},
      {"garbled", replace_key(good_state, "start_err_s", "start_err_s = 17.993ps")},
      {"mode", replace_key(good_state, "mode", "mode = hold")},
      {"band", replace_key(good_state, "band", "band = 128")},
      {"fine not 1/2048", replace_key(good_state, "fine", "fine = 11.016")},
      {"start in ps", replace_key(good_state, "start_err_s", "start_err_s = 17.993")},
      {"f in MHz", replace_key(good_state, "f_start_hz", "f_start_hz = 2999.975")},
      {"cycles", replace_key(good_state, "cycles", "cycles = 52.5")},
  };
  std::string f = outdir + "/state.txt";
  try {
    std::ofstream(f) << good_state;
    CompareState s = CompareState::load(f);
    check("compare_files", s.band == 65 && s.cycles == 52 && s.fine * 2048 == 22561,
          "the good state read wrong");
  } catch (const std::exception& e) {
    check("compare_files", false, std::string("the good state refused: ") + e.what());
  }
  for (const auto& b : bad) {
    std::ofstream(f) << b.text;
    bool refused = false;
    try {
      CompareState::load(f);
    } catch (const std::exception& e) {
      refused = true;
      std::printf("test compare_files: state %s refused (%s)\n", b.name.c_str(), e.what());
    }
    check("compare_files", refused, "state " + b.name + " taken");
  }
  // trajectories
  std::string good_traj = "cycle,err_s\n0,1.8e-11\n1,1.7e-11\n2,1.6e-11\n";
  std::vector<Bad> bad_traj = {
      {"header", "cycle,fb_minus_ref_s\n0,1.8e-11\n1,1.7e-11\n2,1.6e-11\n"},
      {"a cycle missing", "cycle,err_s\n0,1.8e-11\n2,1.6e-11\n3,1.5e-11\n"},
      {"too few", "cycle,err_s\n0,1.8e-11\n1,1.7e-11\n"},
      {"garbled", "cycle,err_s\n0,1.8e-11\n1,1.7e-11x\n2,1.6e-11\n"},
      {"in ps", "cycle,err_s\n0,18\n1,17\n2,16\n"},
      {"ten without held", good_traj},
  };
  std::string tf = outdir + "/traj.csv";
  try {
    std::ofstream(tf) << good_traj;
    Trajectory t = Trajectory::load(tf, CompareState::Mode::SETTLE, 3);
    check("compare_files", t.err.size() == 3 && t.err[2] == 1.6e-11, "the good trajectory");
  } catch (const std::exception& e) {
    check("compare_files", false, std::string("the good trajectory refused: ") + e.what());
  }
  for (const auto& b : bad_traj) {
    std::ofstream(tf) << b.text;
    bool refused = false;
    try {
      Trajectory::load(tf, b.name == "ten without held" ? CompareState::Mode::TEN
                                                        : CompareState::Mode::SETTLE, 3);
    } catch (const std::exception& e) {
      refused = true;
      std::printf("test compare_files: trajectory %s refused (%s)\n", b.name.c_str(), e.what());
    }
    check("compare_files", refused, "trajectory " + b.name + " taken");
  }
  // Scope::STEP: the loop bench's file, without the noise keys and the six keys it does not
  // measure
  std::string step;
  {
    std::istringstream is(read_text(params_path));
    std::string l;
    while (std::getline(is, l)) {
      bool drop = l.rfind("nz_", 0) == 0;
      for (const auto& k : Params::step_optional()) drop = drop || l.rfind(k + " ", 0) == 0;
      if (!drop) step += l + "\n";
    }
  }
  std::string pf = outdir + "/step.params";
  std::ofstream(pf) << step;
  try {
    Params::load(pf, Params::Noise::ABSENT_OK, Params::Scope::STEP);
    check("compare_files", true, "");
    std::printf("test compare_files: a file without the noise keys and %zu keys of the start-up, "
                "recovery and EN step loads in Scope::STEP\n", Params::step_optional().size());
  } catch (const std::exception& e) {
    check("compare_files", false, std::string("the step file refused in Scope::STEP: ") + e.what());
  }
  std::vector<Bad> bad_step = {
      {"full scope", step},
      {"no code lag", replace_key(step, "dco_code_lag_s", "")},
      {"no flip point", replace_key(step, "pfd_flip_late_s", "")},
      {"kick out of range", step + "dco_kick_v = 5\n"},
      {"unknown", step + "dco_gain = 1\n"},
  };
  for (const auto& b : bad_step) {
    std::ofstream(pf) << b.text;
    bool refused = false;
    try {
      Params::load(pf, Params::Noise::ABSENT_OK,
                   b.name == "full scope" ? Params::Scope::FULL : Params::Scope::STEP);
    } catch (const std::exception& e) {
      refused = true;
      std::printf("test compare_files: step params %s refused (%s)\n", b.name.c_str(), e.what());
    }
    check("compare_files", refused, "step params " + b.name + " taken");
  }
}

void test_compare_unread() {
  // a record of 30 cycles; a pure slew of 60 cycles (no turn); a slew that turns once
  std::vector<double> shortr(30), slew(60), once(60);
  for (int k = 0; k < 60; ++k) {
    if (k < 30) shortr[k] = 18e-12 * std::cos(0.7 * k);
    slew[k] = 18e-12 - 2e-12 * k;
    once[k] = k < 12 ? 18e-12 - 2e-12 * k : -6e-12 + 0.5e-12 * (k - 12);
  }
  struct Case { const char* name; std::vector<double> e; };
  for (const Case& c : {Case{"30 cycles", shortr}, Case{"a pure slew", slew},
                        Case{"one turn", once}}) {
    Comparison r = compare_settle(c.e, c.e);
    std::printf("test compare_unread: %s: %s\n", c.name,
                r.ok() ? "measured" : ("not measured: " + r.why).c_str());
    check("compare_unread", !r.ok() && r.parts.empty(), std::string(c.name) + " measured");
  }
  std::vector<double> ten(10, 5e-12);
  Comparison r = compare_ten(ten, ten, ten, ten);
  std::printf("test compare_unread: ten mode, no correction: %s\n",
              r.ok() ? "measured" : ("not measured: " + r.why).c_str());
  check("compare_unread", !r.ok(), "a ten-mode record without correction measured");
}

}  // namespace

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: model_tests PARAMS OUTDIR\n");
    return 2;
  }
  Params p;
  try {
    p = Params::load(argv[1]);
  } catch (const std::exception& e) {
    std::printf("FAIL params: %s\n0 passed, 1 failed\n", e.what());
    return 1;
  }
  {
    std::ifstream mf(MISSES);
    if (!mf) {
      std::printf("FAIL misses: can't read %s\n0 passed, 1 failed\n", MISSES);
      return 1;
    }
    std::string line;
    while (std::getline(mf, line)) {
      if (line.empty() || line[0] == '#') continue;
      size_t sp = line.find(' ');
      misses[line.substr(0, sp)] = sp == std::string::npos ? "" : line.substr(sp + 1);
    }
  }
  test_law(p);
  test_step(p);
  test_release(p);
  test_detector(p);
  test_loop(p);
  test_search(p);
  test_cbrec(p);
  test_params(argv[1], argv[2]);
  test_noise_params(argv[1], argv[2]);
  test_compare_run(p);
  test_compare_self();
  test_compare_band();
  test_compare_files(TT_PARAMS, argv[2]);
  test_compare_unread();
  test_noise_white(p);
  test_noise_tone(p);
  test_noise_double(p);
  for (const auto& m : misses)
    if (missed[m.first] == 0) {
      ++failed;
      std::printf("FAIL %s: listed in %s, but no check of it failed: take it off the list\n",
                  m.first.c_str(), MISSES);
    }
  std::printf("listed_misses = %d\n", listed);
  std::printf("%d passed, %d failed\n", passed, failed);
  return failed ? 1 : 0;
}
