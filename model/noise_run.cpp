// noise_run.cpp: the loop model's noise run (noise_run.h says what it runs).
#include "noise_run.h"

#include <algorithm>
#include <cmath>
#include <complex>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <random>
#include <stdexcept>

#include "coldstart.h"
#include "loop.h"
#include "noise.h"

namespace {
constexpr double PI = 3.14159265358979323846;
constexpr int A_GAIN_TRK = 0x6;
constexpr int A_RUN_TRK = 0x9;
constexpr int GEAR_TRK = 2;

struct Src {
  std::string name;
  Point point;
  Psd psd;        // Hz^2/Hz (DCO) or s^2/Hz (timing)
  uint64_t seed;
  std::vector<double> seq;
};

Psd white_flicker(double w, double f) {
  return [w, f](double x) { return w + f / x; };
}

std::vector<Src> make_sources(const Params& p, double vbn_scale, double f_ref) {
  double k2 = p.dco_kvbn_hz_v * p.dco_kvbn_hz_v * vbn_scale;
  Psd vbn = table_psd(p.nz_vbn_f_hz, p.nz_vbn_v2_hz);
  Psd iref = table_psd(p.nz_vbn_f_hz, p.nz_iref_v2_hz);
  std::vector<double> xo_lin;
  for (double d : p.nz_xo_dbc_hz) xo_lin.push_back(std::pow(10.0, d / 10));
  Psd xo = table_psd(p.nz_xo_f_hz, xo_lin);
  double w_ref = 2 * PI * f_ref;
  std::vector<Src> s = {
      {"vbn", Point::DCO, [vbn, k2](double f) { return k2 * vbn(f); }, 101, {}},
      {"iref", Point::DCO, [iref, k2](double f) { return k2 * iref(f); }, 102, {}},
      {"dco_pair", Point::DCO, white_flicker(p.nz_dco_pair_w_hz2_hz, p.nz_dco_pair_f_hz3), 103, {}},
      {"dco_tail", Point::DCO, white_flicker(p.nz_dco_tail_w_hz2_hz, p.nz_dco_tail_f_hz3), 104, {}},
      {"dco_banks", Point::DCO, white_flicker(p.nz_dco_banks_w_hz2_hz, p.nz_dco_banks_f_hz3), 105,
       {}},
      {"dco_coil", Point::DCO, white_flicker(p.nz_dco_coil_w_hz2_hz, p.nz_dco_coil_f_hz3), 106, {}},
      {"xo", Point::REF, [xo, w_ref](double f) { return 2 * xo(f) / (w_ref * w_ref); }, 107, {}},
      {"refbuf", Point::REF, white_flicker(p.nz_refbuf_w_s2_hz, p.nz_refbuf_f_s3), 108, {}},
      {"div", Point::FB, white_flicker(p.nz_div_w_s2_hz, p.nz_div_f_s3), 109, {}},
      {"pfd", Point::PFD, white_flicker(p.nz_pfd_w_s2_hz, p.nz_pfd_f_s3), 110, {}},
  };
  return s;
}

struct Record {
  bool locked = false;
  std::vector<double> x;      // output timing (s), one a cycle
  std::vector<double> err;    // FB - REF at the detector (s)
  int drops = 0, gear_min = GEAR_TRK;
  double err_max = 0;         // the largest |FB - REF| from the noise's switch-on (s)
  int run_max = 0;            // the longest run of one decision the logic took, likewise
  int gain_trk = 0;           // GAIN_TRK as the run had it
};

// Cold start (noiseless, middle place), the noise from the next REF edge but one, `settle`
// cycles, then `record` cycles recorded.
Record run(const Params& p, const NoiseOptions& o, const std::vector<const Src*>& on,
           const std::vector<double>& stim, int settle, int record) {
  Record r;
  LoopOptions lo;
  Loop loop(p, lo);
  if (o.kp >= 0 || o.run_trk >= 0) {
    loop.run_until(60e-9);                      // reset released
    if (o.kp >= 0) loop.write(A_GAIN_TRK, (o.ki_shift << 8) | (o.kp & 0xFF));
    if (o.run_trk >= 0) loop.write(A_RUN_TRK, o.run_trk & 0xFFFF);
  }
  ColdStart cs = cold_start(loop, SWEEP_T_MAX);
  r.gain_trk = loop.read(A_GAIN_TRK);
  if (!cs.locked) return r;
  r.locked = true;
  loop.keep_cycles(false);
  NoiseDrive d;
  d.k0 = loop.next_ref_edge() + 1;
  size_t n = settle + record + 4;
  d.dco_hz.assign(n, 0.0);                      // the ticks at REF's edges sample the output
  for (const Src* s : on) {
    if (s->seq.size() < n) throw std::runtime_error("noise run: a sequence shorter than the run");
    std::vector<double>* v = s->point == Point::DCO ? &d.dco_hz
                             : s->point == Point::REF ? &d.ref_s
                             : s->point == Point::FB  ? &d.fb_s
                                                      : &d.pfd_s;
    if (v->empty()) v->assign(n, 0.0);
    for (size_t i = 0; i < n; ++i) (*v)[i] += s->seq[i];
  }
  if (!stim.empty()) {
    if (d.ref_s.empty()) d.ref_s.assign(n, 0.0);
    for (size_t i = 0; i < n; ++i) d.ref_s[i] += i < stim.size() ? stim[i] : 0.0;
  }
  loop.set_noise(d);
  double f0 = p.div_ratio * lo.f_ref_hz, T = 1.0 / lo.f_ref_hz;
  bool prev = true;
  int run = 0, last = 0;
  loop.on_ref_edge = [&](long i, double t, double phase) {
    if (i >= settle && i < settle + record) r.x.push_back(-(phase - f0 * t) / f0);
  };
  loop.on_cycle = [&](const Cycle& c) {
    long i = loop.next_ref_edge() - d.k0;       // this REFB rise follows REF edge k0 + i
    if (i < 0) return;
    if (prev && !c.lock) ++r.drops;
    prev = c.lock;
    r.gear_min = std::min(r.gear_min, c.gear);
    run = c.logic_in == last ? run + 1 : 1;
    last = c.logic_in;
    r.run_max = std::max(r.run_max, run);
    if (!std::isnan(c.err_s)) r.err_max = std::max(r.err_max, std::fabs(c.err_s));
    if (i >= settle && i < settle + record) r.err.push_back(c.err_s);
  };
  loop.run_until(lo.ref_t0_s + (d.k0 + settle + record) * T + T / 2);
  loop.on_cycle = nullptr;
  loop.on_ref_edge = nullptr;
  if (static_cast<int>(r.x.size()) != record || static_cast<int>(r.err.size()) != record)
    throw std::runtime_error("noise run: the record is not whole");
  return r;
}

double std_dev(const std::vector<double>& v) {
  double m = 0, s = 0;
  for (double x : v) m += x;
  m /= v.size();
  for (double x : v) s += (x - m) * (x - m);
  return std::sqrt(s / v.size());
}

// The open-loop timing (s) of a DCO frequency sequence at the record's samples (REF edges
// k0 + settle + j): its phase accumulated from edge k0, over f0, with the sign of a delay.
std::vector<double> open_dco(const std::vector<double>& f_hz, int settle, int record, double T,
                             double f0) {
  std::vector<double> x(record);
  double acc = 0;                               // cycles, up to edge k0 + i
  for (int i = 0; i < settle; ++i) acc += f_hz[i] * T;
  for (int j = 0; j < record; ++j) {
    x[j] = -acc / f0;
    acc += f_hz[settle + j] * T;
  }
  return x;
}

// |H|^2 on the log bins of a Welch estimate (cross over auto, each averaged over the bin),
// read at f by log-log interpolation (beyond the ends: the end segment's slope below, the last
// value above).
Psd transfer2(const Spectra& s, double f_lo, double f_hi, std::vector<double>* centre = nullptr,
              std::vector<double>* h2 = nullptr) {
  LogBins b = log_bins(s.f, f_lo, f_hi, 20);
  auto sx = bin_mean(b, s.sxx);
  auto sxy = bin_mean(b, s.sxy);
  std::vector<double> g(b.centre.size());
  for (size_t i = 0; i < g.size(); ++i) g[i] = std::norm(sxy[i]) / (sx[i] * sx[i]);
  if (centre) *centre = b.centre;
  if (h2) *h2 = g;
  return table_psd(b.centre, g);
}

double db(double x) { return 10 * std::log10(x); }
}  // namespace

NoiseResult noise_run(const Params& p, const NoiseOptions& o) {
  std::clock_t c0 = std::clock();
  if (!p.noise_given) throw std::runtime_error("noise run: the parameters hold no noise keys");
  NoiseResult res;
  const double f_ref = LoopOptions().f_ref_hz, T = 1.0 / f_ref, f0 = p.div_ratio * f_ref;
  std::vector<Src> src = make_sources(p, o.vbn_scale, f_ref);
  size_t n = 1;
  while (n < static_cast<size_t>(SETTLE_CYCLES + std::max(RECORD_CYCLES, JTF_CYCLES) + 4)) n <<= 1;
  double var = 0;
  for (Src& s : src) {
    s.seq = coloured(s.psd, n, f_ref, s.seed + 1000 * o.seed_offset);
    double v = std_dev(s.seq);
    var += v * v;
  }
  res.random = var > 0;
  if (!res.random) {                            // a noiseless run: no jitter to give
    res.cpu_s = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    return res;
  }
  res.names.clear();
  for (const Src& s : src) res.names.push_back(s.name);
  std::vector<const Src*> all;
  for (const Src& s : src) all.push_back(&s);

  // A: every source.
  Record a = run(p, o, all, {}, SETTLE_CYCLES, RECORD_CYCLES);
  if (!a.locked) {
    res.cpu_s = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
    return res;
  }
  res.locked = true;
  res.kp = a.gain_trk & 0xFF;
  res.ki_shift = (a.gain_trk >> 8) & 0xF;
  res.drops_a = a.drops;
  res.gear_min_a = a.gear_min;
  res.err_max_a_ps = a.err_max * 1e12;
  res.run_max_a = a.run_max;
  res.err_rms_ps = std_dev(a.err) * 1e12;
  Spectra pa = welch(a.x, {}, PSD_SEGMENT, f_ref);
  res.jitter_ps = std::sqrt(integrate(pa.f, pa.sxx, BAND_LO_HZ, BAND_HI_HZ)) * 1e12;
  res.psd_f = pa.f;
  res.psd_s2_hz = pa.sxx;

  // The DCO's transfer: its sources' summed open-loop phase against the output (1 - JTF in a
  // linear loop: the detector's error from REF's phase too).
  std::vector<double> dco_sum(n, 0.0);
  for (const Src& s : src)
    if (s.point == Point::DCO)
      for (size_t i = 0; i < n; ++i) dco_sum[i] += s.seq[i];
  std::vector<double> xd = open_dco(dco_sum, SETTLE_CYCLES, RECORD_CYCLES, T, f0);
  Spectra hd = welch(xd, a.x, JTF_SEGMENT, f_ref);
  Psd dco2 = transfer2(hd, hd.df * 0.999, f_ref / 2);

  // B: every source and a multi-tone stimulus on REF's phase: tones at whole bins of the
  // record, each sized from run A's output PSD near it for a signal-to-noise ratio of
  // TONE_SNR in its bin, so that the stimulus stays small where the loop does not track it.
  LogBins ab = log_bins(pa.f, BAND_LO_HZ, BAND_HI_HZ, 20);
  Psd s_a = table_psd(ab.centre, bin_mean(ab, pa.sxx));
  const double df_rec = f_ref / JTF_CYCLES;
  std::vector<int> tone_bin;
  std::vector<double> tone_amp, tone_ph;
  {
    std::mt19937_64 rng(201);
    std::uniform_real_distribution<double> u(0, 2 * PI);
    int nt = static_cast<int>(std::floor(std::log10(TONE_HI_HZ / TONE_LO_HZ) * TONES_A_DECADE)) + 1;
    for (int i = 0; i < nt; ++i) {
      double f = TONE_LO_HZ * std::pow(10.0, static_cast<double>(i) / TONES_A_DECADE);
      int m = static_cast<int>(std::lround(f / df_rec));
      if (!tone_bin.empty() && m <= tone_bin.back()) continue;
      tone_bin.push_back(m);
      // run A's density, Hann's noise bandwidth of 1.5 bins
      tone_amp.push_back(std::sqrt(2 * TONE_SNR * s_a(m * df_rec) * 1.5 * df_rec));
      tone_ph.push_back(u(rng));               // fixed phases (seed 201)
    }
  }
  // The detector sees each tone through 1 - JTF (the DCO's transfer): the tones together add
  // at most STIM_OF_ERR^2 of run A's detector error's variance, shared equally.
  std::vector<double> tone_snr;
  {
    double cap_var = std::pow(STIM_OF_ERR * res.err_rms_ps * 1e-12, 2) / tone_bin.size();
    for (size_t j = 0; j < tone_bin.size(); ++j) {
      double g = std::max(dco2(tone_bin[j] * df_rec), 1e-4);
      double cap = std::sqrt(2 * cap_var / g);
      double want = tone_amp[j];
      tone_amp[j] = std::min({want, cap, TONE_MAX_S});
      tone_snr.push_back(TONE_SNR * std::pow(tone_amp[j] / want, 2));
    }
  }
  std::vector<double> stim(n, 0.0);
  for (size_t i = 0; i < n; ++i) {
    long k = static_cast<long>(i) - SETTLE_CYCLES;  // whole cycles of each tone in the record
    for (size_t j = 0; j < tone_bin.size(); ++j)
      stim[i] += tone_amp[j] * std::cos(2 * PI * tone_bin[j] * k / JTF_CYCLES + tone_ph[j]);
  }
  std::vector<double> st(stim.begin() + SETTLE_CYCLES, stim.begin() + SETTLE_CYCLES + JTF_CYCLES);
  res.stim_rms_ps = std_dev(st) * 1e12;
  Record b = run(p, o, all, stim, SETTLE_CYCLES, JTF_CYCLES);
  if (!b.locked) throw std::runtime_error("noise run: run B did not lock where run A did");
  res.drops_b = b.drops;
  res.gear_min_b = b.gear_min;
  res.err_max_b_ps = b.err_max * 1e12;
  res.run_max_b = b.run_max;
  res.err_rms_b_ps = std_dev(b.err) * 1e12;
  // H at each tone: the output's DFT over the stimulus's, both Hann-windowed over the record
  std::vector<std::complex<double>> X(JTF_CYCLES), Y(JTF_CYCLES);
  for (int i = 0; i < JTF_CYCLES; ++i) {
    double w = 0.5 - 0.5 * std::cos(2 * PI * i / JTF_CYCLES);
    X[i] = st[i] * w;
    Y[i] = b.x[i] * w;
  }
  fft(X, false);
  fft(Y, false);
  std::vector<double> fc, h2raw, h2;
  for (size_t j = 0; j < tone_bin.size(); ++j) {
    fc.push_back(tone_bin[j] * df_rec);
    h2raw.push_back(std::norm(Y[tone_bin[j]] / X[tone_bin[j]]));
  }
  // |H|^2 smoothed over three neighbouring tones (a quarter of a decade), in dB
  for (size_t j = 0; j < fc.size(); ++j) {
    size_t a0 = j == 0 ? 0 : j - 1, a1 = std::min(fc.size() - 1, j + 1);
    double sdb = 0;
    for (size_t i = a0; i <= a1; ++i) sdb += db(h2raw[i]);
    h2.push_back(std::pow(10.0, sdb / (a1 - a0 + 1) / 10));
  }
  Psd jtf2 = table_psd(fc, h2);
  res.jtf_f_hz = fc;
  for (double g : h2) res.jtf_db.push_back(db(g));
  size_t ipk = std::max_element(h2.begin(), h2.end()) - h2.begin();
  res.jtf_peak_db = db(h2[ipk]);
  res.jtf_peak_mhz = fc[ipk] / 1e6;
  res.jtf_bw_mhz = NAN;
  for (size_t i = 1; i < h2.size(); ++i)
    if (h2[i] < 0.5) {
      double a0 = std::log(fc[i - 1]), a1 = std::log(fc[i]);
      double u = (db(0.5) - db(h2[i - 1])) / (db(h2[i]) - db(h2[i - 1]));
      res.jtf_bw_mhz = std::exp(a0 + u * (a1 - a0)) / 1e6;
      break;
    }
  if (o.verbose) {
    std::printf("# noise run at %s: tracking gear Kp %d/64 code, Ki 1/%d code; after lock the "
                "noise on, %d cycles settling, %d recorded (%.2f ms; run B %.2f ms)\n", p.corner.c_str(),
                res.kp, 1 << res.ki_shift, SETTLE_CYCLES, RECORD_CYCLES, RECORD_CYCLES * T * 1e3,
                JTF_CYCLES * T * 1e3);
    std::printf("# run A (every source): detector error %.3f ps rms, LOCK drops %d, lowest "
                "gear %d\n", res.err_rms_ps, a.drops, a.gear_min);
    std::printf("# run B (every source and %zu tones on REF's phase, %.3f ps rms in all, each "
                "%.0f dB over run A's output noise in its bin or less, so that the detector sees "
                "at most %.2f of its error in all): detector error %.3f ps rms, LOCK drops %d, "
                "lowest gear %d\n", tone_bin.size(), res.stim_rms_ps, db(TONE_SNR),
                STIM_OF_ERR, res.err_rms_b_ps, b.drops, b.gear_min);
    std::printf("# jitter transfer (REF's phase to the output's at each tone; smoothed over three "
                "tones):\n#   f_MHz  tone_ps  snr_dB  |H|_dB  smoothed  |1-H|_dB(run A)\n");
    for (size_t i = 0; i < fc.size(); ++i)
      std::printf("#   %7.4f  %7.4f  %6.1f  %+6.2f  %+6.2f  %+6.2f\n", fc[i] / 1e6,
                  tone_amp[i] * 1e12, db(tone_snr[i]), db(h2raw[i]), db(h2[i]), db(dco2(fc[i])));
  }

  // The split by source on run A's PSD bins.
  if (o.by_source) {
    std::vector<std::vector<double>> share;
    std::vector<double> rest = pa.sxx;
    for (const Src& s : src) {
      std::vector<double> xs;
      if (s.point == Point::DCO) {
        xs = open_dco(s.seq, SETTLE_CYCLES, RECORD_CYCLES, T, f0);
      } else {
        xs.assign(s.seq.begin() + SETTLE_CYCLES, s.seq.begin() + SETTLE_CYCLES + RECORD_CYCLES);
      }
      Spectra ss = welch(xs, {}, PSD_SEGMENT, f_ref);
      std::vector<double> sh(pa.f.size());
      for (size_t k = 0; k < sh.size(); ++k) {
        double g = s.point == Point::DCO ? dco2(pa.f[k]) : jtf2(pa.f[k]);
        sh[k] = g * ss.sxx[k];
        rest[k] -= sh[k];
      }
      res.jitter_by_ps.push_back(std::sqrt(integrate(pa.f, sh, BAND_LO_HZ, BAND_HI_HZ)) * 1e12);
      share.push_back(sh);
      res.share_s2_hz.push_back(sh);
    }
    double q = integrate(pa.f, rest, BAND_LO_HZ, BAND_HI_HZ);
    res.jitter_quant_ps = q > 0 ? std::sqrt(q) * 1e12 : 0;
    if (!o.csv.empty()) {
      std::ofstream f(o.csv);
      if (!f) throw std::runtime_error("noise run: can't write " + o.csv);
      // L(f) at the /1 output: S_phi / 2, S_phi = (2 pi f0)^2 S_x
      double k = std::pow(2 * PI * f0, 2) / 2;
      LogBins lb = log_bins(pa.f, 3e3, f_ref / 2, 10);
      f << "# phase noise at the /1 output by source, loop model noise run at corner " << p.corner
        << ", tracking gear Kp " << res.kp << "/64 code, Ki 1/" << (1 << res.ki_shift)
        << (o.vbn_scale != 1 ? ", VBN's PSDs x" + std::to_string(o.vbn_scale) : std::string())
        << " (model; estimates from the noise keys), L(f) in dBc/Hz; quantisation: the total less "
           "the sources' shares"
        << (a.drops > 0 ? " (with the excursions of " + std::to_string(a.drops) + " LOCK drops)"
                        : std::string())
        << "; jitter 10 kHz to 50 MHz " << res.jitter_ps << " ps\n";
      f << "offset_hz,total";
      for (const Src& s : src) f << "," << s.name;
      f << ",quantisation\n";
      auto tot = bin_mean(lb, pa.sxx);
      std::vector<std::vector<double>> bs;
      for (auto& sh : share) bs.push_back(bin_mean(lb, sh));
      auto rb = bin_mean(lb, rest);
      auto put = [&](double v) {
        if (v > 0) {
          char t[32];
          std::snprintf(t, sizeof t, ",%.2f", db(k * v));
          f << t;
        } else {
          f << ",nan";
        }
      };
      for (size_t i = 0; i < lb.centre.size(); ++i) {
        char t[32];
        std::snprintf(t, sizeof t, "%.6g", lb.centre[i]);
        f << t;
        put(tot[i]);
        for (auto& v : bs) put(v[i]);
        put(rb[i]);
        f << "\n";
      }
    }
  }

  // C: VBN's noise alone, counted from the switch-on.
  if (o.run_c) {
    std::vector<const Src*> vb;
    for (const Src& s : src)
      if (s.name == "vbn" || s.name == "iref") vb.push_back(&s);
    int nc = static_cast<int>(std::lround(VBN_HOLD_S / T));
    Record c = run(p, o, vb, {}, 0, nc);
    res.vbn_lock_drops = c.drops;
    res.vbn_gear_min = c.gear_min;
    res.vbn_phase_std_ps = std_dev(c.err) * 1e12;
    for (double e : c.err) res.vbn_phase_max_ps = std::max(res.vbn_phase_max_ps, std::fabs(e) * 1e12);
  }
  res.cpu_s = static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC;
  return res;
}
