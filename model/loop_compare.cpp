// loop_compare: the loop model from the transistor loop's state against the transistor run.
//
//   loop_compare PARAMS STATE TRAJ [OUT_CSV]
//
// PARAMS  the corner's block measurements (params.h), loaded with Scope::STEP: the noise keys
//         and those of the start-up kick, the band step's recovery and the EN step may be
//         absent, and are not used.
// STATE   the transistor loop's state at release (compare.h, CompareState).
// TRAJ    the transistor run: settle "cycle,err_s", ten "cycle,err_s,held_err_s" (s).
// OUT_CSV optional: the two sides per cycle (settle "cycle,model_err_s,transistor_err_s"; ten
//         also the held runs).
// Prints "name = value" lines (law_start_err_khz, each component of the measure in %, and
// model_err_pct, compare.h) and the features as '#' lines; exit 0. When the model can't run as
// stated (CB changes, the logic fails) or a feature can't be read on either side, it prints the
// reason as a '#' line and no model_err_pct, and exits 1; a usage error exits 2.
#include <cmath>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <stdexcept>
#include <string>

#include "compare.h"
#include "params.h"

int main(int argc, char** argv) {
  if (argc != 4 && argc != 5) {
    std::fprintf(stderr, "usage: loop_compare PARAMS STATE TRAJ [OUT_CSV]\n");
    return 2;
  }
  std::clock_t c0 = std::clock();
  try {
    Params p = Params::load(argv[1], Params::Noise::ABSENT_OK, Params::Scope::STEP);
    CompareState s = CompareState::load(argv[2]);
    Trajectory t = Trajectory::load(argv[3], s.mode, s.cycles);
    const bool ten = s.mode == CompareState::Mode::TEN;
    std::printf("# corner %s, %s mode: band %d, fine %.5f, gear %d, lock count %d, start %.3f "
                "ps, %.4f MHz, drift %.1f kHz/us, %d cycles\n", p.corner.c_str(),
                ten ? "ten" : "settle", s.band, s.fine, s.gear, s.lock_cnt, s.start_err_s * 1e12,
                s.f_start_hz / 1e6, s.drift_hz_s / 1e9, s.cycles);
    // the two sides start from the same state: the transistors' first decision is the state's;
    // the held-code run's FB at that REF edge within HELD_START_S of it (its REF sits elsewhere,
    // and REF's place moves FB's edge through the shared supply and the detector's kickback:
    // 70 to 100 fs at slow)
    constexpr double HELD_START_S = 0.5e-12;
    if (std::fabs(t.err[0] - s.start_err_s) > 0.01e-12 ||
        (ten && std::fabs(t.held[0] - s.start_err_s) > HELD_START_S)) {
      std::printf("# the trajectory's cycle 0 (%.4f ps, held %.4f ps) is not the state's "
                  "start_err_s (%.4f ps): not the same run; no model_err_pct\n", t.err[0] * 1e12,
                  ten ? t.held[0] * 1e12 : 0.0, s.start_err_s * 1e12);
      return 1;
    }
    ModelRun m = run_model(p, s);
    std::printf("# model: idle fine count %d, the law's %.4f MHz there; offset to the measured "
                "start %+.1f kHz; FB moved %.2f ps to the start\n", m.n_ft0, m.law_hz / 1e6,
                m.offset_hz / 1e3, -m.place_s * 1e12);
    // the law's own error at the start codes (N14), beside the comparison
    std::printf("law_start_err_khz = %.3f\n", (m.law_hz - s.f_start_hz) / 1e3);
    if (argc == 5) {
      std::ofstream out(argv[4]);
      if (!out) {
        std::printf("# can't write %s; no model_err_pct\n", argv[4]);
        return 1;
      }
      out << (ten ? "cycle,model_err_s,model_held_err_s,transistor_err_s,transistor_held_err_s\n"
                  : "cycle,model_err_s,transistor_err_s\n");
      char b[200];
      for (int k = 0; k < s.cycles; ++k) {
        if (ten)
          std::snprintf(b, sizeof b, "%d,%.6e,%.6e,%.6e,%.6e\n", k, m.err[k], m.held[k], t.err[k],
                        t.held[k]);
        else
          std::snprintf(b, sizeof b, "%d,%.6e,%.6e\n", k, m.err[k], t.err[k]);
        out << b;
      }
    }
    Comparison c = ten ? compare_ten(m.err, m.held, t.err, t.held) : compare_settle(m.err, t.err);
    for (const auto& n : c.notes) std::printf("# %s\n", n.c_str());
    std::printf("# cpu %.3f s\n", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
    if (!c.ok()) {
      std::printf("# not measured: %s; no model_err_pct\n", c.why.c_str());
      return 1;
    }
    for (const auto& part : c.parts) std::printf("%s = %.2f\n", part.first.c_str(), part.second);
    std::printf("model_err_pct = %.2f\n", c.model_err_pct);
    return 0;
  } catch (const std::exception& e) {
    std::printf("# %s; no model_err_pct\n", e.what());
    return 1;
  }
}
