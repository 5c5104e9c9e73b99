// noise.h: spectra, coloured sequences and spectral estimates for the loop model's noise run.
//
// Every density is one-sided (per Hz, 0 to fs/2), as the noise keys of params.h.
#pragma once
#include <complex>
#include <cstdint>
#include <functional>
#include <vector>

using Psd = std::function<double(double)>;   // one-sided density at f (Hz)

// A density given as a table at rising frequencies, read by log-log interpolation; below the
// table it follows the first segment's slope (a flicker goes on down to the record's lowest
// frequency), above it holds the last value. A zero at either end of a segment reads linearly.
Psd table_psd(const std::vector<double>& f, const std::vector<double>& s);

// In-place radix-2 FFT (size a power of two); inverse without the 1/n.
void fft(std::vector<std::complex<double>>& a, bool inverse);

// n samples (a power of two) at rate fs of a real Gaussian sequence whose one-sided density is
// psd: white Gaussian noise shaped in the frequency domain, bin m holding n fs psd(m fs / n) / 2
// on average, the mean (bin 0) zero; seeded, so the same seed gives the same sequence.
std::vector<double> coloured(const Psd& psd, size_t n, double fs, uint64_t seed);

// Welch estimates over x (and y): Hann windows of `seg` samples (a power of two), overlapping by
// half, each segment's mean removed; one-sided, bins k = 1 .. seg/2 at k fs / seg.
struct Spectra {
  double df = 0;
  int segments = 0;
  std::vector<double> f;                     // bin frequencies
  std::vector<double> sxx, syy;              // auto densities
  std::vector<std::complex<double>> sxy;     // cross density, conj(X) Y
};
Spectra welch(const std::vector<double>& x, const std::vector<double>& y, size_t seg, double fs);

// The integral of density s (bins f) from f1 to f2 (trapezoids, linear at the ends).
double integrate(const std::vector<double>& f, const std::vector<double>& s, double f1, double f2);

// Log-spaced bins: edges from f_lo to f_hi, per_decade a decade; bin_of[k] for each Welch bin
// (or -1 outside), centres geometric.
struct LogBins {
  std::vector<double> centre;
  std::vector<int> bin_of;
  int count(int b) const;
};
LogBins log_bins(const std::vector<double>& f, double f_lo, double f_hi, int per_decade);
std::vector<double> bin_mean(const LogBins& b, const std::vector<double>& v);
std::vector<std::complex<double>> bin_mean(const LogBins& b,
                                           const std::vector<std::complex<double>>& v);
