"""Deck writing, ngspice runs and waveform reading for the loop benches (benches/loop.py,
benches/loop_behav.py). Standard library only.

A run folder holds one deck, its log, its waveforms (wrdata, single time scale) and the kit's
.spiceinit lines (OSDI models). ngspice runs single-threaded."""
import bisect
import concurrent.futures
import math
import os
import re
import subprocess
import sys

PDK_ROOT = os.environ.get("PDK_ROOT") or sys.exit(
    "pllsim: PDK_ROOT is unset (the folder that holds ihp-sg13g2; no default)")
KIT_NG = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.tech", "ngspice")
STDCELL = os.path.join(PDK_ROOT, "ihp-sg13g2", "libs.ref",
                       "sg13g2_stdcell", "spice", "sg13g2_stdcell.spice")
ROOT = os.getcwd()
LEVELS = ["ip/levels/dco.sp", "ip/levels/pll_analog.sp"]
COSIM_SO = os.path.join(ROOT, "build", "cosim", "pll_ctrl_cosim.so")
# ngspice processes a bench runs at once: BENCH_PROCS where set (CI sets 1 and bounds the machine's
# load with signoff's -j: a loaded machine's kernel counts up to 1.5 times the CPU for the same run,
# docs/notes/ci-time.md), else what the bench's runs allow
BENCH_PROCS = int(os.environ.get("BENCH_PROCS") or 0)


def procs(n):
    """The processes a bench runs side by side where it could run n: n, or BENCH_PROCS if fewer."""
    return max(1, min(n, BENCH_PROCS)) if BENCH_PROCS > 0 else n


T_REF = 10e-9
NB_CB, NB_FT = 7, 32


class SimError(RuntimeError):
    pass


class Env:
    def __init__(self, dir_, header, netlist, corner, vdd):
        self.dir, self.header, self.netlist, self.corner, self.vdd = dir_, header, netlist, corner, vdd

    @classmethod
    def from_signoff(cls):
        try:
            return cls(os.environ["SIGNOFF_DIR"], os.environ["SIGNOFF_HEADER"],
                       os.environ["SIGNOFF_NETLIST"], os.environ["SIGNOFF_CORNER"],
                       float(os.environ["SIGNOFF_VDD"]))
        except KeyError as e:
            raise SimError(f"not run by the sign-off tool: {e} is unset")


def spiceinit():
    return ("set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\n" +
            "".join(f"osdi {KIT_NG}/osdi/{m}.osdi\n" for m in ["mosvar", "psp103", "psp103_nqs", "r3_cmc"]))


def run_ngspice(env, name, body, timeout_s=None, stops=False):
    """Write deck NAME in its own folder under env.dir and run it; return (folder, log text).
    stops: the deck's transients may end at `stop when` conditions, which ngspice reports as
    "N : condition met: stop ..." and then "tran simulation interrupted"; that line is taken only
    within 3 lines after such a report, and fails the run anywhere else."""
    d = os.path.join(env.dir, name)
    os.makedirs(d, exist_ok=True)
    with open(os.path.join(d, ".spiceinit"), "w") as f:
        f.write(spiceinit())
    deck = os.path.join(d, "deck.sp")
    with open(deck, "w") as f:
        f.write(body)
    with open(os.path.join(d, "ngspice.log"), "w") as logf:
        r = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=d, stdout=logf,
                           stderr=subprocess.STDOUT, timeout=timeout_s)
    text = open(os.path.join(d, "ngspice.log")).read()
    lines = text.splitlines()
    stopped = set()
    if stops:
        for i, ln in enumerate(lines):
            if re.match(r"\s*\d+\s*: condition met: stop", ln):
                for j in range(i + 1, min(i + 4, len(lines))):
                    if lines[j].strip() == "tran simulation interrupted":
                        stopped.add(j)
                        break
    bad = [ln for i, ln in enumerate(lines) if i not in stopped
           and re.search(r"(?i)\berror\b|timestep too small|simulation interrupted|"
                         r"singular matrix|could not find|unknown (model|subckt)|"
                         r"cannot open shared|failed to load", ln)
           and "exit status" not in ln]
    if r.returncode != 0 or bad:
        raise SimError(f"ngspice run {d} failed (rc {r.returncode}): " + "; ".join(bad[:5]))
    return d, text


def includes(env, with_stdcells=True):
    """Corner models (header), the leaf cells the tool supplies, the levels, and kit cells."""
    out = [f".include {env.header}", f".include {env.netlist}"]
    out += [f".include {os.path.join(ROOT, p)}" for p in LEVELS]
    if with_stdcells:
        out.append(f".include {STDCELL}")
    return "\n".join(out)


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: a header line of names, then rows."""
    with open(path) as f:
        names = f.readline().split()
        cols = [[] for _ in names]
        for ln in f:
            p = ln.split()
            if len(p) != len(names):
                continue
            for i, v in enumerate(p):
                cols[i].append(float(v))
    if not cols or not cols[0]:
        raise SimError(f"no waveform rows in {path}")
    return {n: c for n, c in zip(names, cols)}


def crossings(t, v, level, rising=True):
    out = []
    for i in range(1, len(t)):
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            out.append(t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a))
    return out


class Waves:
    """Waveforms of one loop run: fb, ref (the detector's CK and D), tp, tn, ivdd."""

    def __init__(self, path, vdd):
        self.w = read_wrdata(path)
        self.t = self.w["time"]
        self.vdd = vdd
        self.t_end = self.t[-1]

    def col(self, name):
        n = name.lower()
        for k in self.w:
            kk = k.lower()
            if kk.startswith("v(") and kk.endswith(")"):
                kk = kk[2:-1]
            if kk == n or kk.endswith("." + n):
                return self.w[k]
        raise SimError(f"no waveform {name} (have {', '.join(self.w)})")

    def rising(self, name):
        return crossings(self.t, self.col(name), self.vdd / 2, True)

    def dco_freq(self, t_from, t_to):
        d = [a - b for a, b in zip(self.col("tp"), self.col("tn"))]
        z = [x for x in crossings(self.t, d, 0.0, True) if t_from <= x <= t_to]
        if len(z) < 10:
            raise SimError(f"DCO: {len(z)} cycles between {t_from} and {t_to}")
        return (len(z) - 1) / (z[-1] - z[0])

    def dco_drift(self, t_from, window=10e-9, t_to=None):
        """Least-squares slope (Hz/s) of the DCO frequency over windows of `window` from t_from
        to t_to (default: the end), with the windows' frequencies."""
        pts = []
        t = t_from
        t_end = self.t_end if t_to is None else min(t_to, self.t_end)
        while t + window <= t_end + 1e-15:
            pts.append((t + window / 2, self.dco_freq(t, t + window)))
            t += window
        if len(pts) < 3:
            raise SimError(f"DCO drift: {len(pts)} windows from {t_from} to {t_end}")
        mt = sum(p[0] for p in pts) / len(pts)
        mf = sum(p[1] for p in pts) / len(pts)
        slope = (sum((p[0] - mt) * (p[1] - mf) for p in pts) /
                 sum((p[0] - mt) ** 2 for p in pts))
        return slope, pts

    def slope(self, name, t_a, t_b, window=5e-9):
        """Least-squares slope (V/s) of the means of `name` over windows from t_a to t_b."""
        pts = []
        t = t_a
        while t + window <= min(t_b, self.t_end) + 1e-15:
            pts.append((t + window / 2, self.mean(name, t, t + window)))
            t += window
        if len(pts) < 3:
            raise SimError(f"slope of {name}: {len(pts)} windows from {t_a} to {t_b}")
        mt = sum(p[0] for p in pts) / len(pts)
        mv = sum(p[1] for p in pts) / len(pts)
        return (sum((p[0] - mt) * (p[1] - mv) for p in pts) /
                sum((p[0] - mt) ** 2 for p in pts))

    def mean(self, name, t_a, t_b):
        """Time average of `name` over [t_a, t_b] (trapezoids on the run's own steps: a plain
        mean of the samples leans towards where the steps crowd, the tank's fast edges)."""
        t_b = min(t_b, self.t_end)
        if not t_a < t_b:
            raise SimError(f"no samples of {name} between {t_a} and {t_b}")
        return _time_mean(self.t, self.col(name), t_a, t_b)

    def phase_errors(self):
        """FB minus REF rising edge at the detector, one per reference cycle (s)."""
        fb, ref = self.rising("fb"), self.rising("ref")
        out = []
        for tr in ref:
            near = [x for x in fb if abs(x - tr) < T_REF / 2]
            if near:
                out.append((tr, near[0] - tr))
        return out

    def power_mw(self, t_a, t_b):
        i = self.w.get("i(vdd)") or self.col("ivdd")
        t = self.t
        q = 0.0
        for k in range(1, len(t)):
            if t[k] <= t_a or t[k - 1] >= t_b:
                continue
            q += 0.5 * (i[k] + i[k - 1]) * (t[k] - t[k - 1])
        return abs(q) / (t_b - t_a) * self.vdd * 1e3


    def at(self, name, t):
        """`name` at time t, linear between samples."""
        v = self.col(name)
        i = bisect.bisect_left(self.t, t)
        if i <= 0:
            return v[0]
        if i >= len(self.t):
            return v[-1]
        t0, t1 = self.t[i - 1], self.t[i]
        return v[i - 1] + (v[i] - v[i - 1]) * (t - t0) / (t1 - t0) if t1 > t0 else v[i]

    def falling(self, name):
        return crossings(self.t, self.col(name), self.vdd / 2, False)


# ---------------------------------------------------------------- reading the closed loop

class Cycle:
    """One detector decision of the closed loop, read from the waveform.
    t_fb: FB's rising edge (50 %); err: FB - REF at the detector's pins (s, positive = FB late);
    sa: the StrongARM's own decision ('L' when ON falls to the rail, 'E' when OP does, None when
    neither output reaches its rail before FB falls); t_dec: from FB's edge until the losing output
    is within RAIL of VSS and the other within RAIL of VDD (s, None when stalled);
    latch: the SR latch (LATE, EARLY) just before the capture edge, as 'L', 'E' or None;
    dec: the captured decision LATEQ/EARLYQ after that REFB edge ('L', 'E', None: not valid);
    t_cap: that REFB rising edge."""

    def __init__(self, t_fb, err, sa, t_dec, latch, dec, t_cap):
        self.t_fb, self.err, self.sa, self.t_dec = t_fb, err, sa, t_dec
        self.latch, self.dec, self.t_cap = latch, dec, t_cap


RAIL = 0.1                  # "at the rail": within 10 % of the supply of VSS or VDD
SA_ON, SA_OP = "xa.xpd.on", "xa.xpd.op"
LATCH_L, LATCH_E = "xa.late", "xa.early"
CAP_L, CAP_E, REFB, FTN = "lateq", "earlyq", "refb", "ftn"


def _pair(hi_l, hi_e):
    return "L" if hi_l and not hi_e else "E" if hi_e and not hi_l else None


def read_cycles(w, t_from):
    """The closed loop's decisions, one per FB rising edge after t_from (Cycle)."""
    vdd = w.vdd
    fb_r, fb_f, ref, refb = w.rising("fb"), w.falling("fb"), w.rising("ref"), w.rising(REFB)
    on, op, t = w.col(SA_ON), w.col(SA_OP), w.t
    out = []
    for t_fb in [x for x in fb_r if x > t_from]:
        near = [x for x in ref if abs(x - t_fb) < T_REF / 2]
        t_off = next((x for x in fb_f if x > t_fb), None)
        t_cap = next((x for x in refb if x > t_fb), None)
        if not near or t_off is None or t_cap is None:
            continue
        sa, t_dec = None, None
        i = bisect.bisect_left(t, t_fb)
        while i < len(t) and t[i] < t_off:
            lo, hi = min(on[i], op[i]), max(on[i], op[i])
            if lo <= RAIL * vdd and hi >= (1 - RAIL) * vdd:
                sa, t_dec = ("L" if on[i] < op[i] else "E"), t[i] - t_fb
                break
            i += 1
        t_s = t_cap - 10e-12
        latch = _pair(w.at(LATCH_L, t_s) > vdd / 2, w.at(LATCH_E, t_s) > vdd / 2)
        t_q = t_cap + 1e-9
        dec = _pair(w.at(CAP_L, t_q) > vdd / 2, w.at(CAP_E, t_q) > vdd / 2)
        out.append(Cycle(t_fb, t_fb - near[0], sa, t_dec, latch, dec, t_cap))
    return out


def flip_points(cycles):
    """The in-loop flip points: for the decisions that follow a LATE and those that follow an
    EARLY decision (captured), the bracket in which the decision turns: [the latest phase read
    EARLY, the earliest phase read LATE]. Returns {'L': (lo, hi, n_late, n_early), 'E': ...}
    (s); lo or hi is None when that class holds no decision of one kind."""
    res = {}
    for prev in ("L", "E"):
        sel = [c for a, c in zip(cycles, cycles[1:]) if a.dec == prev and c.dec in ("L", "E")]
        ear = [c.err for c in sel if c.dec == "E"]
        lat = [c.err for c in sel if c.dec == "L"]
        res[prev] = (max(ear) if ear else None, min(lat) if lat else None, len(lat), len(ear))
    return res


def latencies(w, cycles):
    """The decision's latency: for each decision that reverses the last one, from its FB edge to
    the change of the fine count (FTN, the thermometer's sum) that answers it, in reference
    cycles. A reversal moves the PI sum by 2 Kp (4 codes in the acquisition gear), a repeated
    decision by Ki and the modulator's carry (0 or 1 code), so the answer is the first REFB edge
    after FB at which the count moves by more than ANSWER_CODES in the decision's direction.
    Returns the latencies and the count of reversals with no answer before the next FB edge
    but one."""
    refb = w.rising(REFB)
    vdd = w.vdd
    out, missed = [], 0
    for k in range(1, len(cycles)):
        a, c = cycles[k - 1], cycles[k]
        if c.dec not in ("L", "E") or a.dec not in ("L", "E") or c.dec == a.dec:
            continue
        sign = -1 if c.dec == "L" else 1          # LATE: DCO slow, fewer units
        t_end = c.t_fb + 2.5 * T_REF
        found = None
        for t_e in [x for x in refb if c.t_fb < x < t_end]:
            before = w.at(FTN, t_e - 0.2e-9) / vdd
            after = w.at(FTN, t_e + 1e-9) / vdd
            if sign * (after - before) > ANSWER_CODES:
                mid = (before + after) / 2 * vdd
                i = bisect.bisect_left(w.t, t_e - 0.2e-9)
                col = w.col(FTN)
                while i < len(w.t) and sign * (col[i] - mid) < 0:
                    i += 1
                found = w.t[min(i, len(w.t) - 1)]
                break
        if found is None:
            missed += 1
        else:
            out.append((found - c.t_fb) / T_REF)
    return out, missed


ANSWER_CODES = 2.5


SETTLE_TAIL = 20     # cycles at the run's end that give the steady limit cycle's envelope
SETTLE_STEPS = 2     # the envelope's widening and the tail's steadiness, in proportional steps


def settle(errs, step, tail=SETTLE_TAIL):
    """Settling, decided from the phase a reference cycle (errs, s, from the release on).
    step: one proportional step's phase move (Kp codes held one cycle). The steady limit cycle's
    envelope is the range of the last `tail` cycles widened by SETTLE_STEPS steps on each side
    (those cycles hold a few periods of the limit cycle, whose excursions differ by about a step
    from period to period); the tail is steady when the means of its two halves differ by less
    than SETTLE_STEPS steps (a slew still going moves them apart by about tail/2 steps). settle
    is the first cycle (0 at release) from which every later phase lies inside the envelope.
    Returns (settle, lo, hi); settle is None when the tail is not steady or too short."""
    if len(errs) < tail:
        return None, None, None
    last = errs[-tail:]
    h = tail // 2
    w = SETTLE_STEPS * step
    lo, hi = min(last) - w, max(last) + w
    if abs(sum(last[:h]) / h - sum(last[h:]) / (tail - h)) >= w:
        return None, lo, hi
    k = len(errs)
    while k > 0 and lo <= errs[k - 1] <= hi:
        k -= 1
    return k, lo, hi


def write_trajectory(path, rows):
    with open(path, "w") as f:
        f.write("t_ref_s,fb_minus_ref_s\n")
        for t, e in rows:
            f.write(f"{t:.6e},{e:.6e}\n")


# The wake burst: WAKE_PULSES pulses of REF, high from WAKE_T0 + k WAKE_PERIOD for WAKE_HIGH,
# the same in every run, so that the logic comes out of reset and takes the bench's register
# writes on the same REFB edges (one a pulse, at its falling edge) whatever REF's phase. Edge 0
# and 1 release the reset synchroniser; edges 2 to 6 take the writes (wake_writes).
WAKE_T0, WAKE_HIGH, WAKE_PERIOD, WAKE_PULSES = 0.3, 0.5, 1.0, 7
REF_WAKE_NS = (WAKE_T0, WAKE_T0 + (WAKE_PULSES - 1) * WAKE_PERIOD + WAKE_HIGH)
REF_MIN_DELAY_NS = 8.0      # the periodic edges start at or after this
RST_NS = (0.05, 0.2)        # the logic's asynchronous reset: rst_n high at the DC point, low
                            # between these (a falling edge, which the RTL's reset needs)
REFB_LAG_NS = 0.3           # REFB's rise after REF's fall (refbuf and the 50 ohm source: ~0.27 ns)


def ref_pwl(name, node, delay_ns, t_stop_ns, vdd, edge_ns=0.1):
    """The 100 MHz reference as a PWL: the wake burst, then rising edges at delay_ns + k 10 ns
    (delay_ns in [REF_MIN_DELAY_NS, +10) ns), high for 5 ns, with edge_ns edges."""
    pts = [(0, 0)]
    for k in range(WAKE_PULSES):
        a = WAKE_T0 + k * WAKE_PERIOD
        pts += [(a, 0), (a + edge_ns, vdd), (a + WAKE_HIGH, vdd), (a + WAKE_HIGH + edge_ns, 0)]
    t = delay_ns
    while t < t_stop_ns:
        pts += [(t, 0), (t + edge_ns, vdd), (t + 5.0, vdd), (t + 5.0 + edge_ns, 0)]
        t += 10.0
    body = " ".join(f"{x:.5f}n {y:g}" for x, y in pts)
    return f"{name} {node} 0 PWL({body})"


def ref_delay_for(t_fb, err_s, d_rb):
    """The source delay (ns, in [2, 12)) that puts REF's detector crossing err_s before t_fb,
    given d_rb, the crossing's lag behind the source's delay."""
    x = ((t_fb - err_s - d_rb) * 1e9 - REF_MIN_DELAY_NS) % 10.0  # noqa: E501
    return REF_MIN_DELAY_NS + x


def release_time_ns(ref_delay_ns, after_ns):
    """A moment well clear of REFB's rising edges (REF's falling edges at delay + 5 ns + k T),
    a quarter period after REF's rising edge, at or after after_ns."""
    k = math.ceil((after_ns - ref_delay_ns - 2.5) / 10.0)
    return ref_delay_ns + 2.5 + 10.0 * k


# ---------------------------------------------------------------- dco fit

class DcoFit:
    """1/f^2 = a0 + a_cb*CB + a_ft*FT: the tank law 1/f^2 = 4 pi^2 L C with C linear in codes."""

    def __init__(self, pts):
        # pts: list of (cb, ft, f). Two coarse points at mid fine, two fine points in one band.
        (c1, m1, f1), (c2, m2, f2), (c3, m3, f3), (c4, m4, f4) = pts
        self.a_cb = (f2 ** -2 - f1 ** -2) / (c2 - c1)
        self.a_ft = (f4 ** -2 - f3 ** -2) / (m4 - m3)
        self.a0 = f1 ** -2 - self.a_cb * c1 - self.a_ft * m1
        self.pts = pts

    def f(self, cb, ft):
        return (self.a0 + self.a_cb * cb + self.a_ft * ft) ** -0.5

    def predict(self, f_t, mid=16.0):
        band = round((f_t ** -2 - self.a0 - self.a_ft * mid) / self.a_cb)
        band = max(0, min(127, band))
        fine = (f_t ** -2 - self.a0 - self.a_cb * band) / self.a_ft
        return band, fine

    def lsb_hz(self, band):
        return self.f(band, 16) - self.f(band + 1, 16)

    def fine_hz(self, band):
        return self.f(band, 16) - self.f(band, 17)


def _code_levels(cb, ft, vdd):
    """The dco level's port levels: CBk high adds a coarse bit; FTk LOW adds a fine unit (its
    drive is active low, ip/dco_fbank.sp)."""
    return ([vdd if (cb >> k) & 1 else 0 for k in range(NB_CB)],
            [0 if i < ft else vdd for i in range(NB_FT)])


def code_sources(cb, ft, vdd, prefix="VC"):
    """DC sources on the dco level's code ports cb<k>, ft<i> (dco fit only: codes held)."""
    c, f = _code_levels(cb, ft, vdd)
    return "\n".join([f"{prefix}CB{k} cb{k} 0 {v}" for k, v in enumerate(c)] +
                     [f"{prefix}FT{i} ft{i} 0 {v}" for i, v in enumerate(f)])


def dco_level(env, cb, ft):
    """The dco level with its real loads (bias_mirror, div2_cml, outbuf and its loads), codes held
    by DC sources."""
    vdd = env.vdd
    cbs = " ".join(f"cb{k}" for k in range(NB_CB))
    fts = " ".join(f"ft{i}" for i in range(NB_FT))
    return f"""{includes(env)}
.option method=trap
VDD vdd 0 {vdd}
IREF vdd iref 20u
XB iref vbn vdd 0 bias_mirror
XD tp tn vbn {cbs} {fts} vdd 0 dco
XDIV tp tn vbn ck2 vdd 0 div2_cml
XOB tp tn vdd clk1 clk2 clk4 vdd 0 outbuf
{outbuf_loads()}
CL2 ck2 0 5f
{code_sources(cb, ft, vdd)}
Bvd vd 0 V=v(tp)-v(tn)
Bcm cm 0 V=(v(tp)+v(tn))/2"""


def _fit_run(env, name, cb, ft):
    """One transient of the dco with its real loads at (CB, FT); returns (f, state)."""
    vdd = env.vdd
    # the lowest coarse bit that is off: its plates' swing, for the loop decks' plate presets
    off = next((k for k in range(NB_CB) if not (cb >> k) & 1), None)
    plate = "" if off is None else f"""
* an off unit's bottom plates (bit {off}): VM at the DC point and each plate's half swing
meas tran vm0 FIND v(xd.xcb.vm) AT=1p
meas tran pah MAX v(xd.xcb.a{off}) FROM=16n TO=28n
meas tran pal MIN v(xd.xcb.a{off}) FROM=16n TO=28n
meas tran pbh MAX v(xd.xcb.b{off}) FROM=16n TO=28n
meas tran pbl MIN v(xd.xcb.b{off}) FROM=16n TO=28n
echo "plate $&vm0 $&pah $&pal $&pbh $&pbl"
"""
    body = f"""dco fit at {env.corner}, CB {cb}, FT {ft}
{dco_level(env, cb, ft)}
* the tail near its oscillating mean (0.29-0.33 V at tt), so that the start of the oscillation
* kicks VBN little (docs/notes/dco-vbn-kick.md); the run measures the mean the loop decks preset
.ic v(tp)={vdd/2 + 0.1} v(tn)={vdd/2 - 0.1} v(xd.xc.tail)=0.3
.control
set num_threads=1
* 12 ns to settle, then the period over 40 cycles, at the loop deck's step ceiling
tran 2p 28n 0 6p
meas tran ta WHEN v(vd)=0 RISE=1 FROM=12n
meas tran tb WHEN v(vd)=0 RISE=41 FROM=12n
let f = 40/(tb-ta)
echo "fit $&f"
* the oscillating steady state, for the loop decks' preset voltages
meas tran cm AVG v(cm) FROM=16n TO=28n
meas tran tl AVG v(xd.xc.tail) FROM=16n TO=28n
meas tran sw MAX v(vd) FROM=16n TO=28n
* VBN and the bias filter's input node (the mirror's diode, IREF): VBN's mean in oscillation
* against its DC value, which is V(IREF) (no DC current in the filter resistor)
meas tran vb AVG v(vbn) FROM=16n TO=28n
meas tran vi AVG v(iref) FROM=16n TO=28n
echo "state $&cm $&tl $&sw $&vb $&vi"{plate}
.endc
.end
"""
    d, text = run_ngspice(env, name, body)
    f, state, pl = None, None, (None, None, None)
    for ln in text.splitlines():
        m = re.match(r"plate (\S+) (\S+) (\S+) (\S+) (\S+)$", ln.strip())
        if m:
            vm0, pah, pal, pbh, pbl = (float(x) for x in m.groups())
            pl = (vm0, (pah - pal) / 2, (pbh - pbl) / 2)
            if not (0 < vm0 < vdd and 0 < pl[1] < vdd and 0 < pl[2] < vdd):
                raise SimError(f"dco fit {name}: plate measures out of range: {m.groups()}")
        m = re.match(r"fit (\S+)$", ln.strip())
        if m:
            f = float(m.group(1))
        m = re.match(r"state (\S+) (\S+) (\S+) (\S+) (\S+)$", ln.strip())
        if m:
            state = tuple(float(x) for x in m.groups())
    if f is None or not 1e9 < f < 6e9:
        raise SimError(f"dco fit {name}: frequency missing or out of range: {f}")
    if state is None or not all(0 < x < vdd for x in state[:2] + state[3:]) \
            or not 0.2 < state[2] < 2 * vdd:
        raise SimError(f"dco fit {name}: steady-state measures missing or out of range: {state}")
    if off is not None and pl[0] is None:
        raise SimError(f"dco fit {name}: plate measures missing")
    return f, state + pl


def _fit_runs(env, name, settings):
    """The dco fit's transients at each (CB, FT), side by side (an ngspice process each, one
    thread); returns [(cb, ft, f)] and the steady states."""
    with concurrent.futures.ThreadPoolExecutor(max_workers=procs(len(settings))) as pool:
        jobs = [pool.submit(_fit_run, env, f"{name}_{n}", cb, ft)
                for n, (cb, ft) in enumerate(settings)]
        res = [j.result() for j in jobs]
    return ([(cb, ft, f) for (cb, ft), (f, _) in zip(settings, res)],
            [state for _, state in res])


def dco_fit(env, f_target, band_guess=64, local=True):
    """The coarse law from (0,16), (127,16) and the fine law from (B,0), (B,32); then (local) the
    fine law again in the band that the first fit predicts, (b,0) and (b,32), with the coarse slope
    kept. Without local, the first fit and the steady state of its runs at band B."""
    coarse, cstates = _fit_runs(env, "dco_fit", [(0, 16), (127, 16), (band_guess, 0),
                                                 (band_guess, 32)])
    fit = DcoFit(coarse)
    if not local:
        fit.state = State(*(None if None in x else sum(x) / 2 for x in zip(*cstates[2:])))
        if fit.state.vm0 is not None:
            bank_steady(env, fit.state, f_target)
        return fit
    band, _ = fit.predict(f_target)
    local, states = _fit_runs(env, "dco_fit_local", [(band, 0), (band, 32)])
    (b0, _, fa), (_, _, fb) = local
    # 1/f^2 = a0 + a_cb*CB + a_ft*FT, through the two local points, coarse slope from the first fit
    pts = [(b0, 16, (fa ** -2 + 0.5 * (fb ** -2 - fa ** -2)) ** -0.5),
           (b0 + 1, 16, (fa ** -2 + 0.5 * (fb ** -2 - fa ** -2) + fit.a_cb) ** -0.5),
           local[0], local[1]]
    out = DcoFit(pts)
    # the steady state in the target band, mean of its two runs: tank common mode, tail, swing,
    # VBN, V(IREF), and VM with an off unit's plate swings (None when the band has no off bit)
    out.state = State(*(None if None in x else sum(x) / len(states) for x in zip(*states)))
    if out.state.vm0 is not None:
        bank_steady(env, out.state, f_target)
    return out


class State:
    """The dco's oscillating steady state as the fit measured it: tank common mode, tail, swing
    (the loop decks' presets), and the means of VBN and V(IREF) over the fit's 16 to 28 ns (the
    loop bench sets its pre-run B's VBN preset from V(IREF)); the coarse bank's VM at the DC
    point and an off unit's plate half swings over the same window, A's (coupled to TP) and B's
    (to TN). bank_steady() adds an off unit's plates in their steady state at the decks' starting
    phase (pk_a, pk_b) and bank_kick() the start's kick, from which the loop decks preset the off
    plates and VM (at its DC point less the kick)."""

    def __init__(self, cm, tail, swing, vbn, iref, vm0=None, plate_a=None, plate_b=None):
        self.cm, self.tail, self.swing, self.vbn, self.iref = cm, tail, swing, vbn, iref
        self.vm0, self.plate_a, self.plate_b = vm0, plate_a, plate_b
        self.pk_a = self.pk_b = self.mean_a = self.mean_b = self.psi = None
        # the decks' start kick on VM and the off plates (bank_kick), taken off their presets
        self.kick_vm, self.kick_a, self.kick_b = 0.0, {}, {}
        self.kick_units = None

    def __iter__(self):
        return iter((self.cm, self.tail, self.swing))


def coil_phase(f_hz):
    """The tank's phase at which the loop decks start it (design review N21, N27). The decks preset
    TP and TN, and the operating point, with the coil a short at DC, then carries the current
    (TP - TN) / Rs through Ls into the run: preset at the swing's peak, that is ten times the
    steady peak current and the first cycle swings to three times the steady swing, which kicks
    the bank's plates, VM and VBN. With vd = A cos(theta), the coil's current is
    A / |Rs + jwLs| cos(theta - psi), psi = atan(wLs / Rs); at theta = psi both agree with the
    operating point's (vd / Rs). Returns psi (rad), from ip/coil.sp's Ls and Rs."""
    vals = {}
    for ln in open(os.path.join(ROOT, "ip", "coil.sp")):
        p = ln.split()
        if len(p) >= 4 and p[0] in ("Ls", "Rs"):
            m = re.match(r"([0-9.eE+-]+)([a-zA-Z]*)$", p[3])
            vals[p[0]] = float(m.group(1)) * {"": 1, "n": 1e-9, "p": 1e-12}[m.group(2).lower()]
    if set(vals) != {"Ls", "Rs"}:
        raise SimError(f"ip/coil.sp: Ls and Rs not found ({vals})")
    return math.atan(2 * math.pi * f_hz * vals["Ls"] / vals["Rs"])


# bank_steady: the off unit under the tank's steady swing, from its DC point, to this long; its
# plates settle through their transmission gates with ~15 to 25 ns, so 400 ns leaves e^-16 of the
# start; the last BANK_AVG_NS are read, and the BANK_AVG_NS before them must agree within
# BANK_AGREE_V (else the run has not settled: an error)
BANK_STEADY_NS, BANK_AVG_NS, BANK_AGREE_V = 400.0, 30.0, 1e-4


def bank_steady(env, state, f_hz):
    """The coarse bank's off plates in their steady state under the tank's swing (design review
    N21, N27): one unit cell with its bias (n = 1) and its share of the plate line, CB = 0, VM at
    the bank's DC point (the plates carry no DC, so VM rests there), TP and TN driven as the fit's
    steady oscillation (common mode cm, differential peak swing) at f_hz, from the DC point for
    BANK_STEADY_NS. The plates settle only through their transmission gates (~20 ns), so the loop
    decks, started from the fit's window (16 to 28 ns), would drift with them at several MHz/us;
    the unit's plates at the decks' starting phase (coil_phase) over its last BANK_AVG_NS are the
    decks' presets. Sets state.pk_a, pk_b (at that phase), mean_a, mean_b and psi; a few seconds
    of CPU."""
    vdd, a = env.vdd, state.swing / 2
    psi = coil_phase(f_hz)
    t_on = BANK_STEADY_NS - 2 * BANK_AVG_NS
    body = f"""bank_steady at {env.corner}: one coarse unit, off, under the tank's steady swing
{includes(env, with_stdcells=False)}
.option method=trap
VDD vdd 0 {vdd}
VVM vm 0 {state.vm0:.6f}
* TP = cm + a cos(wt + psi), TN = cm - a cos(wt + psi): the decks' starting phase at each whole period
VTP tp 0 SIN({state.cm:.5f} {a:.5f} {f_hz:.9g} 0 0 {90 + math.degrees(psi):.4f})
VTN tn 0 SIN({state.cm:.5f} {-a:.5f} {f_hz:.9g} 0 0 {90 + math.degrees(psi):.4f})
VCB cb 0 0
XU tp tn pa pb cb 0 dco_cbank_unit
XS pa pb cb vm vdd 0 dco_cbank_bias n=1
CPA pa 0 0.4f   $ the unit's share of its plate line, as estimated before the bank was drawn (its drawn line is in the extraction)
CPB pb 0 0.4f   $ as CPA
.control
set num_threads=1
tran 1p {BANK_STEADY_NS:g}n {t_on:g}n 5p
meas tran ma1 AVG v(pa) FROM={t_on:g}n TO={t_on + BANK_AVG_NS:g}n
meas tran mb1 AVG v(pb) FROM={t_on:g}n TO={t_on + BANK_AVG_NS:g}n
meas tran ma2 AVG v(pa) FROM={t_on + BANK_AVG_NS:g}n TO={BANK_STEADY_NS:g}n
meas tran mb2 AVG v(pb) FROM={t_on + BANK_AVG_NS:g}n TO={BANK_STEADY_NS:g}n
set wr_singlescale
set wr_vecnames
wrdata plates.txt v(tp) v(pa) v(pb)
echo "bank $&ma1 $&mb1 $&ma2 $&mb2"
.endc
.end
"""
    d, text = run_ngspice(env, "bank_steady", body)
    m = next((re.match(r"bank (\S+) (\S+) (\S+) (\S+)$", ln.strip()) for ln in text.splitlines()
              if ln.strip().startswith("bank ")), None)
    if m is None:
        raise SimError("bank_steady: the plates' means are missing")
    ma1, mb1, ma2, mb2 = (float(x) for x in m.groups())
    if abs(ma2 - ma1) > BANK_AGREE_V or abs(mb2 - mb1) > BANK_AGREE_V:
        raise SimError(f"bank_steady: the plates have not settled (A {ma1:.5f} then {ma2:.5f}, "
                       f"B {mb1:.5f} then {mb2:.5f} V)")
    w = read_wrdata(os.path.join(d, "plates.txt"))
    t = w["time"]
    t0 = t_on * 1e-9 + BANK_AVG_NS * 1e-9
    pk = [t0 + (k + 1) / f_hz for k in range(int(BANK_AVG_NS * 1e-9 * f_hz) - 1)]
    state.pk_a = sum(_interp(t, w["v(pa)"], x) for x in pk) / len(pk)
    state.pk_b = sum(_interp(t, w["v(pb)"], x) for x in pk) / len(pk)
    state.mean_a, state.mean_b, state.psi = ma2, mb2, psi
    return state


def off_units(band):
    """Coarse units off at band (CB = 1 connects a unit)."""
    return (1 << NB_CB) - 1 - band


# bank_kick: three equal windows of whole DCO cycles from the first rising zero crossing after
# KICK_FROM_NS to the run's end (the tank's own start is over within a cycle)
KICK_FROM_NS = 1.0


def bank_kick(runs, state, band):
    """The coarse bank's start at a loop deck (design review N21, N27). Started with VM at its DC
    point and the off plates at bank_steady's values, the decks' first cycle still moves VM and
    the off plates by a few mV (at tt +3 mV), and the level's own steady state sits up to ~2 mV
    from the unit's; both relax through the transmission gates with ~15 to 20 ns and move the DCO
    by ~1 MHz/us at the first decision. The start is the same at every run from the same presets,
    so the later decks preset VM and the plates less what the first runs show: for VM and an off
    unit's two plates, the means over three equal windows of whole cycles (m0, m1, m2, from
    KICK_FROM_NS to the end) of each run give the settled value m_inf = (m0 m2 - m1^2) / (m0 + m2
    - 2 m1) and the decay r = (m2 - m1) / (m1 - m0) of one exponential; its deviation
    extrapolated to the start is the kick. A change under KICK_MIN_V between windows counts as
    none. Each off bit's plates apart. Averaged over the runs; sets state.kick_vm, kick_a and
    kick_b (by bit), kick_units."""
    if state.kick_units is not None:
        raise SimError("bank_kick: the presets already carry a kick")
    offs = [k for k in range(NB_CB) if not (band >> k) & 1]
    names = ["xdco.xcb.vm"] + [f"xdco.xcb.{p}{k}" for k in offs for p in "ab"]
    out = []
    for w in runs:
        d = [a - b for a, b in zip(w.col("tp"), w.col("tn"))]
        z = [x for x in crossings(w.t, d, 0.0, True) if x >= KICK_FROM_NS * 1e-9]
        n = (len(z) - 1) // 3
        if n < 10:
            raise SimError("bank_kick: too few DCO cycles")
        edges = [z[0], z[n], z[2 * n], z[3 * n]]
        h = edges[1] - edges[0]
        row = []
        for name in names:
            m = [_time_mean(w.t, w.col(name), edges[i], edges[i + 1]) for i in range(3)]
            row.append(_kick(m, h, edges[0]))
        out.append(row)
    mean = [sum(x) / len(out) for x in zip(*out)]
    state.kick_vm = mean[0]
    state.kick_a = {k: mean[1 + 2 * i] for i, k in enumerate(offs)}
    state.kick_b = {k: mean[2 + 2 * i] for i, k in enumerate(offs)}
    state.kick_units = off_units(band)
    return state


KICK_MIN_V = 5e-5


def _kick(m, h, t0):
    """The deviation at t = 0 of one exponential whose means over [t0, t0 + h], [t0 + h,
    t0 + 2h], [t0 + 2h, t0 + 3h] are m (0 when it barely moves or does not decay)."""
    d0, d1 = m[1] - m[0], m[2] - m[1]
    if abs(d0) < KICK_MIN_V:
        return 0.0
    r = d1 / d0
    if not 0.0 < r < 0.9:
        raise SimError(f"bank_kick: the means {m} do not decay as one exponential")
    m_inf = m[0] + d0 / (1 - r)
    tau = -h / math.log(r)
    # a window's mean of X exp(-t / tau) over [a, a + h] is X tau / h (e^(-a/tau) - e^(-(a+h)/tau))
    return (m[0] - m_inf) * h / (tau * (math.exp(-t0 / tau) - math.exp(-(t0 + h) / tau)))


def _time_mean(t, v, t_a, t_b):
    """Time average of v over [t_a, t_b] (trapezoids on the run's own steps)."""
    i = bisect.bisect_left(t, t_a)
    j = bisect.bisect_right(t, t_b)
    xs = [t_a] + list(t[i:j]) + [t_b]
    ys = [_interp(t, v, t_a)] + list(v[i:j]) + [_interp(t, v, t_b)]
    return sum((xs[k + 1] - xs[k]) * (ys[k + 1] + ys[k]) / 2
               for k in range(len(xs) - 1)) / (t_b - t_a)


def _interp(t, v, x):
    i = bisect.bisect_left(t, x)
    if i < len(t) and t[i] == x:
        return v[i]
    if i <= 0 or i >= len(t):
        raise SimError(f"interpolation at {x} outside the run")
    return v[i - 1] + (v[i] - v[i - 1]) * (x - t[i - 1]) / (t[i] - t[i - 1])


def outbuf_loads(prefix=""):
    """Each outbuf output into 100 fF and an sg13g2_buf_8 (architecture, outbuf row)."""
    out = []
    for n in ["clk1", "clk2", "clk4"]:
        out.append(f"C{prefix}{n} {n} 0 100f")
        out.append(f"XL{prefix}{n} {n}_b {n} vdd 0 sg13g2_buf_8")
        out.append(f"C{prefix}{n}_b {n}_b 0 100f")
    return "\n".join(out)


# ---------------------------------------------------------------- the loop decks

# Register addresses and CTRL bits (rtl/registers.sv; the README's register table).
REG_CTRL, REG_MAN_CB, REG_MAN_FT, REG_SETTLE, REG_LOCK_CNT = 0x0, 0x1, 0x2, 0x3, 0x7
CTRL_EN, CTRL_MANUAL, CTRL_SEARCH_DIS, CTRL_RESTART_DIS, CTRL_GEAR_OVR = 1, 2, 4, 8, 16
# The loop run's lock count (LOCK_CNT): 16 good cycles, about two of the acquisition gear's limit
# cycles. The start's slew is one run of LATE longer than the gear's limit (26 cycles from 19 ps
# at band 66, tt), so the count starts after it and LOCK can rise inside the hold window; with 32
# it came after the run's end (docs/notes/loop-lock-flag.md).
LOCK_CNT_RUN = 16


def manual_ctrl(gear, enable):
    """CTRL for the transistor loop run (R1): manual start with the presets, search and restart
    disabled, the gear forced; EN as given."""
    return ((CTRL_EN if enable else 0) | CTRL_MANUAL | CTRL_SEARCH_DIS | CTRL_RESTART_DIS
            | CTRL_GEAR_OVR | (gear << 5))


def wake_writes(band, fine, gear):
    """The register writes of the wake burst, in order, one a wake REFB edge from edge 2 on:
    CTRL (EN 0), the manual band and integral (5.11), no bias-settle wait (the bench presets the
    voltages), and the run's lock count."""
    ft = int(round(fine * 2048))
    if not 0 <= ft < 65536:
        raise SimError(f"integral preset {fine} out of range")
    return [(REG_CTRL, manual_ctrl(gear, False)), (REG_MAN_CB, band), (REG_MAN_FT, ft),
            (REG_SETTLE, 0), (REG_LOCK_CNT, LOCK_CNT_RUN)]


def manual_fine(fine):
    """The integral the logic holds for a preset `fine`: MAN_FT is 5.11."""
    return round(fine * 2048) / 2048.0


def bus_sources(writes, vdd):
    """PWL sources on the register bus nodes (bus_we, bus_a0..3, bus_d0..15) for a list of
    (t_on_ns, t_off_ns, addr, data): each write is held from t_on to t_off, and taken at the REFB
    edge inside."""
    bits = {"bus_we": lambda a, d: 1}
    bits.update({f"bus_a{k}": (lambda a, d, k=k: (a >> k) & 1) for k in range(4)})
    bits.update({f"bus_d{k}": (lambda a, d, k=k: (d >> k) & 1) for k in range(16)})
    out = []
    for node, f in bits.items():
        pts = [(0.0, 0)]
        for t_on, t_off, a, d in writes:
            if f(a, d):
                pts += [(t_on, 0), (t_on + 0.02, vdd), (t_off, vdd), (t_off + 0.02, 0)]
        body = " ".join(f"{x:.4f}n {y:g}" for x, y in pts)
        out.append(f"V{node} {node} 0 PWL({body})")
    return "\n".join(out)


def logic_lines(band, fine, gear, release_ns, clk, lateq, earlyq, cnt, fti, cbi, outs, vdd):
    """The whole logic (pll_ctrl) in d_cosim (cosim/pll_ctrl_dcosim.sp), driven as the bench's
    manual start: its asynchronous reset at the start, the wake writes (the presets), and, at
    release_ns (None: never), the write of CTRL with EN, taken at the next REFB edge. outs: the
    nodes of cnten, rstb, lock, cal_fail, gear0, gear1."""
    writes = []
    for j, (a, d) in enumerate(wake_writes(band, fine, gear)):
        # held from 0.5 ns before to 0.4 ns after the expected REFB edge (wake edge 2 + j)
        t_edge = WAKE_T0 + WAKE_HIGH + (2 + j) * WAKE_PERIOD + REFB_LAG_NS
        writes.append((t_edge - 0.5, t_edge + 0.4, a, d))
    if release_ns is not None:
        writes.append((release_ns, release_ns + 5.0, REG_CTRL, manual_ctrl(gear, True)))
    bus = " ".join(["bus_we"] + [f"bus_a{k}" for k in range(4)] + [f"bus_d{k}" for k in range(16)])
    ports = " ".join([clk, "lrstn", cnt, lateq, earlyq, bus] + cbi + fti + list(outs))
    return (f".include {os.path.join(ROOT, 'cosim', 'pll_ctrl_dcosim.sp')}\n"
            f".model pll_ctrl_cosim d_cosim simulation=\"{COSIM_SO}\" delay=10p\n"
            f"VLRSTN lrstn 0 PWL(0 {vdd} {RST_NS[0]}n {vdd} {RST_NS[0] + 0.02}n 0 "
            f"{RST_NS[1]}n 0 {RST_NS[1] + 0.02}n {vdd})\n"
            f"{bus_sources(writes, vdd)}\n"
            f"XLOGIC {ports} pll_ctrl_dcosim")


# Saved in every loop deck: FB and REF at the detector, the tank, the supply current, VBN and
# V(IREF); the StrongARM's outputs, the SR latch, the captured decisions, REFB, the fine count,
# and the logic's LOCK, gear and CAL_FAIL.
SAVED = ("v(xa.fb) v(xa.ref) v(xa.tp) v(xa.tn) i(vdd) v(xa.vbn) v(iref) "
         f"v({SA_ON}) v({SA_OP}) v({LATCH_L}) v({LATCH_E}) v({CAP_L}) v({CAP_E}) "
         f"v({REFB}) v({FTN}) v(llock) v(lgear0) v(lgear1) v(lcalf)")


# The loop decks' largest time step: 50 steps a 3 GHz cycle, as frequency needs (known here);
# the step sets a run's cost, since the loop deck's devices are evaluated at every step.
LOOP_TMAX_PS = 6.6

CODES_FROM_LOGIC_NS = 8.0   # the codes come from the logic from here on (the presets are its codes by ~6 ns)


def preset_codes(band, fine, vdd):
    """The codes into pll_analog: the logic's presets until CODES_FROM_LOGIC_NS, the logic's
    outputs (nodes lcbi<k>, lfti<i>) after. The logic shows its reset codes until the wake writes
    have set the presets (~6 ns); without this the bank would switch from them to the preset band, and its
    off-state bias node VM, dipped by the units turning on, would recover over ~100 ns, moving
    the DCO by several fine codes while the bench reads its drift
    (docs/notes/loop-bank-start.md). From the wake edge on the two are equal, so the hand-over
    is seamless."""
    ip = int(round(fine * 2048))
    n_ft = (ip >> 11) + ((ip >> 10) & 1)          # round(MAN_FT), as the logic loads it
    t = CODES_FROM_LOGIC_NS * 1e-9
    out = ["* the codes: the presets from the start (the DC point), the logic's from "
           f"{CODES_FROM_LOGIC_NS:g} ns on"]
    for k in range(NB_CB):
        lv = vdd if (band >> k) & 1 else 0
        out.append(f"Bpcb{k} cbi{k} 0 V=time<{t:g} ? {lv:g} : v(lcbi{k})")
    for i in range(NB_FT):
        lv = vdd if i < n_ft else 0
        out.append(f"Bpft{i} fti{i} 0 V=time<{t:g} ? {lv:g} : v(lfti{i})")
    return "\n".join(out)


def loop_deck(env, band, fine, release_ns, ref_delay_ns, t_stop_ns, gear=0, title="loop",
              state=None, vbn=None):
    vdd = env.vdd
    cm, tail, swing = state if state else (vdd / 2, None, 0.3)
    saved = SAVED
    # the tank at the phase psi past TP's peak, where the operating point's coil current is the
    # steady oscillation's (coil_phase); at its peak without bank_steady's presets
    vd0 = swing * (math.cos(state.psi) if state is not None and state.psi is not None else 1.0)
    ic = f".ic v(xa.tp)={cm + vd0 / 2:.5f} v(xa.tn)={cm - vd0 / 2:.5f}"
    if tail is not None:
        ic += f" v(xa.xdco.xc.tail)={tail:.4f}"
    if vbn is not None:
        ic += f" v(xa.vbn)={vbn:.6f}"
    if state is not None and state.pk_a is not None:
        # the coarse bank in its steady state (design review N21, N27): VM at its DC point, where
        # it rests under the swing (the off plates carry no DC), and the off units' plates where
        # the steady oscillation puts them at the tank's starting phase (bank_steady); on units'
        # plates are held at VSS by their switch
        # less the start's kick that bank_kick measured in an earlier deck, VM's in proportion to
        # the units off
        n_off = off_units(band)
        kvm = state.kick_vm * n_off / state.kick_units if state.kick_units else 0.0
        ic += f" v(xa.xdco.xcb.vm)={state.vm0 - kvm:.5f}"
        # each bit's own kick where it was measured, else their mean (a bit's plates differ a
        # little with its CB line's ripple, which grows with the bit's switches)
        ka = sum(state.kick_a.values()) / len(state.kick_a) if state.kick_a else 0.0
        kb = sum(state.kick_b.values()) / len(state.kick_b) if state.kick_b else 0.0
        saved += " v(xa.xdco.xcb.vm)"
        for k in range(NB_CB):
            if not (band >> k) & 1:
                ic += (f" v(xa.xdco.xcb.a{k})={state.pk_a - state.kick_a.get(k, ka):.5f}"
                       f" v(xa.xdco.xcb.b{k})={state.pk_b - state.kick_b.get(k, kb):.5f}")
                saved += f" v(xa.xdco.xcb.a{k}) v(xa.xdco.xcb.b{k})"
    cbi = [f"cbi{k}" for k in range(NB_CB)]
    fti = [f"fti{i}" for i in range(NB_FT)]
    return f"""kurrin-coil {title} at {env.corner}: the whole transistor loop with the logic in d_cosim
{includes(env)}
* KLU, as in the dco bench. No gmin stepping: with KLU it meets a singular matrix at a device's
* noise node before it recovers; source stepping finds the operating point
* (docs/notes/loop-runtime.md)
.option method=trap klu gminsteps=0
* supply of the IP (analog blocks and kit cells); the logic's own supply is not simulated here
VDD vdd 0 {vdd}
* the outside world: 20 uA bias current, the 100 MHz reference through 50 ohm with 100 ps edges
* (the wake burst first: the logic leaves reset and takes the bench's register writes on its
* REFB edges, the same in every run)
IREF vdd iref 20u
{ref_pwl("VREFS", "refs", ref_delay_ns, t_stop_ns, vdd)}
RREFS refs refin 50
* the logic's RSTB and CNTEN through kit buffers (RSTB_N is retimed to CK2 inside pll_analog);
* with restart disabled the logic releases the divider once CTRL is written (~3 ns), and CNTEN
* stays low (search disabled); output enabled
XRSTB rstb lrstb vdd 0 sg13g2_buf_1
XCNTEN cnten lcnten vdd 0 sg13g2_buf_1
XA refin iref rstb cnten vdd {" ".join(cbi)} {" ".join(fti)} lateq earlyq refb clk1 clk2 clk4 cntb vdd 0 pll_analog
{outbuf_loads()}
CCNTB cntb 0 5f
* the logic's clock tree on REFB: one sg13g2_buf_4 (refbuf carries its replica on REF) and the
* tree's own load beyond it; the logic in d_cosim loads REFB with nothing
XCT lclk refb vdd 0 sg13g2_buf_4
CLCLK lclk 0 20f
* the logic: manual start (presets, gear forced), enabled by the bench's write at release_ns
{logic_lines(band, fine, gear, release_ns, "refb", "lateq", "earlyq", "cntb",
             [f"l{n}" for n in fti], [f"l{n}" for n in cbi],
             ("lcnten", "lrstb", "llock", "lcalf", "lgear0", "lgear1"), vdd)}
{preset_codes(band, fine, vdd)}
* the fine count read from the waveform: the thermometer's sum (in units of vdd)
Bftn ftn 0 V={"+".join(f"v({n})" for n in fti)}
* voltages preset: the tank at its oscillating common mode and swing peak, the DCO's tail node at
* its oscillating mean (the dco fit's steady state), so that the oscillation's start does not kick
* VBN through the tail device (docs/notes/dco-vbn-kick.md). VBN, where given, is preset so that
* the start's kick leaves it at V(IREF)'s mean, where the filter carries no current (benches/loop.py)
{ic}
.control
set num_threads=1
* XSPICE forces trtol to 1 for a deck with A devices unless xtrtol is set (docs/notes/loop-runtime.md)
set xtrtol=7
set wr_singlescale
set wr_vecnames
save {saved}
tran 2p {t_stop_ns:.3f}n 0 {LOOP_TMAX_PS:g}p
wrdata waves.txt {saved}
echo "run done"
.endc
.end
"""


def loop_run(env, name, band, fine, release_ns, ref_delay_ns, cycles, gear=0, state=None,
             vbn=None):
    """The pre-run (release_ns None: the logic stays in reset) or the closed loop; returns Waves."""
    if release_ns is None:
        t_stop = 5.0 + 10.0 * cycles
    else:
        t_stop = release_ns + 10.0 * cycles + 2.0
    body = loop_deck(env, band, fine, release_ns, ref_delay_ns, t_stop, gear, title=name,
                     state=state, vbn=vbn)
    d, text = run_ngspice(env, name, body)
    if "run done" not in text:
        raise SimError(f"{name}: the transient did not finish")
    return Waves(os.path.join(d, "waves.txt"), env.vdd)
