// noise.cpp: spectra, coloured sequences and spectral estimates (noise.h).
#include "noise.h"

#include <cmath>
#include <random>
#include <stdexcept>

namespace {
constexpr double PI = 3.14159265358979323846;

bool power_of_two(size_t n) { return n >= 2 && (n & (n - 1)) == 0; }
}  // namespace

Psd table_psd(const std::vector<double>& f, const std::vector<double>& s) {
  if (f.size() < 2 || f.size() != s.size()) throw std::runtime_error("table_psd: bad table");
  return [f, s](double x) {
    size_t n = f.size();
    size_t i;                                   // segment i .. i+1 used
    if (x >= f[n - 1]) return s[n - 1];
    if (x <= f[0]) i = 0;
    else {
      i = 0;
      while (i + 2 < n && f[i + 1] < x) ++i;
    }
    double f0 = f[i], f1 = f[i + 1], s0 = s[i], s1 = s[i + 1];
    if (s0 <= 0 || s1 <= 0) {                   // a zero: linear, never below zero
      double v = s0 + (s1 - s0) * (x - f0) / (f1 - f0);
      return v > 0 ? v : 0.0;
    }
    double a = std::log(s1 / s0) / std::log(f1 / f0);
    return s0 * std::pow(x / f0, a);
  };
}

void fft(std::vector<std::complex<double>>& a, bool inverse) {
  size_t n = a.size();
  if (!power_of_two(n)) throw std::runtime_error("fft: size is not a power of two");
  for (size_t i = 1, j = 0; i < n; ++i) {
    size_t bit = n >> 1;
    for (; j & bit; bit >>= 1) j ^= bit;
    j ^= bit;
    if (i < j) std::swap(a[i], a[j]);
  }
  for (size_t len = 2; len <= n; len <<= 1) {
    double ang = 2 * PI / len * (inverse ? 1 : -1);
    std::complex<double> wl(std::cos(ang), std::sin(ang));
    for (size_t i = 0; i < n; i += len) {
      std::complex<double> w(1);
      for (size_t k = 0; k < len / 2; ++k) {
        std::complex<double> u = a[i + k], v = a[i + k + len / 2] * w;
        a[i + k] = u + v;
        a[i + k + len / 2] = u - v;
        w *= wl;
      }
    }
  }
}

std::vector<double> coloured(const Psd& psd, size_t n, double fs, uint64_t seed) {
  if (!power_of_two(n)) throw std::runtime_error("coloured: length is not a power of two");
  std::mt19937_64 rng(seed);
  std::normal_distribution<double> g(0.0, 1.0);
  std::vector<std::complex<double>> X(n, 0.0);
  for (size_t m = 1; m <= n / 2; ++m) {
    double s = psd(m * fs / n);
    if (s < 0 || !std::isfinite(s)) throw std::runtime_error("coloured: density not >= 0");
    double a = std::sqrt(n * fs * s / 2);       // E|X_m|^2 = n fs S / 2
    if (m == n / 2) {
      X[m] = a * g(rng);
    } else {
      X[m] = a * std::complex<double>(g(rng), g(rng)) / std::sqrt(2.0);
      X[n - m] = std::conj(X[m]);
    }
  }
  fft(X, true);
  std::vector<double> x(n);
  for (size_t i = 0; i < n; ++i) x[i] = X[i].real() / n;
  return x;
}

Spectra welch(const std::vector<double>& x, const std::vector<double>& y, size_t seg, double fs) {
  if (!power_of_two(seg) || x.size() < seg || (!y.empty() && y.size() != x.size()))
    throw std::runtime_error("welch: record shorter than a segment, or lengths differ");
  Spectra r;
  r.df = fs / seg;
  size_t nb = seg / 2;
  r.f.resize(nb);
  for (size_t k = 1; k <= nb; ++k) r.f[k - 1] = k * r.df;
  r.sxx.assign(nb, 0);
  r.syy.assign(nb, 0);
  r.sxy.assign(nb, 0);
  std::vector<double> w(seg);
  double w2 = 0;
  for (size_t i = 0; i < seg; ++i) {
    w[i] = 0.5 - 0.5 * std::cos(2 * PI * i / seg);
    w2 += w[i] * w[i];
  }
  std::vector<std::complex<double>> X(seg), Y(seg);
  for (size_t at = 0; at + seg <= x.size(); at += seg / 2) {
    double mx = 0, my = 0;
    for (size_t i = 0; i < seg; ++i) {
      mx += x[at + i];
      if (!y.empty()) my += y[at + i];
    }
    mx /= seg;
    my /= seg;
    for (size_t i = 0; i < seg; ++i) {
      X[i] = (x[at + i] - mx) * w[i];
      Y[i] = y.empty() ? 0.0 : (y[at + i] - my) * w[i];
    }
    fft(X, false);
    if (!y.empty()) fft(Y, false);
    for (size_t k = 1; k <= nb; ++k) {
      double c = (k == nb ? 1.0 : 2.0) / (fs * w2);   // one-sided; Nyquist once
      r.sxx[k - 1] += c * std::norm(X[k]);
      r.syy[k - 1] += c * std::norm(Y[k]);
      r.sxy[k - 1] += c * std::conj(X[k]) * Y[k];
    }
    ++r.segments;
  }
  for (size_t k = 0; k < nb; ++k) {
    r.sxx[k] /= r.segments;
    r.syy[k] /= r.segments;
    r.sxy[k] /= static_cast<double>(r.segments);
  }
  return r;
}

double integrate(const std::vector<double>& f, const std::vector<double>& s, double f1, double f2) {
  auto at = [&](double x) {                     // linear between bins
    if (x <= f.front()) return s.front();
    if (x >= f.back()) return s.back();
    size_t i = 0;
    while (f[i + 1] < x) ++i;
    return s[i] + (s[i + 1] - s[i]) * (x - f[i]) / (f[i + 1] - f[i]);
  };
  if (f1 < f.front() * 0.999 || f2 > f.back() * 1.001)
    throw std::runtime_error("integrate: band outside the spectrum");
  double sum = 0, xa = f1, va = at(f1);
  for (size_t i = 0; i < f.size(); ++i) {
    if (f[i] <= f1) continue;
    if (f[i] >= f2) break;
    sum += 0.5 * (va + s[i]) * (f[i] - xa);
    xa = f[i];
    va = s[i];
  }
  sum += 0.5 * (va + at(f2)) * (f2 - xa);
  return sum;
}

int LogBins::count(int b) const {
  int n = 0;
  for (int k : bin_of) n += k == b;
  return n;
}

LogBins log_bins(const std::vector<double>& f, double f_lo, double f_hi, int per_decade) {
  LogBins r;
  int nb = static_cast<int>(std::ceil(std::log10(f_hi / f_lo) * per_decade - 1e-9));
  r.bin_of.assign(f.size(), -1);
  std::vector<int> used(nb, 0);
  for (size_t k = 0; k < f.size(); ++k) {
    if (f[k] < f_lo || f[k] > f_hi * (1 + 1e-12)) continue;
    int b = std::min(nb - 1, static_cast<int>(std::floor(std::log10(f[k] / f_lo) * per_decade)));
    r.bin_of[k] = b;
    used[b] = 1;
  }
  // bins holding no Welch bin are dropped (numbered anew)
  std::vector<int> map(nb, -1);
  for (int b = 0; b < nb; ++b)
    if (used[b]) {
      map[b] = static_cast<int>(r.centre.size());
      r.centre.push_back(0);
    }
  std::vector<double> lsum(r.centre.size(), 0);
  std::vector<int> cnt(r.centre.size(), 0);
  for (size_t k = 0; k < f.size(); ++k)
    if (r.bin_of[k] >= 0) {
      r.bin_of[k] = map[r.bin_of[k]];
      lsum[r.bin_of[k]] += std::log(f[k]);
      ++cnt[r.bin_of[k]];
    }
  for (size_t b = 0; b < r.centre.size(); ++b) r.centre[b] = std::exp(lsum[b] / cnt[b]);
  return r;
}

std::vector<double> bin_mean(const LogBins& b, const std::vector<double>& v) {
  std::vector<double> s(b.centre.size(), 0);
  std::vector<int> n(b.centre.size(), 0);
  for (size_t k = 0; k < v.size(); ++k)
    if (b.bin_of[k] >= 0) {
      s[b.bin_of[k]] += v[k];
      ++n[b.bin_of[k]];
    }
  for (size_t i = 0; i < s.size(); ++i) s[i] /= n[i];
  return s;
}

std::vector<std::complex<double>> bin_mean(const LogBins& b,
                                           const std::vector<std::complex<double>>& v) {
  std::vector<std::complex<double>> s(b.centre.size(), 0);
  std::vector<int> n(b.centre.size(), 0);
  for (size_t k = 0; k < v.size(); ++k)
    if (b.bin_of[k] >= 0) {
      s[b.bin_of[k]] += v[k];
      ++n[b.bin_of[k]];
    }
  for (size_t i = 0; i < s.size(); ++i) s[i] /= static_cast<double>(n[i]);
  return s;
}
