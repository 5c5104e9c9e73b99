// compare.cpp: the model from the transistor loop's state, and the measure (model/compare.h).
#include "compare.h"

#include <algorithm>
#include <cmath>
#include <cstdio>
#include <fstream>
#include <map>
#include <sstream>
#include <stdexcept>

#include "loop.h"

namespace {

double number(const std::string& where, const std::string& v) {
  size_t used = 0;
  double x;
  try {
    x = std::stod(v, &used);
  } catch (const std::exception&) {
    throw std::runtime_error(where + ": '" + v + "' is no number");
  }
  if (used != v.size() || !std::isfinite(x))
    throw std::runtime_error(where + ": '" + v + "' is no number");
  return x;
}

int whole(const std::string& where, const std::string& v, int lo, int hi) {
  double x = number(where, v);
  if (x != std::floor(x) || x < lo || x > hi)
    throw std::runtime_error(where + ": " + v + " is not a whole number in [" +
                             std::to_string(lo) + ", " + std::to_string(hi) + "]");
  return static_cast<int>(x);
}

double ranged(const std::string& where, const std::string& v, double lo, double hi) {
  double x = number(where, v);
  if (!(x >= lo && x <= hi)) {
    char m[200];
    std::snprintf(m, sizeof m, ": %s lies outside [%g, %g]", v.c_str(), lo, hi);
    throw std::runtime_error(where + m);
  }
  return x;
}

std::string ps(double s) {
  char b[40];
  std::snprintf(b, sizeof b, "%.3f", s * 1e12);
  return b;
}

}  // namespace

CompareState CompareState::load(const std::string& path) {
  const char* keys[] = {"mode", "band", "fine", "gear", "lock_cnt", "start_err_s",
                        "f_start_hz", "drift_hz_s", "cycles"};
  std::map<std::string, std::string> kv;
  for (const auto& [k, v] : read_key_values(path, "state")) {
    if (std::find(std::begin(keys), std::end(keys), k) == std::end(keys))
      throw std::runtime_error(path + ": unknown key " + k);
    kv[k] = v;
  }
  std::string missing;
  for (const char* k : keys)
    if (!kv.count(k)) missing += std::string(" ") + k;
  if (!missing.empty()) throw std::runtime_error(path + ": missing" + missing);
  CompareState st;
  auto at = [&](const char* k) { return path + ": " + k; };
  if (kv["mode"] == "settle") st.mode = Mode::SETTLE;
  else if (kv["mode"] == "ten") st.mode = Mode::TEN;
  else throw std::runtime_error(at("mode") + " = '" + kv["mode"] + "': settle or ten");
  st.band = whole(at("band"), kv["band"], 0, 127);
  // MAN_FT is 5.11: the preset is a whole number of 1/2048 in [0, 32)
  st.fine = ranged(at("fine"), kv["fine"], 0, 65535.0 / 2048);
  if (st.fine * 2048 != std::floor(st.fine * 2048))
    throw std::runtime_error(at("fine") + " = " + kv["fine"] + " is not a multiple of 1/2048");
  st.gear = whole(at("gear"), kv["gear"], 0, 3);
  st.lock_cnt = whole(at("lock_cnt"), kv["lock_cnt"], 1, 65535);
  // ranges: a few reference periods' worth would be no start near lock; 2 to 4 GHz is the
  // DCO's whole range; 100 MHz/us of drift is far beyond any bias settling
  st.start_err_s = ranged(at("start_err_s"), kv["start_err_s"], -1e-9, 1e-9);
  st.f_start_hz = ranged(at("f_start_hz"), kv["f_start_hz"], 2e9, 4e9);
  st.drift_hz_s = ranged(at("drift_hz_s"), kv["drift_hz_s"], -1e14, 1e14);
  st.cycles = whole(at("cycles"), kv["cycles"], 10, 100000);
  return st;
}

Trajectory Trajectory::load(const std::string& path, CompareState::Mode mode, int cycles) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error("trajectory: can't read " + path);
  bool ten = mode == CompareState::Mode::TEN;
  const std::string head = ten ? "cycle,err_s,held_err_s" : "cycle,err_s";
  std::string line;
  if (!std::getline(in, line) || trim(line) != head)
    throw std::runtime_error(path + ": the header is not '" + head + "'");
  Trajectory t;
  int n = 1;
  while (std::getline(in, line)) {
    ++n;
    std::string s = trim(line);
    if (s.empty()) continue;
    std::vector<std::string> f;
    std::stringstream ss(s);
    std::string w;
    while (std::getline(ss, w, ',')) f.push_back(trim(w));
    std::string where = path + ":" + std::to_string(n);
    if (f.size() != (ten ? 3u : 2u))
      throw std::runtime_error(where + ": not " + head + ": " + line);
    int k = whole(where, f[0], 0, 1 << 30);
    if (k != static_cast<int>(t.err.size()))
      throw std::runtime_error(where + ": cycle " + f[0] + " where " +
                               std::to_string(t.err.size()) + " was due");
    t.err.push_back(ranged(where, f[1], -5e-9, 5e-9));
    if (ten) t.held.push_back(ranged(where, f[2], -5e-9, 5e-9));
  }
  if (static_cast<int>(t.err.size()) < cycles)
    throw std::runtime_error(path + ": " + std::to_string(t.err.size()) + " cycles, " +
                             std::to_string(cycles) + " to compare");
  t.err.resize(cycles);
  if (ten) t.held.resize(cycles);
  return t;
}

// ---------------------------------------------------------------- the model's run

namespace {

constexpr int A_CTRL = 0x0, A_MAN_CB = 0x1, A_MAN_FT = 0x2, A_SETTLE = 0x3, A_LOCK_CNT = 0x7;
constexpr int EN = 1, MANUAL = 2, SEARCH_DIS = 4, RESTART_DIS = 8, GEAR_OVR = 16;
constexpr int S_RUN = 4, S_FAIL = 5;
constexpr double T_AWAKE = 60e-9;        // the reset (25 ns) and its release are over
constexpr double PULSE_FROM = 200e-9;    // the placing pulse: the wake writes long taken,
constexpr double PULSE_TO = 300e-9;      // the divider running
constexpr double RAMP_FROM = 350e-9;     // the drift from here on (continuous: see offset)
constexpr long K_RELEASE = 50;           // the REF edge whose REFB rise takes EN

struct Pass {
  std::vector<double> err;
  int n_ft_idle = -1;
  long evals = 0;
};

// One run: the wake writes, the idle, EN written (or not) for REFB K_RELEASE, decisions 0 to
// cycles - 1 (REFB K_RELEASE + 1 on). dphi: the DCO phase (cycles) the placing pulse adds.
Pass one_pass(const Params& p, const CompareState& s, double offset_hz, double dphi,
              bool enable) {
  LoopOptions o;
  o.kick = false;
  o.f_offset_hz = offset_hz;
  const double T = 1.0 / o.f_ref_hz;
  Loop l(p, o);
  l.run_until(T_AWAKE);
  const int ctrl = MANUAL | SEARCH_DIS | RESTART_DIS | GEAR_OVR | (s.gear << 5);
  l.write(A_CTRL, ctrl);
  l.write(A_MAN_CB, s.band);
  l.write(A_MAN_FT, static_cast<int>(std::lround(s.fine * 2048)));
  l.write(A_SETTLE, 0);
  l.write(A_LOCK_CNT, s.lock_cnt);
  if (dphi != 0) {
    double df = dphi / (PULSE_TO - PULSE_FROM);
    l.add_freq_step(PULSE_FROM, df);
    l.add_freq_step(PULSE_TO, -df);
  }
  l.set_ramp(RAMP_FROM, s.drift_hz_s);
  double t_en = o.ref_t0_s + K_RELEASE * T + T / 4;
  l.run_until(t_en);
  if (l.writes_pending()) throw std::runtime_error("model: the wake writes were not all taken");
  Pass r;
  r.n_ft_idle = l.n_ft();
  if (l.cb() != s.band)
    throw std::runtime_error("model: the idle band is " + std::to_string(l.cb()) + ", not " +
                             std::to_string(s.band));
  if (enable) l.write(A_CTRL, ctrl | EN);
  std::string bad;
  double last_fb = -1;
  l.on_cycle = [&](const Cycle& c) {
    long k = std::lround((c.t - o.ref_t0_s - p.refb_after_ref_s) / T) - (K_RELEASE + 1);
    double prev_fb = last_fb;
    last_fb = c.t_fb;
    if (k < 0 || k >= s.cycles || !bad.empty()) return;
    char m[200];
    if (!(c.t_fb > prev_fb) || !std::isfinite(c.err_s)) {
      std::snprintf(m, sizeof m, "model: no FB edge at decision %ld", k);
      bad = m;
    } else if (c.cb != s.band) {
      std::snprintf(m, sizeof m, "model: the coarse code changed to %d at decision %ld (a "
                    "compare run holds the band: no recovery is modelled here)", c.cb, k);
      bad = m;
    } else if (enable && (c.cal_fail || c.state == S_FAIL || (k >= 1 && c.state != S_RUN))) {
      std::snprintf(m, sizeof m, "model: the logic left RUN (state %d) at decision %ld",
                    c.state, k);
      bad = m;
    }
    r.err.push_back(c.err_s);
  };
  l.run_until(o.ref_t0_s + (K_RELEASE + 1 + s.cycles) * T + p.refb_after_ref_s + T / 2);
  if (!bad.empty()) throw std::runtime_error(bad);
  if (static_cast<int>(r.err.size()) != s.cycles)
    throw std::runtime_error("model: " + std::to_string(r.err.size()) + " decisions recorded, " +
                             std::to_string(s.cycles) + " due");
  r.evals = l.evals();
  return r;
}

}  // namespace

ModelRun run_model(const Params& p0, const CompareState& s) {
  Params p = p0;
  p.dco_cbrec_hz_unit = 0;                 // no band step in a compare run (it stops at one)
  const double T = 1e-8;
  ModelRun m;
  m.n_ft0 = static_cast<int>(std::lround(s.fine));  // pll_lf loads FT = round(MAN_FT)
  m.law_hz = p.f_hz(s.band, m.n_ft0);
  m.offset_hz = s.f_start_hz - m.law_hz;
  // decision 0 at t0; before RAMP_FROM the frequency is what the ramp gives there
  const double t0 = 3e-9 + (K_RELEASE + 1) * T + s.start_err_s;   // LoopOptions' ref_t0_s
  const double off = m.offset_hz + s.drift_hz_s * (RAMP_FROM - t0);
  Pass a = one_pass(p, s, off, 0, false);
  m.evals += a.evals;
  if (a.n_ft_idle != m.n_ft0)
    throw std::runtime_error("model: the logic's idle fine count is " +
                             std::to_string(a.n_ft_idle) + ", not round(fine) " +
                             std::to_string(m.n_ft0));
  // move FB by d: the DCO's phase advanced by the integral of f over the d before its
  // launching CK2 rise (div_fb_delay_s before FB; f is linear there)
  double d = std::remainder(a.err[0] - s.start_err_s, T);
  m.place_s = d;
  double dphi = d * (s.f_start_hz + s.drift_hz_s * (d / 2 - p.div_fb_delay_s));
  Pass b = one_pass(p, s, off, dphi, false);
  m.evals += b.evals;
  if (std::fabs(b.err[0] - s.start_err_s) > 1e-17) {
    char msg[200];
    std::snprintf(msg, sizeof msg, "model: FB placed at %.4f ps, not %.4f", b.err[0] * 1e12,
                  s.start_err_s * 1e12);
    throw std::runtime_error(msg);
  }
  Pass c = one_pass(p, s, off, dphi, true);
  m.evals += c.evals;
  if (std::fabs(c.err[0] - s.start_err_s) > 1e-17)
    throw std::runtime_error("model: the loop's decision 0 is not the held run's");
  m.held = b.err;
  m.err = c.err;
  return m;
}

// ---------------------------------------------------------------- the measure

namespace {

// The zigzag's turns with hysteresis h: turn 0 is the first extreme from which the phase moves
// back by h; each later one the extreme of the swing since, once the phase has moved back from
// it by h (an extreme at the record's end, not yet moved back from, is no turn).
std::vector<int> zigzag(const std::vector<double>& e, double h) {
  std::vector<int> t;
  int dir = 0, hi = 0, lo = 0, ext = 0;
  for (int k = 1; k < static_cast<int>(e.size()); ++k) {
    if (dir == 0) {
      if (e[k] > e[hi]) hi = k;
      if (e[k] < e[lo]) lo = k;
      if (e[k] <= e[hi] - h) {
        t.push_back(hi);
        dir = -1;
        ext = k;
      } else if (e[k] >= e[lo] + h) {
        t.push_back(lo);
        dir = 1;
        ext = k;
      }
    } else if (dir < 0) {
      if (e[k] < e[ext]) ext = k;
      else if (e[k] >= e[ext] + h) {
        t.push_back(ext);
        dir = 1;
        ext = k;
      }
    } else {
      if (e[k] > e[ext]) ext = k;
      else if (e[k] <= e[ext] - h) {
        t.push_back(ext);
        dir = -1;
        ext = k;
      }
    }
  }
  return t;
}

// The first fractional index after `from` where e reaches `level` coming from e[from]'s side
// (linear between cycles); -1 when it does not before `to`.
double first_crossing(const std::vector<double>& e, double level, int from, int to) {
  double s = e[from] > level ? 1 : -1;
  for (int k = from + 1; k <= to && k < static_cast<int>(e.size()); ++k)
    if ((e[k] - level) * s <= 0)
      return k - 1 + (e[k - 1] - level) / (e[k - 1] - e[k]);
  return -1;
}

}  // namespace

SettleFeatures settle_features(const std::vector<double>& e) {
  SettleFeatures f;
  const int n = static_cast<int>(e.size());
  char m[300];
  if (n < 2 * TAIL_CYCLES) {
    std::snprintf(m, sizeof m, "%d cycles: fewer than %d, no step and limit cycle to read", n,
                  2 * TAIL_CYCLES);
    f.why = m;
    return f;
  }
  auto tail = std::minmax_element(e.end() - TAIL_CYCLES, e.end());
  f.h = TURN_FRACTION * (*tail.second - *tail.first);
  if (!(f.h > 0)) {
    f.why = "the last cycles do not move: no limit cycle";
    return f;
  }
  f.turns = zigzag(e, f.h);
  const int nt = static_cast<int>(f.turns.size());
  if (nt < 3 + 2 * MIN_PERIODS) {
    std::snprintf(m, sizeof m, "%d turns (hysteresis %s ps): fewer than %d whole limit-cycle "
                  "periods after the first overshoot", nt, ps(f.h).c_str(), MIN_PERIODS);
    f.why = m;
    return f;
  }
  f.periods = (nt - 3) / 2;
  f.lc_from = f.turns[2];
  f.lc_to = f.turns[2 + 2 * f.periods];
  double sum = 0, sq = 0;
  for (int k = f.lc_from; k < f.lc_to; ++k) sum += e[k];
  int len = f.lc_to - f.lc_from;
  f.mean = sum / len;
  for (int k = f.lc_from; k < f.lc_to; ++k) sq += (e[k] - f.mean) * (e[k] - f.mean);
  f.rms = std::sqrt(sq / len);
  double top = 0, bottom = 0;
  for (int i = 2; i < 2 + 2 * f.periods; ++i) {
    bool is_max = e[f.turns[i]] > e[f.turns[i + 1]];
    (is_max ? top : bottom) += e[f.turns[i]];
  }
  f.pp = (top - bottom) / f.periods;
  f.period = static_cast<double>(len) / f.periods;
  f.level = f.mean;
  const double s = e[0] > f.level ? 1 : -1;
  const int t0 = f.turns[0], t1 = f.turns[1];
  if ((e[t0] - f.level) * s <= 0 || (e[t1] - f.level) * s >= 0) {
    std::snprintf(m, sizeof m, "turns 0 and 1 (cycles %d, %d: %s, %s ps) do not lie either side "
                  "of the limit cycle's level %s ps: no single step response", t0, t1,
                  ps(e[t0]).c_str(), ps(e[t1]).c_str(), ps(f.level).c_str());
    f.why = m;
    return f;
  }
  f.cross = first_crossing(e, f.level, t0, t1);
  f.overshoot = std::fabs(e[t1] - f.level);
  f.step = std::fabs(e[0] - f.level);
  f.k80 = first_crossing(e, f.level + 0.8 * (e[0] - f.level), 0, t1);
  f.k20 = first_crossing(e, f.level + 0.2 * (e[0] - f.level), 0, t1);
  if (f.cross < 0 || f.k80 < 0 || f.k20 <= f.k80) {
    f.why = "the slew's 80 and 20 % levels or the level are not crossed in order";
    return f;
  }
  f.slew = 0.6 * std::fabs(e[0] - f.level) / (f.k20 - f.k80);
  return f;
}

std::string describe(const SettleFeatures& f) {
  char b[600];
  std::snprintf(b, sizeof b,
                "slew %s ps a cycle (80 %% at cycle %.2f, 20 %% at %.2f); crosses the level at "
                "cycle %.2f; overshoot %s ps (turn at cycle %d); limit cycle over cycles %d to "
                "%d (%d periods): mean %s ps, rms %s ps, peak-to-peak %s ps, period %.2f cycles "
                "(turns' hysteresis %s ps)",
                ps(f.slew).c_str(), f.k80, f.k20, f.cross, ps(f.overshoot).c_str(),
                f.turns.size() > 1 ? f.turns[1] : -1, f.lc_from, f.lc_to - 1, f.periods,
                ps(f.mean).c_str(), ps(f.rms).c_str(), ps(f.pp).c_str(), f.period,
                ps(f.h).c_str());
  return b;
}

Comparison compare_settle(const std::vector<double>& model, const std::vector<double>& trans) {
  Comparison c;
  if (model.size() != trans.size()) {
    c.why = "the model's and the transistors' records differ in length";
    return c;
  }
  SettleFeatures fm = settle_features(model), ft = settle_features(trans);
  if (fm.ok()) c.notes.push_back("model:       " + describe(fm));
  else c.why = "model: " + fm.why;
  if (ft.ok()) c.notes.push_back("transistors: " + describe(ft));
  else c.why += (c.why.empty() ? "" : "; ") + std::string("transistors: ") + ft.why;
  if (!c.ok()) return c;
  auto rel = [](double a, double b, double scale) { return 100 * std::fabs(a - b) / scale; };
  c.parts = {
      {"slew_err_pct", rel(fm.slew, ft.slew, ft.slew)},
      {"cross_err_pct", rel(fm.cross, ft.cross, ft.cross)},
      {"overshoot_err_pct", rel(fm.overshoot, ft.overshoot, ft.step)},
      {"lc_mean_err_pct", rel(fm.mean, ft.mean, ft.pp)},
      {"lc_rms_err_pct", rel(fm.rms, ft.rms, ft.rms)},
      {"lc_pp_err_pct", rel(fm.pp, ft.pp, ft.pp)},
      {"lc_period_err_pct", rel(fm.period, ft.period, ft.period)},
  };
  for (const auto& p : c.parts) {
    if (!std::isfinite(p.second)) {
      c.why = p.first + " is not finite (a zero scale)";
      c.parts.clear();
      return c;
    }
    c.model_err_pct = std::max(c.model_err_pct, p.second);
  }
  return c;
}

Comparison compare_ten(const std::vector<double>& model, const std::vector<double>& model_held,
                       const std::vector<double>& trans, const std::vector<double>& trans_held) {
  Comparison c;
  const size_t n = trans.size();
  if (n < 2 || model.size() != n || model_held.size() != n || trans_held.size() != n) {
    c.why = "the runs' records differ in length or hold fewer than 2 cycles";
    return c;
  }
  double scale = std::fabs(trans[n - 1] - trans_held[n - 1]);
  if (!(scale >= 0.1e-12)) {
    c.why = "the transistors' correction at the last cycle is " + ps(scale) +
            " ps: below 0.1 ps, no scale to judge against";
    return c;
  }
  double worst = 0;
  size_t at = 0;
  c.notes.push_back("cycle  correction: model ps  transistors ps  difference % of the last");
  for (size_t k = 0; k < n; ++k) {
    double cm = model[k] - model_held[k], ct = trans[k] - trans_held[k];
    double pct = 100 * std::fabs(cm - ct) / scale;
    char b[120];
    std::snprintf(b, sizeof b, "%5zu  %19s  %14s  %6.2f", k, ps(cm).c_str(), ps(ct).c_str(), pct);
    c.notes.push_back(b);
    if (pct > worst) {
      worst = pct;
      at = k;
    }
  }
  c.notes.push_back("largest difference at cycle " + std::to_string(at));
  c.parts = {{"corr_max_err_pct", worst}};
  c.model_err_pct = worst;
  return c;
}
