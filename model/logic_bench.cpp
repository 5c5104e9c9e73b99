// logic_bench: the logic's self-checking bench, its loops closed around the loop model.
//
//   logic_bench [DIR]
//
// DIR (default tests/cases/model) holds the measured laws tt.params, slow.params and
// fast.params (params.h). Every case runs the Verilated pll_ctrl in the loop model (loop.h) and
// checks it against known answers: the band that holds 3.0 GHz on the law, the size of a step,
// the PI step sizes from the gain registers, the register table (rtl/registers.sv).
//
//   registers        every register's reset value, write and read-back (0xD GAIN_STEP among
//                    them, STATUS and FINE read-only, WIDTH from the second edge), STATUS
//                    fields against the outputs every cycle of a start
//   cold_tt/slow/fast  cold start from reset with the default registers: search, restart,
//                    acquisition, gears, LOCK in tracking with the phase held within 60 us
//   band_edge        3.0 GHz half a band step either side of a band's middle (tt)
//   overlap_min      3.0 GHz in the middle of a 4-code overlap: the tt law with dco_ft_s2 scaled
//                    so that the two bands nearest 3.0 GHz overlap by 4 fine codes (R8)
//   cal_fail_top, cal_fail_bottom  the law moved past either end: CAL_FAIL, codes at that end,
//                    LOCK never 1
//   lol_relock_tt/slow/fast  in lock, a step of 4 fine codes (relock in place) and a step
//                    past the fine range (walk to the next band first, R6): LOCK back, no new
//                    search
//   temp_ramp_tt/slow/fast  a slow fall of frequency across three bands and back with LOCK held
//                    (R6): each drift step in the step gear, then settling, for its hold-off;
//                    each drift step's largest phase error (<= 20 ps) and LOCK; learned width
//   temp_ramp_msb_tt/slow/fast  the same with 3.0 GHz moved to band 64's middle: the first step
//                    down and the last step up cross the coarse bank's MSB, its largest recovery
//                    transient (N15)
//   freq_ramp_tt/slow/fast  a slow frequency ramp of 6 fine codes up and back in tracking,
//                    LOCK held, the integral following it (R2)
//   reset_search     reset in the middle of the search: reset values, then a clean start
//   decision_edge    the detector's latch turning at every capture instant (R7), in acquisition
//                    and with the gear forced to tracking: the integral and FT count follow the
//                    captured decisions with the gain registers' PI steps every cycle
//   decision_edge_lock  no LOCK claimed on those decisions (acquisition burst)
//   search_range     targets across the range: the search ends within one band of the best (R9)
//   settle_l7        with the start-up settling (L7) the search picks the band it picks without
//
// The cases after a start in lock (lol_relock, temp_ramp, freq_ramp) reach lock the way the
// transistor loop bench does (architecture, "Benches and figures"): manual start (no search) at
// the band and fine code the law gives for 3.0 GHz, restart disabled, the divider released while
// idle and the start written once FB is within 30 ps of REF; then the registers go back to their
// reset values, so the logic runs as it does after a cold start.
//
// Prints each case's progress ("case NAME: ..."), every failed check as "FAIL NAME: ..." (or
// "MISS NAME: ..." in a case listed in tests/cases/model/misses, with its reason), then failures
// (every failed check outside the listed cases, and every listed case that no longer fails),
// listed_misses, cases and the CPU seconds. Exits 0 when it ran to the end
// (failures or not), 1 when a parameter file is missing or refused, 2 when a case stops on an
// error; a crash ends it with a signal.
#include <algorithm>
#include <cmath>
#include <cstdarg>
#include <cstdio>
#include <ctime>
#include <fstream>
#include <functional>
#include <map>
#include <stdexcept>
#include <string>
#include <vector>

#include "coldstart.h"
#include "loop.h"
#include "params.h"

namespace {

constexpr double F_TARGET = 3.0e9;
constexpr double T_REF = 10e-9;
constexpr const char* MISSES = "tests/cases/model/misses";
constexpr double LOCK_LIMIT_S = 60e-6;     // specification: cold start locks within 60 us
constexpr int ST_IDLE = 0, ST_SETTLE = 1, ST_SEARCH = 2, ST_RESTART = 3, ST_RUN = 4, ST_FAIL = 5;
constexpr int A_CTRL = 0x0, A_MAN_CB = 0x1, A_MAN_FT = 0x2, A_SETTLE = 0x3, A_LOCK_CNT = 0x7,
              A_WIDTH = 0xC, A_STATUS = 0xE, A_FINE = 0xF;
constexpr int CTRL_EN = 1, CTRL_MANUAL = 2, CTRL_RESTART_DIS = 8;
constexpr int INT_LO = 3, INT_HI = 29;      // the integral's clamps (pll_lf)

// A walk (rtl/sequencer.sv, RUN's pin rule) or a drift step: the band moves by one between two
// cycles in RUN; a walk keeps RUN and the divider running.
bool band_step_in_run(const std::vector<Cycle>& c, size_t i) {
  return i > 0 && c[i].state == ST_RUN && c[i - 1].state == ST_RUN &&
         std::abs(c[i].cb - c[i - 1].cb) == 1;
}

// ---- checks --------------------------------------------------------------------------------
int g_failures = 0, g_cases = 0;
std::string g_case;

void say(const char* fmt, ...) {
  va_list a;
  va_start(a, fmt);
  std::printf("case %s: ", g_case.c_str());
  std::vprintf(fmt, a);
  std::printf("\n");
  va_end(a);
  std::fflush(stdout);
}

// Listed misses (tests/cases/model/misses, "<case> <reason>" a line): a failed check of a
// listed case prints as "MISS NAME: ..." and counts in listed_misses, not in failures; a listed
// case none of whose checks fails is itself a failure (the list must be kept true).
std::map<std::string, std::string> g_misses;
std::map<std::string, int> g_case_fails;
int g_listed = 0;

void failed_check(int n, const std::string& line) {
  g_case_fails[g_case] += n;
  auto m = g_misses.find(g_case);
  if (m != g_misses.end()) {
    g_listed += n;
    std::printf("MISS %s: %s (listed: %s)\n", g_case.c_str(), line.c_str(), m->second.c_str());
  } else {
    g_failures += n;
    std::printf("FAIL %s: %s\n", g_case.c_str(), line.c_str());
  }
  std::fflush(stdout);
}

// One check: prints what it saw; a failed one also as "FAIL NAME: what, expected ..., got ...".
bool check(bool ok, const std::string& what, const std::string& expected, const std::string& got) {
  if (ok) {
    say("ok   %s: %s", what.c_str(), got.c_str());
  } else {
    failed_check(1, what + ": expected " + expected + ", got " + got);
  }
  return ok;
}

// Checks that can't run (no start for them) count as failed, each.
void not_run(int n, const std::string& why) {
  failed_check(n, std::to_string(n) + " checks not run: " + why);
}

std::string fmt(const char* f, ...) {
  char b[512];
  va_list a;
  va_start(a, f);
  std::vsnprintf(b, sizeof b, f, a);
  va_end(a);
  return b;
}

void begin_case(const std::string& name, const std::string& what) {
  g_case = name;
  ++g_cases;
  say("%s", what.c_str());
}

// ---- the law ---------------------------------------------------------------------------------
// The law with an offset: f = 1/sqrt(inv_f2) + off.
double f_at(const Params& p, double off, int cb, double code) {
  return 1.0 / std::sqrt(p.inv_f2(cb, 0) + p.dco_ft_s2 * code) + off;
}
// Fine code (fractional) of band cb at which the law gives F_TARGET.
double code_for(const Params& p, double off, int cb) {
  double f = F_TARGET - off;
  return (1.0 / (f * f) - p.inv_f2(cb, 0)) / p.dco_ft_s2;
}
// The best band: F_TARGET nearest its mid-scale (16), as the search's count measures it.
int best_band(const Params& p, double off) {
  int best = 0;
  for (int b = 1; b < 128; ++b)
    if (std::fabs(f_at(p, off, b, 16) - F_TARGET) < std::fabs(f_at(p, off, best, 16) - F_TARGET))
      best = b;
  return best;
}
// F_TARGET inside the integral's reach in band cb.
bool band_holds(const Params& p, double off, int cb) {
  double c = code_for(p, off, cb);
  return c > INT_LO && c < INT_HI;
}
// Band step and fine step (Hz) at band b.
double band_step(const Params& p, int b) { return p.f_hz(b, 16) - p.f_hz(b + 1, 16); }
double fine_step(const Params& p, int b) { return p.f_hz(b, 16) - p.f_hz(b, 17); }

// ---- traces ----------------------------------------------------------------------------------
// State, gear, LOCK or band changes from cycle i0 on, at most n lines.
void trace_changes(const std::vector<Cycle>& cy, size_t i0, int n) {
  int shown = 0;
  for (size_t i = std::max<size_t>(i0, 1); i < cy.size() && shown < n; ++i) {
    const Cycle &a = cy[i - 1], &c = cy[i];
    if (c.state == a.state && c.gear == a.gear && c.lock == a.lock && c.cb == a.cb &&
        c.cal_fail == a.cal_fail)
      continue;
    std::printf("case %s: trace %8.3f us  STATE %d  gear %d  LOCK %d  CB %3d  FT %2d  FB-REF %8.1f ps\n",
                g_case.c_str(), c.t * 1e6, c.state, c.gear, c.lock, c.cb, c.n_ft, c.err_s * 1e12);
    ++shown;
  }
}
// Phase error and FT count every `every` cycles over [t0, t1].
void trace_phase(const std::vector<Cycle>& cy, double t0, double t1, int every) {
  int k = 0;
  for (const Cycle& c : cy) {
    if (c.t < t0 || c.t > t1) continue;
    if (k++ % every) continue;
    std::printf("case %s: phase %8.3f us  STATE %d  gear %d  FB-REF %8.1f ps  decision %+d  FT %2d  f %.4f MHz\n",
                g_case.c_str(), c.t * 1e6, c.state, c.gear, c.err_s * 1e12, c.captured, c.n_ft,
                c.f_hz / 1e6);
  }
}

// ---- runs ------------------------------------------------------------------------------------
LoopOptions opts(double off, uint32_t seed) {
  LoopOptions o;
  o.f_offset_hz = off;
  o.seed = seed;
  return o;
}

// The first search's result: the band at the first RESTART or FAIL after a SEARCH.
int first_search_band(const std::vector<Cycle>& cy, size_t i0 = 0) {
  bool searching = false;
  for (size_t i = i0; i < cy.size(); ++i) {
    if (cy[i].state == ST_SEARCH) searching = true;
    else if (searching) return cy[i].cb;
  }
  return -1;
}

// A cold start from reset (default registers) judged against the law; `name` is the case.
void cold_case(const Params& p, double off, uint32_t seed, const std::string& label) {
  Loop L(p, opts(off, seed));
  int best = best_band(p, off);
  std::string codes;  // where 3.0 GHz sits in the bands around the best
  for (int k = std::max(best - 1, 0); k <= std::min(best + 1, 127); ++k)
    codes += fmt("%s%d at code %.1f", codes.empty() ? "" : ", ", k, code_for(p, off, k));
  say("%s: law %.4f to %.4f GHz; 3.0 GHz nearest the middle of band %d; band %s",
      label.c_str(), f_at(p, off, 127, 32) / 1e9, f_at(p, off, 0, 0) / 1e9, best, codes.c_str());
  ColdStart r = cold_start(L, LOCK_LIMIT_S + HOLD_S);
  const auto& cy = L.cycles();
  int sb = first_search_band(cy);
  check(sb >= 0 && std::abs(sb - best) <= 1, label + ": search's band within one of the best",
        fmt("%d +-1", best), fmt("%d", sb));
  // Divider released after the search, gears in order after the last release.
  size_t i_rel = 0;
  bool restarted = false;
  for (size_t i = 1; i < cy.size(); ++i)
    if (cy[i].rstb && !cy[i - 1].rstb && cy[i - 1].state != ST_IDLE) {
      restarted = true;
      i_rel = i;
    }
  check(restarted, label + ": divider released after the search", "RSTB rising after SEARCH",
        restarted ? fmt("last at %.3f us, restarts %d", cy[i_rel].t * 1e6, r.restarts) : "none");
  int g_seen = 0;  // bit k: gear k seen in order
  for (size_t i = i_rel; i < cy.size(); ++i) {
    int g = cy[i].gear;
    if (g == 0 && g_seen == 0) g_seen = 1;
    if (g == 1 && g_seen == 1) g_seen = 3;
    if (g == 2 && g_seen == 3) g_seen = 7;
  }
  check(g_seen == 7, label + ": gears after the last release", "0, 1, 2 in order",
        g_seen == 7 ? "0, 1, 2" : g_seen == 3 ? "0, 1" : g_seen == 1 ? "0" : "none");
  check(r.locked && r.lock_s <= LOCK_LIMIT_S,
        label + ": LOCK in tracking, phase held 10 us within 20 ps",
        "from <= 60 us", r.locked ? fmt("from %.2f us (LOCK at %.2f us, held %.1f ps)",
                                        r.lock_s * 1e6, r.lock_flag_s * 1e6,
                                        r.hold_max_err_s * 1e12)
                                  : fmt("no lock by %.0f us", (LOCK_LIMIT_S + HOLD_S) * 1e6));
  std::string holders;
  for (int b = 0; b < 128; ++b)
    if (band_holds(p, off, b)) holders += fmt("%s%d", holders.empty() ? "" : " or ", b);
  if (holders.empty()) holders = "a band (none holds it inside the integral's clamps)";
  check(r.locked && band_holds(p, off, r.band), label + ": band at lock holds 3.0 GHz", holders,
        r.locked ? fmt("%d (code %.1f)", r.band, code_for(p, off, r.band)) : "no lock");
  check(!r.cal_fail, label + ": CAL_FAIL", "0", r.cal_fail ? "1" : "0");
  say("%s: search ends at %.2f us; FB-REF at the first edge after the last release %.1f ps; "
      "searches %d, restarts %d", label.c_str(), r.search_end_s * 1e6, r.release_err_s * 1e12,
      r.searches, r.restarts);
  if (!r.locked) {
    trace_changes(cy, 0, 40);
    // The first acquisition, every 16 cycles: the restart's phase and the integral's swing.
    double t0 = -1;
    for (const Cycle& c : cy)
      if (c.state == ST_RUN) { t0 = c.t; break; }
    if (t0 > 0) trace_phase(cy, t0 - 2 * T_REF, t0 + 8e-6, 32);
  }
}

// Runs cycle by cycle until `done` (checked at each REFB rise) or t_end; true if done.
bool run_until_cond(Loop& L, double t_end, const std::function<bool(const Cycle&)>& done) {
  while (L.t() < t_end) {
    L.run_cycles(1);
    if (!L.cycles().empty() && done(L.cycles().back())) return true;
  }
  return false;
}

// Start in lock the way the transistor loop bench does (header). Returns the band, or -1.
int hand_lock(Loop& L, const Params& p, double off) {
  L.run_until(60e-9);  // the reset synchroniser released
  int b = 0;
  for (int k = 1; k < 128; ++k)
    if (std::fabs(code_for(p, off, k) - 16) < std::fabs(code_for(p, off, b) - 16)) b = k;
  double c = code_for(p, off, b);
  auto ft_word = [](double code) { return static_cast<int>(std::lround(code * 2048)) & 0xFFFF; };
  L.write(A_CTRL, CTRL_RESTART_DIS);  // idle, divider released
  L.write(A_MAN_CB, b);
  L.write(A_SETTLE, 0);
  int side = 0;
  bool near = false;
  double t_end = L.t() + 60e-6;
  while (L.t() < t_end && !near) {
    L.run_cycles(1);
    const Cycle& cy = L.cycles().back();
    if (std::isnan(cy.err_s) || L.writes_pending()) continue;
    double e = cy.err_s;
    if (std::fabs(e) <= 30e-12) {
      near = true;
    } else if ((e > 0 ? 1 : -1) != side) {  // FB late: run fast (fewer codes), early: slow
      side = e > 0 ? 1 : -1;
      L.write(A_MAN_FT, ft_word(c - 3.0 * side));
    }
  }
  if (!near) {
    say("hand start: FB never within 30 ps of REF while idle");
    return -1;
  }
  double e0 = L.cycles().back().err_s;
  L.write(A_MAN_FT, ft_word(c));
  L.write(A_CTRL, CTRL_EN | CTRL_MANUAL | CTRL_RESTART_DIS);
  bool ok = run_until_cond(L, L.t() + 60e-6, [](const Cycle& cy) { return cy.lock && cy.gear == 2; });
  if (!ok) {
    say("hand start at band %d code %.2f from %.1f ps: no LOCK in tracking within 60 us", b, c,
        e0 * 1e12);
    trace_changes(L.cycles(), 0, 30);
    return -1;
  }
  L.write(A_CTRL, CTRL_EN);  // the reset values again
  L.write(A_SETTLE, 768);
  L.run_cycles(4);
  say("hand start at band %d code %.2f from %.1f ps: LOCK in tracking at %.2f us, WIDTH %.2f "
      "codes (the law's band step %.2f; the learn before LOCK leaves the reset 13.50 where the "
      "neighbour band can't hold 3.0 GHz)", b, c, e0 * 1e12, L.t() * 1e6,
      L.read(A_WIDTH) / 2048.0, band_step(p, b) / fine_step(p, b));
  return b;
}

double fine_codes(int fine_word) { return fine_word / 2048.0; }

// ---- cases -----------------------------------------------------------------------------------

void case_registers(const Params& p) {
  begin_case("registers", "reset values, write and read-back, read-only STATUS and FINE, "
                          "WIDTH's timing, STATUS fields every cycle of a start (tt)");
  const int reset_val[16] = {0x0001, 64,     0x8000, 768,    0x04C0, 0x0720, 0x0909, 256,
                             0x3010, 384,    0x0440, 512,    0x6C00, 0x43C0, 0x0400, 0x8000};
  const int mask[16] = {0x007F, 0x007F, 0xFFFF, 0xFFFF, 0x0FFF, 0x0FFF, 0x0FFF, 0xFFFF,
                        0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0xFFFF, 0,      0};
  {
    // rst_n low until 25 ns. Verilator sees no falling edge of a reset low from the start, so
    // the flops take their reset values at the first REFB rise (8.3 ns): read them at 15 ns.
    Loop L(p, opts(0, 11));
    L.run_until(15e-9);
    int bad = 0;
    std::string got;
    for (int a = 0; a < 16; ++a) {
      int v = L.read(a);
      if (v != reset_val[a]) {
        ++bad;
        got += fmt(" 0x%X:0x%04X(0x%04X)", a, v, reset_val[a]);
      }
    }
    check(bad == 0, "0x0 to 0xF in reset", "the table", bad ? got : "all 16 equal");
    L.run_until(50e-9);  // released through two REFB edges; EN 1 has entered SETTLE
    bad = 0;
    got.clear();
    for (int a = 0; a < 16; ++a) {
      int exp = a == A_STATUS ? (ST_SETTLE << 11) | (64 << 4) : reset_val[a];
      int v = L.read(a);
      if (v != exp) {
        ++bad;
        got += fmt(" 0x%X:0x%04X(0x%04X)", a, v, exp);
      }
    }
    check(bad == 0, "0x0 to 0xF after the release", "the table, STATUS 0x0C00 (SETTLE, band 64)",
          bad ? got : "all 16 equal");
  }
  Loop L(p, opts(0, 12));
  L.run_until(50e-9);
  L.write(A_CTRL, 0);  // EN 0: idle, outputs static
  L.run_cycles(3);
  // Write and read-back: two patterns a register (CTRL keeps EN 0); WIDTH (0xC) below.
  int bad = 0;
  std::string got;
  for (int a = 0; a < 14; ++a) {
    if (a == A_WIDTH) continue;
    for (int pat : {0xFFFF, 0x5AA5}) {
      int w = a == A_CTRL ? (pat & ~CTRL_EN) : pat;
      L.write(a, w);
      L.run_cycles(1);
      int v = L.read(a);
      if (v != (w & mask[a])) {
        ++bad;
        got += fmt(" 0x%X wrote 0x%04X read 0x%04X", a, w, v);
      }
    }
  }
  check(bad == 0, "write and read-back of 0x0 to 0xB and 0xD (0xFFFF, 0x5AA5; unused bits read 0)",
        "the written bits", bad ? got : "26 read-backs equal");
  // Back to values that keep it idle and static.
  L.write(A_CTRL, 0);
  L.write(A_MAN_CB, 0x2A);
  L.write(A_MAN_FT, 0x9400);  // 18.5: FT count round(18.5) = 19
  L.run_cycles(4);
  check(L.cb() == 0x2A && L.n_ft() == 19 && L.read(A_FINE) == 0x9400,
        "idle codes from MAN_CB 42, MAN_FT 0x9400 (18.5)", "CB 42, FT 19, FINE 0x9400",
        fmt("CB %d, FT %d, FINE 0x%04X", L.cb(), L.n_ft(), L.read(A_FINE)));
  int status = L.read(A_STATUS);
  check(status == (0x2A << 4), "STATUS in idle", fmt("0x%04X (STATE 0, BAND 42)", 0x2A << 4),
        fmt("0x%04X", status));
  // WIDTH: a write reads back from the second edge after it.
  L.write(A_WIDTH, 0x1234);
  L.run_cycles(1);
  int w1 = L.read(A_WIDTH);
  L.run_cycles(1);
  int w2 = L.read(A_WIDTH);
  check(w1 == 0x6C00 && w2 == 0x1234, "WIDTH after a write of 0x1234, one and two edges on",
        "0x6C00 then 0x1234", fmt("0x%04X then 0x%04X", w1, w2));
  // STATUS and FINE: writes change nothing.
  std::vector<int> before(16);
  for (int a = 0; a < 16; ++a) before[a] = L.read(a);
  L.write(A_STATUS, 0xFFFF);
  L.write(A_FINE, 0x1234);
  L.run_cycles(4);
  bad = 0;
  got.clear();
  for (int a = 0; a < 16; ++a) {
    int v = L.read(a);
    if (v != before[a]) {
      ++bad;
      got += fmt(" 0x%X 0x%04X->0x%04X", a, before[a], v);
    }
  }
  check(bad == 0, "writes to STATUS, FINE", "no register changes", bad ? got : "none changed");
  // STATUS fields against the outputs every cycle of a start (default registers).
  {
    Loop S(p, opts(0, 13));
    int n = 0, bad_cycles = 0;
    std::string first;
    S.on_cycle = [&](const Cycle& c) {
      int s = S.read(A_STATUS);
      int exp = (c.state << 11) | (c.cb << 4) | (c.gear << 2) | (c.cal_fail << 1) | c.lock;
      ++n;
      if (s != exp) {
        if (!bad_cycles) first = fmt("at %.3f us 0x%04X against 0x%04X", c.t * 1e6, s, exp);
        ++bad_cycles;
      }
    };
    S.run_until(40e-6);
    S.on_cycle = nullptr;
    check(bad_cycles == 0, "STATUS fields (LOCK, CAL_FAIL, gear, band, STATE) every cycle, 40 us",
          "equal to the outputs", bad_cycles ? fmt("%d of %d cycles differ, first %s", bad_cycles,
                                                   n, first.c_str())
                                             : fmt("%d cycles equal", n));
  }
}

void case_cold(const Params& p, const std::string& corner) {
  begin_case("cold_" + corner, "cold start from reset, default registers, " + corner + " law");
  cold_case(p, 0, 21, corner);
}

void case_band_edge(const Params& p) {
  begin_case("band_edge", "3.0 GHz half a band step either side of the middle of the band "
                          "nearest it (tt), cold start");
  int b = best_band(p, 0);
  double lsb = band_step(p, b);
  cold_case(p, +0.5 * lsb, 31, "place +0.5");
  cold_case(p, -0.5 * lsb, 32, "place -0.5");
}

void case_overlap_min(const Params& p) {
  begin_case("overlap_min", "3.0 GHz in the middle of a 4-code overlap (R8), cold start");
  Params q = p;
  int b = best_band(p, 0);
  double dinv = p.inv_f2(b + 1, 0) - p.inv_f2(b, 0);  // band b to b+1 in 1/f^2
  q.dco_ft_s2 = dinv / (32 - 4);                      // 32 - band step in codes = 4
  double off = F_TARGET - f_at(q, 0, b, 30);          // band b code 30 = band b+1 code 2
  say("law: tt with dco_ft_s2 x %.3f (%.3e to %.3e s^2) so that bands %d and %d overlap by "
      "%.1f fine codes; 3.0 GHz at code %.1f of band %d and %.1f of band %d (offset %.3f MHz)",
      q.dco_ft_s2 / p.dco_ft_s2, p.dco_ft_s2, q.dco_ft_s2, b, b + 1,
      32 - dinv / q.dco_ft_s2, code_for(q, off, b), b, code_for(q, off, b + 1), b + 1, off / 1e6);
  say("the integral's clamps [%d, %d] reach neither code", INT_LO, INT_HI);
  cold_case(q, off, 41, "overlap 4");
}

void case_cal_fail(const Params& p, bool top) {
  std::string name = top ? "cal_fail_top" : "cal_fail_bottom";
  begin_case(name, top ? "every band above 3.0 GHz (the law moved up 2 band steps past band "
                         "127, FT 32): CAL_FAIL at band 127"
                       : "every band below 3.0 GHz (the law moved down 2 band steps past band "
                         "0, FT 0): CAL_FAIL at band 0");
  double off = top ? F_TARGET - p.f_hz(127, 32) + 2 * band_step(p, 126)
                   : F_TARGET - p.f_hz(0, 0) - 2 * band_step(p, 0);
  Loop L(p, opts(off, top ? 51 : 52));
  bool lock_seen = false;
  int status_lock = 0;
  L.on_cycle = [&](const Cycle& c) {
    if (c.lock) lock_seen = true;
    if (L.read(A_STATUS) & 1) status_lock = 1;
  };
  L.run_until(60e-6);
  L.on_cycle = nullptr;
  int end = top ? 127 : 0, ft_end = top ? 32 : 0;
  int st = L.state();
  check(L.cal_fail() && (L.read(A_STATUS) & 2), "CAL_FAIL and STATUS[1] at 60 us", "1, 1",
        fmt("%d, %d", L.cal_fail(), (L.read(A_STATUS) >> 1) & 1));
  check(L.cb() == end && L.n_ft() == ft_end && st == ST_FAIL, "codes and STATE at the end",
        fmt("CB %d, FT %d, STATE %d", end, ft_end, ST_FAIL),
        fmt("CB %d, FT %d, STATE %d", L.cb(), L.n_ft(), st));
  check(!lock_seen && !status_lock, "LOCK over 60 us", "never 1",
        lock_seen || status_lock ? "1 seen" : "never 1");
  check(!L.cnten(), "CNTEN after the search", "0", fmt("%d", L.cnten()));
  double t_fail = -1;
  for (const Cycle& c : L.cycles())
    if (c.cal_fail) { t_fail = c.t; break; }
  say("CAL_FAIL from %.2f us", t_fail * 1e6);
}

void case_lol_relock(const Params& p, const std::string& corner) {
  begin_case("lol_relock_" + corner, "in lock (" + corner + "), "
             "a step of +4 fine codes (relock in place), then a "
                           "step past the fine range (walk to the next band first, R6)");
  Loop L(p, opts(0, 61));
  int b = hand_lock(L, p, 0);
  if (!check(b >= 0, "start in lock", "LOCK in tracking", b < 0 ? "none" : fmt("band %d", b))) {
    not_run(5, "no lock to start from");
    return;
  }
  L.run_cycles(2000);
  double fine = fine_step(p, b);
  // Step 1: +4 codes (DCO fast): the integral must rise 4 codes in place.
  double c0 = fine_codes(L.read(A_FINE));
  size_t i0 = L.cycles().size();
  double t1 = L.t();
  L.add_freq_step(t1, 4 * fine);
  bool fell = false;  // LOCK back: in tracking after a drop
  auto relocked = [&](const Cycle& c) {
    if (!c.lock) fell = true;
    return fell && c.lock && c.gear == 2;
  };
  bool back = run_until_cond(L, t1 + 80e-6, relocked);
  double t_back = L.t() - t1;
  bool dropped = false;
  int searches = 0, restarts = 0;
  for (size_t i = i0; i < L.cycles().size(); ++i) {
    const Cycle& c = L.cycles()[i];
    if (!c.lock) dropped = true;
    if (c.state == ST_SEARCH) ++searches;
    if (c.state == ST_RESTART) ++restarts;
  }
  L.run_cycles(3000);
  double c1 = fine_codes(L.read(A_FINE));
  check(dropped, "+4 codes: loss of lock", "LOCK 0 after the step", dropped ? "LOCK 0" : "held");
  check(back && searches == 0 && restarts == 0 && L.cb() == b,
        "+4 codes: LOCK back in tracking in place", fmt("band %d, no search, no walk", b),
        fmt("%s, band %d, %d search cycles, %d restart cycles",
            back ? fmt("LOCK in tracking %.2f us after the step", t_back * 1e6).c_str()
                 : "no LOCK in 80 us",
            L.cb(), searches, restarts));
  check(std::fabs(c1 - c0 - 4) <= 1.0, "+4 codes: the integral's move", "4.0 +-1 codes",
        fmt("%.2f codes (%.2f to %.2f)", c1 - c0, c0, c1));
  // Step 2: the DCO fast by (32 - code + 2) codes: band b's fine range can't hold it.
  double cn = code_for(p, 4 * fine, b);
  double dc = 32 - cn + 2;
  double c_next = code_for(p, 4 * fine + dc * fine, b + 1);
  say("step of %.2f MHz (%.1f codes): 3.0 GHz at code %.1f of band %d, %.1f of band %d",
      dc * fine / 1e6, dc, cn + dc, b, c_next, b + 1);
  i0 = L.cycles().size();
  double t2 = L.t();
  L.add_freq_step(t2, dc * fine);
  fell = false;
  back = run_until_cond(L, t2 + 100e-6, relocked);
  searches = 0;
  restarts = 0;
  int walks = 0;
  for (size_t i = i0; i < L.cycles().size(); ++i) {
    const Cycle& c = L.cycles()[i];
    if (c.state == ST_SEARCH && L.cycles()[i - 1].state != ST_SEARCH) ++searches;
    if (band_step_in_run(L.cycles(), i)) ++walks;
  }
  bool walk_first = false;  // a band step of one in RUN (a walk keeps RUN) before any search
  for (size_t i = i0; i < L.cycles().size(); ++i) {
    const Cycle& c = L.cycles()[i];
    if (c.state == ST_SEARCH) break;
    if (band_step_in_run(L.cycles(), i)) { walk_first = true; break; }
  }
  check(walk_first, "band step: relock walks before it searches (R6)", "a walk first",
        walk_first ? "a walk first" : "a search first, or neither");
  check(back && searches == 0 && L.cb() == b + 1, "band step: LOCK back at the next band by a walk",
        fmt("band %d, no search", b + 1),
        fmt("%s, band %d, %d walks, %d searches",
            back ? fmt("LOCK in tracking %.2f us after the step", (L.t() - t2) * 1e6).c_str()
                 : "no LOCK in 100 us",
            L.cb(), walks, searches));
  if (!back || searches || L.cb() != b + 1) {
    trace_changes(L.cycles(), i0, 30);
    trace_phase(L.cycles(), t2, t2 + 100e-6, 64);
  }
}

// One ramp of the temperature case: `sign` -1 lowers the frequency by `span` (drift steps down
// in band), +1 raises it back; the frequency is then held. Judges LOCK, the steps and the band.
void temp_leg(Loop& L, const Params& p, int sign, double rate, double span, double off_end,
              int band_end, const std::string& label) {
  double t0 = L.t(), dur = span / rate;
  size_t i0 = L.cycles().size();
  L.set_ramp(t0, sign * rate);
  L.run_until(t0 + dur);
  L.add_freq_step(L.t(), sign * rate * (L.t() - t0));  // hold the frequency the ramp reached
  L.set_ramp(L.t(), 0);
  L.run_cycles(3000);
  const auto& cy = L.cycles();
  int drops = 0, steps = 0, searches = 0;
  double emax = 0;
  std::string bl = fmt(" %d", cy[i0 - 1].cb);
  for (size_t i = i0; i < cy.size(); ++i) {
    if (cy[i - 1].lock && !cy[i].lock) ++drops;
    if (cy[i].cb != cy[i - 1].cb) {
      ++steps;
      bl += fmt(" %d", cy[i].cb);
    }
    if (cy[i].state == ST_SEARCH) ++searches;
    if (!std::isnan(cy[i].err_s)) emax = std::max(emax, std::fabs(cy[i].err_s));
  }
  // Each drift step: the step gear (3) for 16 x GAIN_STEP[15:12] cycles, then the settling gear
  // for the rest of HOLDOFF, then tracking.
  int holdoff = L.read(0xB), n_stp = 16 * ((L.read(0xD) >> 12) & 0xF), bad_hold = 0;
  std::string holds;
  for (size_t i = i0; i < cy.size(); ++i) {
    if (cy[i].cb == cy[i - 1].cb) continue;
    size_t k = i;
    while (k < cy.size() && k < i + 4 && cy[k].gear != 3) ++k;
    int n3 = 0, n1 = 0;
    while (k < cy.size() && cy[k].gear == 3) ++n3, ++k;
    while (k < cy.size() && cy[k].gear == 1) ++n1, ++k;
    bool back = k < cy.size() && cy[k].gear == 2;
    holds += fmt(" %d+%d", n3, n1);
    if (n3 != n_stp || n3 + n1 != holdoff || !back) ++bad_hold;
  }
  say("%s: %.2f kHz/us for %.0f us (%.2f MHz)", label.c_str(), sign * rate / 1e9, dur * 1e6,
      sign * span / 1e6);
  check(drops == 0 && searches == 0 && L.lock(), label + ": LOCK held", "no drop, no search",
        fmt("%d drops, %d search cycles, LOCK %d at the end", drops, searches, L.lock()));
  check(steps > 0 && bad_hold == 0,
        label + ": each drift step in the step gear, then settling, for HOLDOFF cycles, then tracking",
        fmt("%d+%d cycles at each step", n_stp, holdoff - n_stp),
        steps ? fmt("cycles:%s", holds.c_str()) : "no step");
  check(std::abs(L.cb() - band_end) <= 1 && band_holds(p, off_end, L.cb()),
        label + ": band at the end holds 3.0 GHz", fmt("%d +-1", band_end),
        fmt("%d, bands%s", L.cb(), bl.c_str()));
  say("%s: largest phase excursion %.1f ps over %d drift steps", label.c_str(), emax * 1e12, steps);
  // Each drift step: from the step to the next one (or the end), its largest phase error and
  // whether LOCK stayed 1; each must hold LOCK and the lock rows' 20 ps.
  int n_step = 0, bad_step = 0;
  std::string per;
  for (size_t i = i0; i < cy.size(); ++i) {
    if (cy[i].cb == cy[i - 1].cb) continue;
    size_t j = i + 1;
    while (j < cy.size() && cy[j].cb == cy[j - 1].cb) ++j;
    double e = 0;
    bool held = true;
    for (size_t k = i; k < j; ++k) {
      if (!std::isnan(cy[k].err_s)) e = std::max(e, std::fabs(cy[k].err_s));
      if (!cy[k].lock) held = false;
    }
    ++n_step;
    say("%s: drift step %d at %.2f us, band %d to %d: largest phase error %.1f ps, LOCK %s",
        label.c_str(), n_step, cy[i].t * 1e6, cy[i - 1].cb, cy[i].cb, e * 1e12,
        held ? "held" : "dropped");
    per += fmt("%s%.1f ps%s", per.empty() ? "" : ", ", e * 1e12, held ? "" : " (LOCK dropped)");
    if (!held || e > HOLD_ERR_S) ++bad_step;
  }
  check(n_step > 0 && bad_step == 0, label + ": each drift step keeps LOCK and the phase within 20 ps",
        "LOCK held, <= 20.0 ps at every step", n_step ? per : "no step");
  if (drops || searches) trace_changes(cy, i0, 30);
}

// msb: the law moved so that 3.0 GHz sits at band 64's middle, so that the first step down and
// the last step up cross the coarse bank's MSB (64 units off, 63 on, or back): its largest
// recovery transient (N15).
void case_temp_ramp(const Params& p, const std::string& corner, bool msb = false) {
  double off = msb ? F_TARGET - p.f_hz(64, 16) : 0.0;
  begin_case(std::string(msb ? "temp_ramp_msb_" : "temp_ramp_") + corner,
             "in lock (" + corner + (msb ? ", 3.0 GHz moved to band 64's middle" : "") + "), "
             "a slow fall of frequency over three band steps and back "
                          "(R6): LOCK held, drift steps with hold-off, learned width");
  Loop L(p, opts(off, msb ? 72 : 71));
  int b = hand_lock(L, p, off);
  if (!check(b >= 0, "start in lock", "LOCK in tracking", b < 0 ? "none" : fmt("band %d", b))) {
    not_run(9, "no lock to start from");
    return;
  }
  L.run_cycles(2000);
  double fine = fine_step(p, b), lsb = band_step(p, b);
  double rate = fine / 4096 / T_REF;  // an eighth of the tracking integral's 1/512 a cycle
  double span = 3.0 * lsb;
  say("band step %.3f MHz, %.1f fine codes", lsb / 1e6, lsb / fine);
  temp_leg(L, p, -1, rate, span, off - span, b - 3, "down");
  double w = fine_codes(L.read(A_WIDTH));
  check(std::fabs(w - lsb / fine) <= 1.5, "learned transition width (WIDTH)",
        fmt("%.1f +-1.5 codes (the law's band step)", lsb / fine), fmt("%.2f codes", w));
  temp_leg(L, p, +1, rate, span, off, b, "up");
}

void case_freq_ramp(const Params& p, const std::string& corner) {
  begin_case("freq_ramp_" + corner, "in lock (" + corner + "), "
             "a slow frequency ramp of +6 fine codes and back in "
                          "tracking (R2): LOCK held, the integral follows");
  Loop L(p, opts(0, 81));
  int b = hand_lock(L, p, 0);
  if (!check(b >= 0, "start in lock", "LOCK in tracking", b < 0 ? "none" : fmt("band %d", b))) {
    not_run(3, "no lock to start from");
    return;
  }
  L.run_cycles(3000);
  double fine = fine_step(p, b);
  double span = 6 * fine, rate = fine / 8192 / T_REF;  // a sixteenth of the tracking integral's 1/512 a cycle
  double dur = span / rate;
  double c0 = fine_codes(L.read(A_FINE));
  size_t i0 = L.cycles().size();
  double t0 = L.t();
  say("ramp %.3f kHz/us for %.0f us up, the same down", rate / 1e9, dur * 1e6);
  L.set_ramp(t0, rate);
  L.run_until(t0 + dur);
  double t1 = L.t();
  L.add_freq_step(t1, rate * (t1 - t0));
  L.set_ramp(t1, 0);
  L.run_cycles(3000);
  double c_up = fine_codes(L.read(A_FINE));
  double t2 = L.t();
  L.set_ramp(t2, -rate);
  L.run_until(t2 + dur);
  double t3 = L.t();
  L.add_freq_step(t3, -rate * (t3 - t2));
  L.set_ramp(t3, 0);
  L.run_cycles(3000);
  double c_back = fine_codes(L.read(A_FINE));
  int drops = 0, bands = 0, gear_off = 0;
  double emax = 0;
  for (size_t i = i0; i < L.cycles().size(); ++i) {
    const Cycle &c = L.cycles()[i], &a = L.cycles()[i - 1];
    if (a.lock && !c.lock) ++drops;
    if (c.cb != a.cb) ++bands;
    if (c.gear != 2 || c.cnten) ++gear_off;
    if (!std::isnan(c.err_s)) emax = std::max(emax, std::fabs(c.err_s));
  }
  check(drops == 0 && bands == 0 && gear_off == 0 && L.lock(), "LOCK held in the band, tracking",
        "no drop, no band step, tracking gear and CNTEN 0 (R11) throughout",
        fmt("%d drops, %d band steps, %d cycles off the tracking gear or with CNTEN", drops, bands,
            gear_off));
  check(std::fabs(c_up - c0 - 6) <= 0.5, "integral after the ramp up", "+6.0 +-0.5 codes",
        fmt("%+.3f codes (%.3f to %.3f)", c_up - c0, c0, c_up));
  check(std::fabs(c_back - c0) <= 0.5, "integral after the ramp back", "+0.0 +-0.5 codes",
        fmt("%+.3f codes", c_back - c0));
  say("largest phase error %.1f ps", emax * 1e12);
}

void case_reset_search(const Params& p) {
  begin_case("reset_search", "reset for 5 cycles in the third trial of the search (tt), "
                             "then a clean start");
  Loop L(p, opts(0, 91));
  // The third trial: bias settle, then two trials of 272 cycles, and half of the third.
  double t_search = -1;
  run_until_cond(L, 20e-6, [&](const Cycle& c) {
    if (c.state == ST_SEARCH && t_search < 0) t_search = c.t;
    return t_search > 0;
  });
  double t_rst = t_search + (2 * 272 + 136) * T_REF;
  L.run_until(t_rst);
  int cb_trial = L.cb(), ft_trial = L.n_ft();
  L.set_reset(true);
  // The model takes the logic's code changes at REFB edges only: the bank's code under reset
  // (64, FT 16) is given to the DCO as a frequency step, taken back at the logic's next change.
  double corr = p.f_hz(64, 16) - p.f_hz(cb_trial, ft_trial);
  L.add_freq_step(t_rst + p.dco_code_lag_s, corr);
  int st = L.state();
  bool at_reset = L.cb() == 64 && L.n_ft() == 16 && !L.cnten() && !L.rstb() && !L.lock() &&
                  !L.cal_fail() && L.gear() == 0 && st == ST_IDLE;
  check(at_reset, "outputs in reset", "CB 64, FT 16, CNTEN 0, RSTB 0, LOCK 0, CAL_FAIL 0, gear 0, STATE 0",
        fmt("CB %d, FT %d, CNTEN %d, RSTB %d, LOCK %d, CAL_FAIL %d, gear %d, STATE %d", L.cb(),
            L.n_ft(), L.cnten(), L.rstb(), L.lock(), L.cal_fail(), L.gear(), st));
  int fine = L.read(A_FINE), ctrl = L.read(A_CTRL);
  L.run_cycles(5);
  bool still = L.cb() == 64 && L.n_ft() == 16 && !L.cnten() && !L.rstb() && L.state() == ST_IDLE;
  check(still && fine == 0x8000 && ctrl == 1, "in reset for 5 cycles, registers at reset",
        "outputs held, FINE 0x8000, CTRL 0x0001",
        fmt("%s, FINE 0x%04X, CTRL 0x%04X", still ? "held" : "moved", fine, ctrl));
  L.set_reset(false);
  double t_rel = L.t();
  say("reset at %.3f us in the trial of band %d, released at %.3f us", t_rst * 1e6, cb_trial,
      t_rel * 1e6);
  size_t i0 = L.cycles().size();
  // The correction is taken back at the logic's first code change (at that REFB edge).
  bool corrected = false;
  L.on_cycle = [&](const Cycle& c) {
    if (!corrected && (c.cb != 64 || c.n_ft != 16)) {
      L.add_freq_step(c.t + p.dco_code_lag_s, -corr);
      corrected = true;
    }
  };
  run_until_cond(L, t_rel + 40e-6, [](const Cycle& c) {
    return c.state == ST_RESTART || c.state == ST_FAIL;
  });
  L.on_cycle = nullptr;
  ColdStart r = cold_start(L, t_rel + LOCK_LIMIT_S + HOLD_S);
  const auto& cy = L.cycles();
  int states_ok = 1;
  int last = -1, starts = 0;
  std::string seq;
  for (size_t i = i0; i < cy.size(); ++i) {
    if (cy[i].state != last) {
      if (cy[i].state == ST_SEARCH) ++starts;
      if (seq.size() < 40) seq += fmt("%d ", cy[i].state);
      last = cy[i].state;
    }
  }
  states_ok = cy.size() > i0 && cy[i0].state <= ST_SETTLE;
  int best = best_band(p, 0);
  int sb = first_search_band(cy, i0);
  check(states_ok && sb >= 0 && std::abs(sb - best) <= 1, "new start: settle, a whole search",
        fmt("STATE 0/1 first, band %d +-1", best),
        fmt("STATEs %s, band %d", seq.c_str(), sb));
  check(r.locked && r.lock_s - t_rel <= LOCK_LIMIT_S, "new start: LOCK with the phase held",
        "from <= 60 us after the release",
        r.locked ? fmt("from %.2f us", (r.lock_s - t_rel) * 1e6) : "no lock");
  if (!r.locked) trace_changes(cy, i0, 30);
}

// The PI filter's arithmetic (rtl/pll_lf.sv), to check the logic's integral and FT count.
struct PiRef {
  long integ = 16L << 16;
  long residue = 0;
  int n = 16;
  void load(long v) {
    integ = v;
    residue = 0;
    n = static_cast<int>((v >> 16) + ((v >> 15) & 1));
  }
  void run(int decision, int kp, int ki_sh) {  // decision +1 LATE, -1 EARLY, 0 none
    long ki = 0x10000L >> ki_sh, kpu = static_cast<long>(kp) << 10;
    long si = decision == 0 ? 0 : decision < 0 ? ki : -ki;
    long sp = decision == 0 ? 0 : decision < 0 ? kpu : -kpu;
    long in = std::min(std::max(integ + si, static_cast<long>(INT_LO) << 16),
                       static_cast<long>(INT_HI) << 16);
    long pi = std::min(std::max(in + sp, 0L), 32L << 16);
    long acc = residue + (pi & 0xFFFF);
    int nn = static_cast<int>((pi >> 16) + (acc >> 16));
    n = std::min(nn, 32);
    residue = acc & 0xFFFF;
    integ = in;
  }
};

// One burst of decisions taken at the capture clock's edge from a manual start at band `b`,
// integral 16.0; `ovr_trk` runs it with the gear forced to tracking. Returns LOCK's cycles.
int edge_burst(const Params& p, bool ovr_trk, uint32_t seed, const char* label) {
  Loop L(p, opts(0, seed));
  L.run_until(60e-9);
  int b = best_band(p, 0);
  const int man_ft = 0x8000;  // 16.0
  const int ctrl = CTRL_EN | CTRL_MANUAL | CTRL_RESTART_DIS | (ovr_trk ? (0x10 | (2 << 5)) : 0);
  L.write(A_CTRL, CTRL_RESTART_DIS);
  L.write(A_MAN_CB, b);
  L.write(A_MAN_FT, man_ft);
  L.write(A_SETTLE, 0);
  L.run_cycles(10);
  int lock_cnt = L.read(A_LOCK_CNT);
  int gains[4] = {L.read(0x4), L.read(0x5), L.read(0x6), L.read(0xD)};
  L.force_decision_at_edge(true);
  L.write(A_CTRL, ctrl);
  // Every cycle: FINE read, the decision the logic took, the gear it ran in.
  struct Row { int state, gear, logic_in, captured, fine, n_ft, cb; bool lock; };
  std::vector<Row> rows;
  L.on_cycle = [&](const Cycle& c) {
    rows.push_back({c.state, c.gear, c.logic_in, c.captured, L.read(A_FINE), c.n_ft, c.cb, c.lock});
  };
  // acquisition: the width learn's two band moves (at the first two quals) and the third qual,
  // which may raise LOCK, then the settling gear (rtl/sequencer.sv)
  L.run_cycles(ovr_trk ? 12 + 2 * lock_cnt : 12 + 5 * lock_cnt);
  L.on_cycle = nullptr;
  L.force_decision_at_edge(false);
  // Reference: loaded at the RUN entry, then one step a cycle with the decision the logic took,
  // in the gear shown before the edge.
  PiRef ref;
  bool started = false;
  int n_run = 0, mism = 0, given = 0, locks = 0, lates = 0, earlies = 0, toggles = 0, moves = 0;
  std::string first;
  for (size_t i = 1; i < rows.size(); ++i) {
    const Row &a = rows[i - 1], &c = rows[i];
    if (c.logic_in != a.captured) ++given;
    if (!started) {
      if (a.state != ST_RUN) continue;
      started = true;
      ref.load(static_cast<long>(man_ft) << 5);
    }
    int g = a.gear;
    int kp = gains[g] & 0xFF, ki = (gains[g] >> 8) & 0xF;
    if (c.cb != a.cb) {  // a band move in RUN (the width learn, a walk) loads the integral
      ref.load(static_cast<long>(c.fine) << 5);
      ++n_run;
      ++moves;
      continue;
    }
    ref.run(c.logic_in, kp, ki);
    ++n_run;
    c.logic_in > 0 ? ++lates : ++earlies;
    if (c.logic_in != a.logic_in) ++toggles;
    if (c.lock) ++locks;
    if (c.fine != static_cast<int>(ref.integ >> 5) || c.n_ft != ref.n) {
      if (!mism)
        first = fmt("cycle %d: FINE 0x%04X FT %d against 0x%04lX FT %d", n_run, c.fine, c.n_ft,
                    ref.integ >> 5, ref.n);
      ++mism;
    }
  }
  std::string l = label;
  say("%s: %d run cycles, %d LATE, %d EARLY, %d toggles, %d band moves", label, n_run, lates,
      earlies, toggles, moves);
  check(n_run > lock_cnt && lates > 0 && earlies > 0, l + ": decisions captured both ways",
        fmt("> %d run cycles, both signs", lock_cnt), fmt("%d cycles", n_run));
  check(given == 0, l + ": the logic is given the flip-flops' output of the edge before",
        "every cycle", given ? fmt("%d cycles differ", given) : "every cycle");
  check(mism == 0 && n_run > 0,
        l + ": integral (FINE) and FT count against the PI arithmetic of the gain registers",
        "equal every cycle", mism ? fmt("%d cycles differ, first %s", mism, first.c_str())
                                  : fmt("equal over %d cycles", n_run));
  return ovr_trk ? 0 : (say("%s: LOCK in %d of %d cycles", label, locks, n_run), locks);
}

void case_decision_edge(const Params& p) {
  begin_case("decision_edge", "the latch turning at every capture instant (R7) from a manual "
                              "start (tt): 5 x LOCK_CNT cycles of acquisition with the width "
                              "learn and the gear shifts, then 2 x LOCK_CNT with the gear "
                              "forced to tracking");
  int locks = edge_burst(p, false, 101, "acquisition");
  edge_burst(p, true, 102, "tracking forced");
  // The LOCK check of the same run, a case of its own (listed in tests/cases/model/misses).
  begin_case("decision_edge_lock", "LOCK over the acquisition burst of decision_edge");
  check(locks == 0, "LOCK on decisions taken at the clock's edge", "never 1",
        locks ? fmt("1 in %d cycles", locks) : "never 1");
}

void case_search_range(const Params& p) {
  begin_case("search_range", "3.0 GHz moved across the range (tt law shifted): the search ends "
                             "within one band of the best (R9)");
  const int targets[] = {1, 9, 24, 40, 64, 88, 104, 118, 126};
  const double places[] = {0.0, 0.37, -0.25, 0.5, 0.12, -0.5, 0.25, -0.37, 0.0};
  int bad = 0, n = 0;
  std::string got;
  for (int k = 0; k < 9; ++k) {
    int t = targets[k];
    // Offset that puts 3.0 GHz at band t's middle, then `place` of a band step off it.
    double off = F_TARGET - p.f_hz(t, 16) + places[k] * band_step(p, t);
    int best = best_band(p, off);
    Loop L(p, opts(off, 111 + k));
    run_until_cond(L, 40e-6, [](const Cycle& c) { return c.state == ST_RESTART || c.state == ST_FAIL; });
    int sb = first_search_band(L.cycles());
    ++n;
    if (sb < 0 || std::abs(sb - best) > 1 || L.cal_fail()) {
      ++bad;
      got += fmt(" best %d got %d%s;", best, sb, L.cal_fail() ? " CAL_FAIL" : "");
    }
    say("3.0 GHz at band %d %+.2f: best %d, search %d", t, places[k], best, sb);
  }
  check(bad == 0, "search's band within one of the best, no CAL_FAIL", fmt("all %d targets", n),
        bad ? got : fmt("all %d", n));
}

void case_settle_l7(const Params& p) {
  begin_case("settle_l7", "the search with the start-up settling (kick on VBN, L7) and without "
                          "it picks the same band (tt)");
  int bad = 0;
  std::string got;
  const double places[] = {0.0, 0.2, -0.2};  // off the count's tie between two bands
  for (double pl : places) {
    int b = best_band(p, 0);
    double off = pl * band_step(p, b);
    int sb[2];
    for (int kick = 0; kick < 2; ++kick) {
      LoopOptions o = opts(off, 121);
      o.kick = kick;
      Loop L(p, o);
      run_until_cond(L, 40e-6, [](const Cycle& c) { return c.state == ST_RESTART || c.state == ST_FAIL; });
      sb[kick] = first_search_band(L.cycles());
    }
    // Without the bias settle the kick reaches the first trials (shown, not judged).
    LoopOptions o = opts(off, 121);
    Loop L(p, o);
    L.run_until(60e-9);
    L.write(A_SETTLE, 0);
    run_until_cond(L, 40e-6, [](const Cycle& c) { return c.state == ST_RESTART || c.state == ST_FAIL; });
    int s0 = first_search_band(L.cycles());
    say("place %+.2f: kick %d, no kick %d (SETTLE 0 with the kick: %d), kick %.2f MHz at start",
        pl, sb[1], sb[0], s0, p.dco_kvbn_hz_v * p.dco_kick_v / 1e6);
    if (sb[0] != sb[1] || sb[1] < 0) {
      ++bad;
      got += fmt(" place %+.2f: %d against %d;", pl, sb[1], sb[0]);
    }
  }
  check(bad == 0, "band with the settling against without", "equal at 3 places",
        bad ? got : "equal at 3 places");
}

}  // namespace

int main(int argc, char** argv) {
  std::string dir = argc > 1 ? argv[1] : "tests/cases/model";
  std::clock_t c0 = std::clock();
  Params law[3];
  const char* corners[3] = {"tt", "slow", "fast"};
  for (int k = 0; k < 3; ++k) {
    try {
      law[k] = Params::load(dir + "/" + corners[k] + ".params", Params::Noise::ABSENT_OK);
    } catch (const std::exception& e) {
      std::printf("# logic bench: parameters refused: %s\n", e.what());
      return 1;
    }
  }
  {
    std::ifstream mf(MISSES);
    if (!mf) {
      std::printf("# logic bench: can't read %s\n", MISSES);
      return 1;
    }
    std::string line;
    while (std::getline(mf, line)) {
      if (line.empty() || line[0] == '#') continue;
      size_t sp = line.find(' ');
      g_misses[line.substr(0, sp)] = sp == std::string::npos ? "" : line.substr(sp + 1);
    }
  }
  const Params& tt = law[0];
  std::printf("# logic bench on %s/{tt,slow,fast}.params\n", dir.c_str());
  try {
    case_registers(tt);
    for (int k = 0; k < 3; ++k) case_cold(law[k], corners[k]);
    case_band_edge(tt);
    case_overlap_min(tt);
    case_cal_fail(tt, true);
    case_cal_fail(tt, false);
    for (int k = 0; k < 3; ++k) case_lol_relock(law[k], corners[k]);
    for (int k = 0; k < 3; ++k) case_temp_ramp(law[k], corners[k]);
    for (int k = 0; k < 3; ++k) case_temp_ramp(law[k], corners[k], true);
    for (int k = 0; k < 3; ++k) case_freq_ramp(law[k], corners[k]);
    case_reset_search(tt);
    case_decision_edge(tt);
    case_search_range(tt);
    case_settle_l7(tt);
  } catch (const std::exception& e) {
    std::printf("# logic bench: case %s stopped: %s\n", g_case.c_str(), e.what());
    return 2;
  }
  for (const auto& m : g_misses)
    if (g_case_fails[m.first] == 0) {
      ++g_failures;
      std::printf("FAIL %s: listed in %s, but no check of it failed: take it off the list\n",
                  m.first.c_str(), MISSES);
    }
  std::printf("failures = %d\n", g_failures);
  std::printf("listed_misses = %d\n", g_listed);
  std::printf("cases = %d\n", g_cases);
  std::printf("logic_bench_cpu_s = %.2f\n", static_cast<double>(std::clock() - c0) / CLOCKS_PER_SEC);
  return 0;
}
