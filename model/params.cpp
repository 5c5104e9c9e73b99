// params.cpp: reading the block measurements (model/params.h).
#include "params.h"

#include <algorithm>
#include <cmath>
#include <fstream>
#include <functional>
#include <map>
#include <sstream>
#include <stdexcept>

namespace {

struct Key {
  double Params::*field;  // null for the coarse weights and the corner
  double lo, hi;          // plausible range; outside it the measurement is taken as garbled
};

// The noise keys (the noise run's sources): scalars, and lists of numbers separated by spaces.
struct ListKey {
  std::vector<double> Params::*field;
  double lo, hi;          // each element's range
  bool rising;            // a frequency list: strictly rising
};

const std::map<std::string, Key>& noise_scalars() {
  // Densities are never negative; the upper ends are far above any block of this loop (the
  // estimates: DCO W ~ 1 Hz^2/Hz, F ~ 1e5 Hz^3; timing W ~ (0.2 ps)^2 / 50 MHz = 8e-34 s^2/Hz).
  static const std::map<std::string, Key> k = {
      {"nz_dco_pair_w_hz2_hz", {&Params::nz_dco_pair_w_hz2_hz, 0, 1e4}},
      {"nz_dco_pair_f_hz3", {&Params::nz_dco_pair_f_hz3, 0, 1e9}},
      {"nz_dco_tail_w_hz2_hz", {&Params::nz_dco_tail_w_hz2_hz, 0, 1e4}},
      {"nz_dco_tail_f_hz3", {&Params::nz_dco_tail_f_hz3, 0, 1e9}},
      {"nz_dco_banks_w_hz2_hz", {&Params::nz_dco_banks_w_hz2_hz, 0, 1e4}},
      {"nz_dco_banks_f_hz3", {&Params::nz_dco_banks_f_hz3, 0, 1e9}},
      {"nz_dco_coil_w_hz2_hz", {&Params::nz_dco_coil_w_hz2_hz, 0, 1e4}},
      {"nz_dco_coil_f_hz3", {&Params::nz_dco_coil_f_hz3, 0, 1e9}},
      {"nz_refbuf_w_s2_hz", {&Params::nz_refbuf_w_s2_hz, 0, 1e-30}},
      {"nz_refbuf_f_s3", {&Params::nz_refbuf_f_s3, 0, 1e-24}},
      {"nz_div_w_s2_hz", {&Params::nz_div_w_s2_hz, 0, 1e-30}},
      {"nz_div_f_s3", {&Params::nz_div_f_s3, 0, 1e-24}},
      {"nz_pfd_w_s2_hz", {&Params::nz_pfd_w_s2_hz, 0, 1e-30}},
      {"nz_pfd_f_s3", {&Params::nz_pfd_f_s3, 0, 1e-24}},
  };
  return k;
}

const std::map<std::string, ListKey>& noise_lists() {
  static const std::map<std::string, ListKey> k = {
      {"nz_vbn_f_hz", {&Params::nz_vbn_f_hz, 1, 1e10, true}},
      {"nz_vbn_v2_hz", {&Params::nz_vbn_v2_hz, 0, 1e-9, false}},
      {"nz_iref_v2_hz", {&Params::nz_iref_v2_hz, 0, 1e-9, false}},
      {"nz_xo_f_hz", {&Params::nz_xo_f_hz, 1, 1e10, true}},
      {"nz_xo_dbc_hz", {&Params::nz_xo_dbc_hz, -200, -40, false}},
  };
  return k;
}

double number(const std::string& path, const std::string& k, const std::string& v) {
  double x;
  size_t used = 0;
  try {
    x = std::stod(v, &used);
  } catch (const std::exception&) {
    throw std::runtime_error(path + ": " + k + " = '" + v + "' is no number");
  }
  if (used != v.size() || !std::isfinite(x))
    throw std::runtime_error(path + ": " + k + " = '" + v + "' is no number");
  return x;
}

void in_range(const std::string& path, const std::string& k, const std::string& v, double x,
              double lo, double hi) {
  if (!(x >= lo && x <= hi)) {
    std::ostringstream m;
    m << path << ": " << k << " = " << v << " lies outside [" << lo << ", " << hi << "]";
    throw std::runtime_error(m.str());
  }
}

}  // namespace

std::string trim(const std::string& s) {
  size_t a = s.find_first_not_of(" \t\r");
  size_t b = s.find_last_not_of(" \t\r");
  return a == std::string::npos ? "" : s.substr(a, b - a + 1);
}

std::vector<std::pair<std::string, std::string>> read_key_values(const std::string& path,
                                                                 const std::string& what) {
  std::ifstream in(path);
  if (!in) throw std::runtime_error(what + ": can't read " + path);
  std::vector<std::pair<std::string, std::string>> out;
  std::map<std::string, bool> seen;
  std::string line;
  int n = 0;
  while (std::getline(in, line)) {
    ++n;
    std::string s = trim(line.substr(0, line.find('#')));
    if (s.empty()) continue;
    size_t eq = s.find('=');
    if (eq == std::string::npos)
      throw std::runtime_error(path + ":" + std::to_string(n) + ": no '=' in: " + line);
    std::string k = trim(s.substr(0, eq)), v = trim(s.substr(eq + 1));
    if (seen[k]) throw std::runtime_error(path + ": " + k + " given twice");
    seen[k] = true;
    out.emplace_back(k, v);
  }
  return out;
}

const std::vector<std::string>& Params::step_optional() {
  static const std::vector<std::string> k = {"dco_kvbn_hz_v",     "dco_kick_v",
                                             "dco_tau_vbn_s",     "dco_cbrec_hz_unit",
                                             "dco_cbrec_tau_s",   "outbuf_en_step_hz"};
  return k;
}

Params Params::load(const std::string& path, Noise noise, Scope scope) {
  // Ranges: wide enough for any corner of a working design, narrow enough that a unit slip, a
  // sign slip or a factor of 1000 is refused.
  const std::map<std::string, Key> keys = {
      {"dco_a0_s2", {&Params::dco_a0_s2, 1.0 / (4.0e9 * 4.0e9), 1.0 / (2.0e9 * 2.0e9)}},
      {"dco_ft_s2", {&Params::dco_ft_s2, 1e-25, 1e-21}},
      {"dco_kvbn_hz_v", {&Params::dco_kvbn_hz_v, -1e11, -1e7}},
      {"dco_kick_v", {&Params::dco_kick_v, -0.05, 0.05}},
      {"dco_tau_vbn_s", {&Params::dco_tau_vbn_s, 1e-8, 1e-4}},
      {"dco_code_lag_s", {&Params::dco_code_lag_s, -2e-9, 2e-9}},
      // up to 200 kHz a unit either way (a 64-unit step of 12.8 MHz, more than a band); 1 ns to
      // 10 us (VM's divider and decoupling: ~0.1 us)
      {"dco_cbrec_hz_unit", {&Params::dco_cbrec_hz_unit, -2e5, 2e5}},
      {"dco_cbrec_tau_s", {&Params::dco_cbrec_tau_s, 1e-9, 1e-5}},
      {"div_ratio", {&Params::div_ratio, 8, 64}},
      {"div_release_ck2", {&Params::div_release_ck2, 1, 32}},
      {"div_rstb_delay_s", {&Params::div_rstb_delay_s, 0, 5e-9}},
      {"div_fb_delay_s", {&Params::div_fb_delay_s, 0, 5e-9}},
      {"cnt_ratio", {&Params::cnt_ratio, 2, 16}},
      {"cnt_en_delay_s", {&Params::cnt_en_delay_s, 0, 10e-9}},
      {"refb_after_ref_s", {&Params::refb_after_ref_s, 4e-9, 6.5e-9}},
      {"pfd_flip_late_s", {&Params::pfd_flip_late_s, -50e-12, 50e-12}},
      {"pfd_flip_early_s", {&Params::pfd_flip_early_s, -50e-12, 50e-12}},
      {"pfd_dec_near_s", {&Params::pfd_dec_near_s, 1e-12, 4e-9}},
      {"pfd_dec_far_s", {&Params::pfd_dec_far_s, 1e-12, 4e-9}},
      {"pfd_setup_s", {&Params::pfd_setup_s, 0, 1e-9}},
      {"outbuf_en_step_hz", {&Params::outbuf_en_step_hz, -1e8, 1e8}},
  };
  Params p;
  std::map<std::string, bool> seen;
  for (const auto& [k, v] : read_key_values(path, "params")) {
    seen[k] = true;
    if (k == "corner") {
      if (v.empty()) throw std::runtime_error(path + ": empty corner");
      p.corner = v;
      continue;
    }
    if (noise_lists().count(k)) {
      const ListKey& lk = noise_lists().at(k);
      std::vector<double> xs;
      std::istringstream is(v);
      std::string w;
      while (is >> w) {
        double x = number(path, k, w);
        in_range(path, k, w, x, lk.lo, lk.hi);
        if (lk.rising && !xs.empty() && !(x > xs.back()))
          throw std::runtime_error(path + ": " + k + " does not rise at " + w);
        xs.push_back(x);
      }
      if (xs.size() < 2) throw std::runtime_error(path + ": " + k + " holds fewer than 2 numbers");
      p.*(lk.field) = xs;
      continue;
    }
    double x = number(path, k, v);
    double lo, hi;
    if (k.size() == 9 && k.rfind("dco_w", 0) == 0 && k.substr(6) == "_s2" && k[5] >= '0' &&
        k[5] <= '6') {
      p.dco_w_s2[k[5] - '0'] = x;
      lo = 1e-25;                           // a bit adds capacitance: 1/f^2 grows
      hi = 1e-19;
    } else if (noise_scalars().count(k)) {
      const Key& nk = noise_scalars().at(k);
      p.*(nk.field) = x;
      lo = nk.lo;
      hi = nk.hi;
    } else {
      auto it = keys.find(k);
      if (it == keys.end()) throw std::runtime_error(path + ": unknown key " + k);
      p.*(it->second.field) = x;
      lo = it->second.lo;
      hi = it->second.hi;
    }
    in_range(path, k, v, x, lo, hi);
  }
  std::string missing;
  if (!seen["corner"]) missing += " corner";
  for (const auto& kv : keys) {
    if (seen[kv.first]) continue;
    const auto& opt = step_optional();
    if (scope == Scope::STEP && std::find(opt.begin(), opt.end(), kv.first) != opt.end())
      continue;
    missing += " " + kv.first;
  }
  for (int k = 0; k < 7; ++k) {
    std::string key = "dco_w" + std::to_string(k) + "_s2";
    if (!seen[key]) missing += " " + key;
  }
  // The noise keys: all of them, or (Noise::ABSENT_OK, a run without noise) none.
  std::string nz_missing;
  int nz_seen = 0;
  for (const auto& kv : noise_scalars()) {
    if (seen[kv.first]) ++nz_seen;
    else nz_missing += " " + kv.first;
  }
  for (const auto& kv : noise_lists()) {
    if (seen[kv.first]) ++nz_seen;
    else nz_missing += " " + kv.first;
  }
  if (nz_seen > 0 || noise == Noise::REQUIRED) missing += nz_missing;
  if (!missing.empty()) throw std::runtime_error(path + ": missing" + missing);
  p.noise_given = nz_seen > 0;
  if (p.noise_given) {
    if (p.nz_vbn_v2_hz.size() != p.nz_vbn_f_hz.size() ||
        p.nz_iref_v2_hz.size() != p.nz_vbn_f_hz.size())
      throw std::runtime_error(path + ": nz_vbn_v2_hz and nz_iref_v2_hz need one number a "
                               "frequency of nz_vbn_f_hz");
    if (p.nz_xo_dbc_hz.size() != p.nz_xo_f_hz.size())
      throw std::runtime_error(path + ": nz_xo_dbc_hz needs one number a frequency of nz_xo_f_hz");
  }
  // Integer measurements: a divider counts whole cycles.
  for (double r : {p.div_ratio, p.div_release_ck2, p.cnt_ratio})
    if (std::fabs(r - std::round(r)) > 1e-6)
      throw std::runtime_error(path + ": a divider ratio or count is not whole");
  // The bits must rise with their weight: bit k adds more than bit k-1 (binary bank).
  for (int k = 1; k < 7; ++k)
    if (!(p.dco_w_s2[k] > 1.5 * p.dco_w_s2[k - 1] && p.dco_w_s2[k] < 2.5 * p.dco_w_s2[k - 1]))
      throw std::runtime_error(path + ": coarse bit weights are not binary (bit " +
                               std::to_string(k) + ")");
  return p;
}

double Params::inv_f2(int cb, int n_ft) const {
  double x = dco_a0_s2 + dco_ft_s2 * n_ft;
  for (int k = 0; k < 7; ++k)
    if ((cb >> k) & 1) x += dco_w_s2[k];
  return x;
}

double Params::f_hz(int cb, int n_ft) const { return 1.0 / std::sqrt(inv_f2(cb, n_ft)); }
