// compare_sweep: the settle-mode measure (compare.h) against itself over many start errors
// (make model-compare-sweep; a sweep, not in CI).
//
//   compare_sweep PARAMS CYCLES
//
// From the tt-like state of the model's tests (band 65, MAN_FT 11.016, acquisition gear, lock
// count 16, 2999.975 MHz at the start codes, no drift) with start errors from 15 to 21 ps in
// 0.05 ps steps, CYCLES decisions each: the model on PARAMS against itself with its two flip
// points moved by -0.1, -0.05, 0, +0.05, +0.1 ps each (25 pairs, one of them unmoved), and
// against the model with the fine gain doubled and with the code lag one reference period
// longer. Prints, for each component and for model_err_pct, the largest figure of the moved
// flip points and the least of each fault over the starts, how many of the moved-flip
// comparisons exceed 5 and 20 %, and the starts where one exceeds 20 %.
#include <algorithm>
#include <cstdio>
#include <cstdlib>
#include <functional>
#include <map>
#include <string>

#include "compare.h"

int main(int argc, char** argv) {
  if (argc != 3) {
    std::fprintf(stderr, "usage: compare_sweep PARAMS CYCLES\n");
    return 1;
  }
  Params p;
  try {
    p = Params::load(argv[1], Params::Noise::ABSENT_OK, Params::Scope::STEP);
  } catch (const std::exception& e) {
    std::printf("# compare_sweep: parameters refused: %s\n", e.what());
    return 1;
  }
  const int cycles = std::atoi(argv[2]);
  Params gain = p, lag = p;
  gain.dco_ft_s2 *= 2;
  lag.dco_code_lag_s += 1e-8;
  std::map<std::string, double> self_max, gain_min, lag_min;
  std::map<std::string, int> over5, over20;
  int n = 0, starts = 0, unread = 0;
  std::map<std::string, std::string> bad_starts;   // component: the starts with a figure > 20 %
  auto keep = [](std::map<std::string, double>& m, const std::string& k, double v, bool most) {
    auto it = m.find(k);
    if (it == m.end()) m[k] = v;
    else it->second = most ? std::max(it->second, v) : std::min(it->second, v);
  };
  auto each = [](const Comparison& c, const std::function<void(const std::string&, double)>& f) {
    for (const auto& x : c.parts) f(x.first, x.second);
    f("model_err_pct", c.model_err_pct);
  };
  try {
    for (int i = 0; i <= 120; ++i) {
      CompareState s;
      s.mode = CompareState::Mode::SETTLE;
      s.band = 65;
      s.fine = 22561 / 2048.0;
      s.gear = 0;
      s.lock_cnt = 16;
      s.start_err_s = (15.0 + 0.05 * i) * 1e-12;
      s.f_start_hz = 2999.975e6;
      s.drift_hz_s = 0;
      s.cycles = cycles;
      ModelRun ref = run_model(p, s);
      ++starts;
      for (int a = -2; a <= 2; ++a)
        for (int b = -2; b <= 2; ++b) {
          Params q = p;
          q.pfd_flip_late_s += a * 0.05e-12;
          q.pfd_flip_early_s += b * 0.05e-12;
          Comparison c = compare_settle(run_model(q, s).err, ref.err);
          ++n;
          if (!c.ok()) {
            ++unread;
            std::printf("# start %.2f ps, flips %+.2f %+.2f ps: not measured: %s\n",
                        s.start_err_s * 1e12, a * 0.05, b * 0.05, c.why.c_str());
            continue;
          }
          each(c, [&](const std::string& k, double v) {
            keep(self_max, k, v, true);
            over5[k] += v > 5;
            over20[k] += v > 20;
            char st[16];
            std::snprintf(st, sizeof st, " %.2f", s.start_err_s * 1e12);
            std::string& l = bad_starts[k];
            if (v > 20 && (l.size() < 6 || l.compare(l.size() - 6, 6, st) != 0)) l += st;
          });
        }
      for (int f = 0; f < 2; ++f) {
        Comparison c = compare_settle(run_model(f ? lag : gain, s).err, ref.err);
        if (!c.ok()) {
          ++unread;
          std::printf("# start %.2f ps, %s: not measured: %s\n", s.start_err_s * 1e12,
                      f ? "latency +1 cycle" : "gain x2", c.why.c_str());
          continue;
        }
        each(c, [&](const std::string& k, double v) { keep(f ? lag_min : gain_min, k, v, false); });
      }
    }
  } catch (const std::exception& e) {
    std::printf("# compare_sweep: %s\n", e.what());
    return 1;
  }
  std::printf("# %d starts from 15 to 21 ps, %d cycles; %d comparisons with the flip points "
              "moved, %d not measured\n", starts, cycles, n, unread);
  std::printf("# %-18s %10s %8s %8s %12s %14s\n", "component", "flips max", ">5 %", ">20 %",
              "gain x2 min", "latency+1 min");
  for (const auto& kv : self_max)
    std::printf("# %-18s %10.2f %8d %8d %12.2f %14.2f\n", kv.first.c_str(), kv.second,
                over5[kv.first], over20[kv.first], gain_min[kv.first], lag_min[kv.first]);
  for (const auto& kv : bad_starts)
    if (!kv.second.empty())
      std::printf("# %s over 20 %% from the starts (ps):%s\n", kv.first.c_str(),
                  kv.second.c_str());
  return unread ? 1 : 0;
}
