#!/usr/bin/env python3
"""The `pfd` bench: bbpd_sa driven as the loop drives it, with all its real loads (R7, R11).

A command bench of the sign-off tool, run once for each corner and mismatch sample (the sample's
models and seed come in $SIGNOFF_HEADER, the cells in $SIGNOFF_NETLIST). The circuit is the
loop's around the detector (ip/levels/pll_analog.sp, design review finding N6):
  - REF and REFB from refbuf, fed by the loop's reference source (100 ps edges through 50 ohm,
    high for 5 ns of each 10 ns);
  - FB from div15_tspc, clocked by CK2 from div2_cml, which a 3.0 GHz differential sine drives
    with the tank's swing (the dco bench's swing_v at the corner) and edge rate; div2_cml is
    biased from bias_mirror on a 20 uA IREF;
  - LATE and EARLY captured by two sg13g2_dfrbp_1 on REFB (R7), REFB also into the logic's
    clock buffer, every wire estimate as in the loop.
It measures the detector's flip point after an EARLY and after a LATE decision (design review
findings L1, N1, N6):

  1. prime run (one transient, ~12 ns, tmax 20 ps): the divider from the state one CK2 edge
     before FB rises, REF placed so that FB's first edge comes ~1 ns before REF's (a clear
     EARLY decision, captured on REFB). Every node voltage is taken 120 ps before the CK2 edge
     that launches FB's next edge: the state after EARLY. The state after LATE is the same state
     with the decision's nodes swapped (LATE/EARLY, the NOR latch's inner nodes, the two capture
     flip-flops): both sessions then share REF's and FB's history, and only the last decision
     differs. The run also gives the supply power over that reference cycle.
  2. two sessions (one ngspice run each): the circuit restarts from a saved state (.ic on every
     node, the tank's sine continued in phase), REF's next edge is placed at the skew under test,
     and the StrongARM's own outputs ON and OP (xpd.on, xpd.op) are read. Each session searches
     the lattice of REF skews a bisection would visit, 0.125 ps apart (after EARLY +-8 ps about a
     per-corner centre; after LATE +-1 ps about that flip point; either again over +-32 ps if
     its flip point lies outside), for two adjacent points of which one holds the last decision
     and the other turns it: the flip point is their midpoint, to 0.125 ps, the bracket a
     bisection ends in. A step's decision time gives its distance from the flip point (t_x, FB's
     50 % rise to |ON - OP| = VDD/2, falls by tau = 33 to 70 ps for each factor e of distance,
     LAW_PS), so the search goes from the lattice's middle by that distance past the flip point
     while one side only is known, then by regula falsi between the bracket's ends weighted by
     that law (search_session says how): 2 to 5 steps after EARLY (4.2 on average over tt's 30
     samples) and 2 after LATE, where the bisection took 7 and 4.
  3. in each session two decision runs on the turned side, 5 ps and 0.125 ps past the flip point.
     The 0.125 ps run confirms the flip point through the capture flip-flops: a capture run goes
     on from its last point (every node, tmax 20 ps: nothing after the decision times it)
     through REF's fall and REFB's rise, and the flip-flops must hold the turned decision.

Decision rule: a step reads LATE when ON is within 10 % of VDD of VSS and OP within 10 % of VDD,
EARLY for the mirror case ("at the rails"), by T_READ = 1.2 ns after FB's edge. A step's
transient stops once ON or OP falls below STOP_RAIL (2 %) of VDD with both at their rails (with
FB high the StrongARM's latch holds them until FB falls: the capture run of each 0.125 ps run
checks that through the end of the evaluation); a step whose other output is not yet at its rail
there runs on to T_READ and is read there. A step that reads neither at T_READ (a stalled
StrongARM) fails the sample with a message: it is never taken as the held decision.

Figures (schematic):
  flip_after_early_ps  FB-to-REF skew at the detector's pins (t(CK 50% rise) - t(D = REF 50%
                       rise)) above which LATE is read after an EARLY decision;
  flip_after_late_ps   the skew below which EARLY is read after a LATE decision;
  offset_ps            their mean: the detector's static offset;
  hysteresis_ps        flip_after_early - flip_after_late;
  decision_{late,early}_{0p125,5}_ps
                       FB's 50% rise to the moment from which ON and OP both stay within 10 % of
                       their rails (the winner near VSS, the other near VDD), for the LATE
                       decision (after EARLY) and the EARLY one (after LATE), 0.125 ps and 5 ps
                       past the flip point; the 5 ps run is read to its stop at the rails, the
                       0.125 ps run with its capture run to the end of the evaluation (FB's fall
                       or REFB's rise);
                       a decision not made by then prints no figure and fails the sample;
  decision_max_ps      the longest of those four;
  capture_window_ps    FB's 50% rise to REFB's 50% rise at the capture flip-flops, less the
                       flip-flop's setup time (the kit's Liberty, sg13g2_dfrbp_1 D, fastest
                       transitions), the shorter of the two 0.125 ps runs;
  decision_margin_ps   capture_window_ps - decision_max_ps;
  edge_ref_ps          20-80% of the sampling edge at the detector, max(REF rise, REFB fall), in
                       the 0.125 ps run after EARLY;
  power_pfd_mw         refbuf + bbpd_sa supply power over the prime run's reference cycle;
  bisect_step_ps       the final bracket; skew_spread_ps: the larger of the two searches'
                       spread of measured skews between their bracketing runs.
The pins' skew of a step is its nominal skew plus a fixed path delay, taken as the mean over the
session's steps of the measured skew less the nominal one (a step more than 0.5 ps off it fails).
Time step: tmax 6 ps in the sessions, as in the loop bench (5 ps gave the same flip points within
0.1 ps at tt and fast, 8 ps moved them 0.3 ps: docs/notes/pfd-bench-runtime.md); 20 ps in the
prime and capture runs. Each run prints its CPU seconds as a comment line, each search its
count of steps. CPU, schematic, the kernel's count (user + sys): `signoff sim -j 3
signoff/pll.toml pfd --corner tt` 411.5 s for its 30 samples (13.7 s a sample; with the
bisection, `--samples 6`: 20.2 s a sample); this script and the bisection's side by side on the same samples:
13.2 to 14.5 s a sample at tt (6 samples) against 21.2 to 23.1, 13.2 to 15.7 at slow against
21.8 to 23.9, 12.2 to 14.1 at fast against 22.9 to 23.6 (3 each); docs/notes/pfd-bench-runtime.md.
Exit status is non-zero when a simulation fails or a measure is missing.
"""
import os
import re
import resource
import sys

# numpy's OpenBLAS starts a thread a core when it loads, ~0.6 s of CPU that the bench never uses
os.environ.setdefault("OPENBLAS_NUM_THREADS", "1")
import numpy as np  # noqa: E402

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (run folders, the kit's paths, the sign-off environment)
from pllsim import STDCELL, Env, SimError  # noqa: E402

F_TANK = 3.0e9              # Hz, the locked tank
# the tank at each corner: differential peak swing (the dco bench's swing_v: 0.99 / 0.96 /
# 1.01 V, README results) and common mode (0.76 V, the loop's preset at tt; div2_cml's input is
# AC-coupled, so the common mode sets only its coupling capacitors' charge)
TANK = {"tt": (0.99, 0.76), "slow": (0.96, 0.76), "fast": (1.01, 0.76)}
# sg13g2_dfrbp_1 D setup to CLK rise, ns: the larger of rise and fall at the fastest transitions
# in the kit's Liberty (typ 1.20 V 25 C, slow 1.08 V 125 C, fast 1.32 V -40 C)
SETUP_NS = {"tt": 0.115, "slow": 0.188, "fast": 0.074}
IREF_UA = 20.0
PRE_NS = 0.12               # a saved state sits this long before the launching CK2 edge
PRIME_PS = 1000.0           # FB ahead of REF by this much at the priming edge (FB's first edge
                            # comes from div2_cml's first cycles: +-0.3 ns under mismatch)
PRIME_MIN_PS = 150.0        # a priming edge measured closer than this voids the run
# FB's first edge in the prime run (nominal models), to place the priming REF edge after it
FB_FIRST_NS = {"tt": 1.00, "slow": 1.79, "fast": 0.85}
PRIME_SLACK_NS = 1.0        # the prime run goes on this long past FB's second estimated edge
REF_DELAY_NS = 0.28         # rough REF source to REF pin delay, likewise
TMAX_PRIME_PS = 20          # the prime and capture runs, which time no decision
TMAX_STEP_PS = 6            # the loop bench's transient takes 6.6 (pllsim.LOOP_TMAX_PS)
T_READ_NS = 1.2             # the StrongARM's outputs are read this long after FB's edge
RAIL = 0.1                  # "at the rail": within 10 % of VDD of VSS or VDD
# first range, in the REF source's nominal skew: its centre is the nominal models' flip point
# (+7.2, +1.8, +7.8 ps: the prime run's path estimate is a few ps off) with the mean shift of the
# kit's mismatch sections; +-8 ps in 7 steps (0.125 ps): with +-4 ps in 6, 2 of 30 samples at tt
# and 4 of 30 at fast fell outside and cost a wide bisection each. The search's first step out
# of the middle goes by the law's distance, so the width costs it no step
CENTRE_PS = {"tt": 8.0, "slow": 1.5, "fast": 8.0}
RANGE_STEPS = {"tt": (8.0, 7), "slow": (8.0, 7), "fast": (8.0, 7)}
WIDE_PS, WIDE_STEPS = 32.0, 9   # either bisection again over +-32 ps if its flip point lay outside
RANGE2_PS, STEPS2 = 1.0, 4  # second: +-1 ps around the first flip point in 4 steps -> 0.125 ps
CONFIRM_PAST_PS = 0.125
DECISION_PAST_PS = 5.0
CAPTURE_AFTER_NS = 0.8      # the capture run goes on this long after REF's fall starts
# nodes that a source sets: no .ic on them
DRIVEN = {"vdd", "vddr", "vddp", "rs", "rss", "tp", "tn", "0"}

# The bench's search (search_session; session below is the bisection, which benches/model.py's
# pfd task still runs) probes the lattice of REF skews that the bisection visits, LATTICE_PS
# apart (CENTRE_PS +- 8 ps, +-1 ps about the first flip point, +-32 ps about zero), so it ends in
# the same 0.125 ps bracket with fewer runs: a step's decision time tells how far it lay from the
# flip point. t_x, FB's 50 % rise to |ON - OP| = VDD/2 (its last rising crossing), follows
# t_x = T0 - tau ln(|skew - flip| / 1 ps) on both sides of the flip point from 0.1 to 8 ps
# (schematic, sample 1 after EARLY, 14 to 16 steps a corner, docs/notes/pfd-bench-runtime.md):
# tt 277 / 48 ps, slow 426 / 70, fast 190 / 33. The law sets only which lattice points are run,
# never the bracket.
LATTICE_PS = 0.125
LAW_PS = {"tt": (277.0, 48.0), "slow": (426.0, 70.0), "fast": (190.0, 33.0)}   # T0, tau
LAW_GAIN, LAW_MARGIN_PS = 1.0, 0.1    # a step while one side only is known: gain * |skew - flip|
                                      # by the law, plus this margin; at least one lattice step, and
                                      # at least twice the last while the same end moves
BISECT_AFTER = 3            # an end that moved this many times in a row: the next step bisects
                            # (unless the estimate lies next to an end)
MAX_STEPS = 32              # a search that has not ended in this many steps fails the sample
STOP_RAIL = 0.02            # a step's transient stops once ON or OP falls below this share of VDD


def run_ngspice(env, name, body, stops=False):
    """pllsim.run_ngspice, printing the run's CPU seconds as a comment line. stops: the deck's
    transients end at `stop when` conditions (pllsim.run_ngspice says how they are read)."""
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    try:
        return pllsim.run_ngspice(env, name, body, stops=stops)
    finally:
        c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
        print(f"# {name}: {c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime:.1f} s of CPU")


def tank(corner, vdd, t0_s):
    """The tank's two sides, a sine continued from time t0_s of the prime run."""
    swing, cm = TANK[corner]
    ph = (360.0 * F_TANK * t0_s) % 360.0
    a = swing / 2
    return (f"VTP TP 0 SIN({cm:g} {a:g} {F_TANK:g} 0 0 {ph:.6f})\n"
            f"VTN TN 0 SIN({cm:g} {-a:g} {F_TANK:g} 0 0 {ph:.6f})")


def circuit(vdd, ref_src, tank_src, rst_src, ics):
    return f"""
VDD VDD 0 {vdd}
* zero-volt ammeters: the supply of each block under test
VMR VDD VDDR 0
VMP VDD VDDP 0
* reference: the loop's source, 100 ps edges through 50 ohm
{ref_src}
RREF RS REFIN 50
XRB REFIN REF REFB VDDR 0 refbuf
Cw_ref REF 0 3f       $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_refb REFB 0 3f     $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_lclk REFB 0 2f     $ estimated wire load: 10 um of Metal2, REFB to the capture flip-flops
* the logic's clock tree on REFB (one buf_4)
XCT LCLK REFB VDD 0 sg13g2_buf_4
CLCLK LCLK 0 20f      $ the clock tree's own load, beyond this bench
* the tank: the locked DCO's swing and edge rate; 20 uA into bias_mirror as in the loop
{tank_src}
IREF VDD IREFN {IREF_UA:g}u
XBIAS IREFN VBN VDD 0 bias_mirror
XDIV2 TP TN VBN CK2 VDD 0 div2_cml
* FB from the divider with all its real loads (R11): RSTB through a kit buffer, CNTEN low as in
* lock, CNT into its own kit buffer
{rst_src}
XRSB RSTB RSS VDD 0 sg13g2_buf_1
XDIV CK2 RSTB 0 FB CNT VDD 0 div15_tspc
* (in pll_analog CK2 also clocks the kit flip-flop that retimes RSTB; its clock pin is left out
* here: docs/notes/pfd-bench-ck2-load.md)
XCNTB CNTO CNT VDD 0 sg13g2_buf_1
CCNTO CNTO 0 5f       $ the search counter's clock pin and wire, beyond this bench
* detector under test and its loads (one kit flip-flop per decision, clocked by REFB: R7)
XPD FB REF REFB LATE EARLY VDDP 0 bbpd_sa
Cw_late LATE 0 1f     $ estimated wire load: 5 um of Metal2
Cw_early EARLY 0 1f   $ estimated wire load: 5 um of Metal2
XFL QL QLN REFB LATE VDD VDD 0 sg13g2_dfrbp_1
XFE QE QEN REFB EARLY VDD VDD 0 sg13g2_dfrbp_1
{ics}
* the TSPC flops' dynamic nodes float in the operating point: 10 Gohm gives them a DC path
.option rshunt=1e10
.option method=trap
"""


def head(env, title):
    return f"{title}\n.include {env.header}\n.include {env.netlist}\n.include {STDCELL}\n"


def read_raw(path):
    """ngspice binary rawfile of one real transient: {name: array}, {name: type}."""
    with open(path, "rb") as f:
        data = f.read()
    k = data.index(b"Binary:\n")
    hdr = data[:k].decode()
    nvar = int(re.search(r"No\. Variables:\s*(\d+)", hdr).group(1))
    npts = int(re.search(r"No\. Points:\s*(\d+)", hdr).group(1))
    names = []
    in_vars = False
    for ln in hdr.splitlines():
        if ln.startswith("Variables:"):
            in_vars = True
            continue
        if in_vars:
            p = ln.split()
            if len(p) >= 3:
                names.append((p[1], p[2]))
    if len(names) != nvar:
        raise SimError(f"rawfile {path}: {len(names)} names for {nvar} variables")
    arr = np.frombuffer(data[k + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, i] for i, (n, _t) in enumerate(names)}, dict(names)


def read_wrdata(path):
    """wrdata with wr_singlescale and wr_vecnames: {name: array}."""
    with open(path) as f:
        names = f.readline().split()
        rows = [ln.split() for ln in f]
    rows = [r for r in rows if len(r) == len(names)]
    if not rows:
        raise SimError(f"{path}: no data")
    a = np.array(rows, dtype=float)
    return {n.lower(): a[:, i] for i, n in enumerate(names)}


def cross(t, v, level, rising=True, after=0.0, before=None, last=False):
    found = None
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        if before is not None and t[i - 1] >= before:
            break
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            x = t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
            if not last:
                return x
            found = x
    if found is None:
        raise SimError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")
    return found


def node_name(raw_name):
    n = raw_name.lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    return m.group(1) if m else n


def vname(w, node):
    for k in (f"v({node})", node):
        if k in w:
            return k
    raise SimError(f"no node {node} in the prime run's rawfile")


def mirror(vals):
    """The state after LATE from the state after EARLY: the decision's nodes swapped, every other
    node (REF's and FB's history, the divider, the precharged StrongARM) as it was."""
    pairs = {"late": "early", "ql": "qe", "qln": "qen", "xpd.nl": "xpd.ne",
             "xpd.onb": "xpd.opb", "xpd.on": "xpd.op", "xpd.p": "xpd.q"}
    swap = dict(pairs)
    swap.update({v: k for k, v in pairs.items()})
    out = {}
    for n, v in vals.items():
        if n in swap:
            out[swap[n]] = v
        elif n.startswith("xfl."):
            out["xfe." + n[4:]] = v
        elif n.startswith("xfe."):
            out["xfl." + n[4:]] = v
        else:
            out[n] = v
    if set(out) != set(vals):
        raise SimError("the mirrored state does not hold the same nodes")
    return out


def prime_run(env):
    vdd = env.vdd
    a1 = FB_FIRST_NS[env.corner] + PRIME_PS * 1e-3 - REF_DELAY_NS   # FB early: a clear EARLY
    pts = [(0, 0), (a1, 0), (a1 + 0.1, vdd), (a1 + 5.0, vdd), (a1 + 5.1, 0)]
    ref = "VREFS RS 0 PWL(" + " ".join(f"{x:.5f}n {y:g}" for x, y in pts) + ")"
    rst = "VRSTS RSS 0 PWL(0 0 0.43n 0 0.48n {vdd})"
    ics = (".ic v(late)={vdd} v(early)=0 v(ql)={vdd} v(qe)=0\n"
           "* the divider one CK2 edge before FB rises (Q1..Q7 = 1, Q8 = 0)\n"
           ".ic v(xdiv.o1)={vdd} v(xdiv.o2)=0 v(xdiv.o3)={vdd} v(xdiv.o4)=0 v(xdiv.o5)={vdd} "
           "v(xdiv.o6)=0 v(xdiv.o7)={vdd} v(xdiv.o8)={vdd}\n"
           "* div2_cml in one of its two phases, CK2 low with its driver chain, so that the\n"
           "* divider's preset survives the start\n"
           ".ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd-0.5}\n"
           ".ic v(ck2)=0 v(xdiv2.cap_d)={vdd} v(xdiv2.cbn_d)=0 v(xdiv2.cap_c)=0 v(xdiv2.cbn_c)={vdd}")
    t_stop = FB_FIRST_NS[env.corner] + 10.0 + PRIME_SLACK_NS
    body = (head(env, "pfd prime run: FB early by 1 ns, a clear EARLY; every node saved")
            + circuit(vdd, ref, tank(env.corner, vdd, 0.0), rst, ics) +
            f"""
.control
tran 1p {t_stop:.5f}n 0 {TMAX_PRIME_PS}p
set filetype=binary
write prime.raw
.endc
.end
""")
    d, _text = run_ngspice(env, "prime", body)
    path = os.path.join(d, "prime.raw")
    w, types = read_raw(path)
    os.remove(path)   # ~3 MB a sample: the saved state below is what the bench keeps
    t = w["time"]
    vh = vdd / 2
    fbw, ckw = w[vname(w, "fb")], w[vname(w, "ck2")]
    fb = [cross(t, fbw, vh, True, after=0.0)]
    fb.append(cross(t, fbw, vh, True, after=fb[0] + 1e-9))
    # the first edge comes from div2_cml's first, irregular cycles
    if abs(fb[1] - fb[0] - 10e-9) > 0.2e-9:
        raise SimError("FB's first edges at " + ", ".join(f"{x * 1e9:.4f}" for x in fb) +
                       " ns: not one period of 10 ns apart")
    rf = cross(t, w[vname(w, "ref")], vh, True, after=a1 * 1e-9 - 1e-9)
    skew = (fb[0] - rf) * 1e12
    if skew > -PRIME_MIN_PS:
        raise SimError(f"priming edge at {skew:.1f} ps: not a clear EARLY")
    d_ref = rf - a1 * 1e-9                 # REF pin 50% behind the source's start
    # the CK2 edge that launches FB's second edge
    launch = cross(t, ckw, vh, True, after=fb[1] - 0.6e-9, before=fb[1], last=True)
    t_save = launch - PRE_NS * 1e-9
    i_tot = w["i(vmr)"] + w["i(vmp)"]
    a, b = t_save - 10e-9, t_save          # one reference cycle: REF's pulse, FB's edge
    sel = (t >= a) & (t <= b)
    tt, ii = t[sel], i_tot[sel]
    power_mw = vdd * float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))) / (tt[-1] - tt[0]) * 1e3
    vals = {}
    for name, typ in types.items():
        if typ != "voltage":
            continue
        n = node_name(name)
        if n in DRIVEN or "#" in n:
            continue
        vals[n] = float(np.interp(t_save, t, w[name]))
    states = {"early": (t_save, vals, fb[1] - t_save)}
    states["late"] = (t_save, mirror(vals), fb[1] - t_save)
    for want, (_ts, v, _f) in states.items():
        other = "late" if want == "early" else "early"
        q_want, q_other = ("ql", "qe") if want == "late" else ("qe", "ql")
        if not (v[want] > (1 - RAIL) * vdd and v[other] < RAIL * vdd and
                v[q_want] > (1 - RAIL) * vdd and v[q_other] < RAIL * vdd):
            raise SimError(f"the state after {want.upper()} does not hold it (latch and capture)")
    return states, d_ref, power_mw, skew


def step_circuit(env, t0, ics, after, what):
    """A session's step deck up to its control block: the circuit from the saved state (ics), the
    tank's sine continued from t0, REF's source placed by the control block."""
    vdd = env.vdd
    return (head(env, f"pfd step runs from the state after {after.upper()}: {what}")
            + circuit(vdd, "VREFS RS 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)",
                      tank(env.corner, vdd, t0), "VRSTS RSS 0 {vdd}", ics))


def step_times(state, d_ref):
    """A session's saved state as its steps use it: the state's time, its .ic lines, FB's edge in a
    step run, T_READ past it, the runs' end, and REF's source start for a skew of zero."""
    t0, vals, fb_next = state
    ics = "\n".join(f".ic v({n})={v:.6f}" for n, v in sorted(vals.items()))
    fb_t = fb_next
    t_read = fb_t + T_READ_NS * 1e-9
    return t0, ics, fb_t, t_read, t_read + 2e-12, fb_t - d_ref


def session(env, name, state, d_ref, after, centre, range_ps, steps):
    """Bisection from one saved state, then the two decision runs on the turned side (the bench
    itself runs search_session; benches/model.py's pfd task runs this).
    after = 'early' (looks for LATE) or 'late' (looks for EARLY); centre and range_ps in the REF
    source's nominal skew."""
    vdd = env.vdd
    t0, ics, fb_t, t_read, t_stop, base = step_times(state, d_ref)
    # after EARLY the decision turns (to LATE) at skews above the flip point, after LATE below it
    sgn = 1 if after == "early" else -1
    on_turn, on_hold = ("hi", "lo") if after == "early" else ("lo", "hi")
    old = after
    if after == "early":
        turned = "(m_on < vlo) & (m_op > vhi)"
    else:
        turned = "(m_op < vlo) & (m_on > vhi)"
    waves = "v(fb) v(ref) v(refb) v(xpd.on) v(xpd.op) v(ql) v(qe)"
    body = (step_circuit(env, t0, ics, after, "bisection of the flip point") +
            f"""
.control
set wr_singlescale
set wr_vecnames
op
let vop = v(vdd)
setplot const
let vdd_v = op1.vop
let vh = vdd_v*0.5
let vlo = vdd_v*{RAIL:g}
let vhi = vdd_v*{1 - RAIL:g}
let lo = {(centre - range_ps) * 1e-12:.6e}
let hi = {(centre + range_ps) * 1e-12:.6e}
let mid = 0
let tr = 0
let sk = 0
destroy op1
repeat {steps}
  let mid = (lo + hi)/2
  let tr = {base:.6e} - mid
  alter @vrefs[pulse] = [ 0 $&vdd_v $&tr 100p 100p 4.9n 10n ]
  tran 1p {t_stop:.6e} 0 {TMAX_STEP_PS}p
  meas tran m_l0 find v({old}) at=50p
  meas tran m_tck when v(fb)=$&vh rise=1
  meas tran m_tref when v(ref)=$&vh rise=1
  meas tran m_on find v(xpd.on) at={t_read:.6e}
  meas tran m_op find v(xpd.op) at={t_read:.6e}
  let sk = m_tck - m_tref
  echo "step $&mid $&sk $&m_on $&m_op $&m_l0"
  if {turned}
    let {on_turn} = mid
  else
    let {on_hold} = mid
  end
  destroy all
end
* decision runs: {DECISION_PAST_PS:g} ps and {CONFIRM_PAST_PS:g} ps past the flip point; the
* second one's every node is written at its end, whence the capture run goes on
let mid = (lo + hi)/2 + {sgn * DECISION_PAST_PS * 1e-12:.6e}
let tr = {base:.6e} - mid
alter @vrefs[pulse] = [ 0 $&vdd_v $&tr 100p 100p 4.9n 10n ]
tran 1p {t_stop:.6e} 0 {TMAX_STEP_PS}p
wrdata past5.txt {waves}
echo "past5 $&mid $&tr"
destroy all
let mid = (lo + hi)/2 + {sgn * CONFIRM_PAST_PS * 1e-12:.6e}
let tr = {base:.6e} - mid
alter @vrefs[pulse] = [ 0 $&vdd_v $&tr 100p 100p 4.9n 10n ]
tran 1p {t_stop:.6e} 0 {TMAX_STEP_PS}p
wrdata confirm.txt {waves}
set filetype=binary
write confirm.raw
echo "confirm $&mid $&tr"
destroy all
.endc
.end
""")
    d, text = run_ngspice(env, name, body)
    rows = [tuple(float(x) for x in ln.split()[1:]) for ln in text.splitlines()
            if ln.startswith("step ")]
    if len(rows) != steps:
        raise SimError(f"{name}: {len(rows)} of {steps} steps printed")
    lo, hi = (centre - range_ps) * 1e-12, (centre + range_ps) * 1e-12
    turned_l = []
    for mid, sk, v_on, v_op, v_start in rows:
        if abs(mid - (lo + hi) / 2) > 1e-16:
            raise SimError(f"{name}: step at {mid * 1e12:.4f} ps, where the rule gives "
                           f"{(lo + hi) / 2 * 1e12:.4f} ps")
        late, early = step_read(name, mid, v_on, v_op, v_start, vdd, old)
        t = late if after == "early" else early
        turned_l.append(t)
        if (t and after == "early") or (not t and after == "late"):
            hi = mid
        else:
            lo = mid
    if all(turned_l) or not any(turned_l):
        return None   # the flip point lies outside the range
    paths = [sk - mid for mid, sk, *_ in rows]
    path = sum(paths) / len(paths)
    if max(abs(p - path) for p in paths) > 0.5e-12:
        raise SimError(f"{name}: the measured skews stray from their placed ones by more than 0.5 ps")
    skb = {}
    for mid, sk, *_ in rows:
        if abs(mid - lo) < 1e-16:
            skb["lo"] = sk
        if abs(mid - hi) < 1e-16:
            skb["hi"] = sk
    spread = abs(skb.get("hi", 0.0) - skb.get("lo", 0.0)) if len(skb) == 2 else float("nan")
    out = {"flip": (lo + hi) / 2 + path, "nominal": (lo + hi) / 2, "step": hi - lo,
           "spread": spread}
    return decisions(env, name, d, text, t0, vdd, after, out)


def lattice(after, centre_ps, range_ps, steps):
    """The bisection's lattice of REF skews for a range: (x0 in s, kn), x_k = x0 + dirx k
    LATTICE_PS for k = 0 .. kn, dirx = +1 after EARLY and -1 after LATE (the decision turns at
    high k either way)."""
    kn = 2 ** steps
    if abs(2 * range_ps / kn - LATTICE_PS) > 1e-9:
        raise SimError(f"range +-{range_ps:g} ps in {steps} steps: not a {LATTICE_PS:g} ps lattice")
    return ((centre_ps - range_ps) if after == "early" else (centre_ps + range_ps)) * 1e-12, kn


def search_session(env, name, state, d_ref, after, x0, kn):
    """The search on one lattice (lattice()) from one saved state, then the two decision runs on
    the turned side; one ngspice run. after = 'early' (looks for LATE) or 'late' (looks for
    EARLY). The first step is the lattice's middle (the bisection's first step); a step that
    held the last decision with no turned step yet goes on by the law's distance (LAW_PS) past
    it, and the other way round; once both sides are known, the next step is the lattice point
    nearest the regula falsi estimate between the bracket's ends, weighting each end by
    exp(-t_x / tau) (its distance from the flip point by the law), kept strictly inside the
    bracket; an end that moved BISECT_AFTER times in a row makes the next step the midpoint,
    unless that estimate lies next to an end.
    While one side only is known, each step is at least twice the last.
    It ends when the bracket's ends are adjacent lattice points. Every step's transient stops
    once ON or OP falls below STOP_RAIL of VDD and both are at their rails; else it runs to
    T_READ, where the decision rule reads it. Returns None when every step up to the lattice's
    end read the same decision (the flip point lies outside), else as session() with the count
    of search steps ("runs")."""
    vdd = env.vdd
    t0, ics, fb_t, t_read, t_stop, base = step_times(state, d_ref)
    sgn = 1 if after == "early" else -1      # after EARLY the decision turns above the flip point
    old = after
    turned = "(von < vlo) & (vop > vhi)" if after == "early" else "(vop < vlo) & (von > vhi)"
    law_t0, law_tau = (v * 1e-12 for v in LAW_PS[env.corner])
    res = LATTICE_PS * 1e-12
    vstop = STOP_RAIL * vdd
    waves = "v(fb) v(ref) v(refb) v(xpd.on) v(xpd.op) v(ql) v(qe)"
    rule = """  let dec = 0
  if ((von < vlo) & (vop > vhi)) | ((vop < vlo) & (von > vhi))
    let dec = 1
  end
"""
    # one transient at REF source delay tr: stops at the rails, else runs to T_READ; leaves the
    # reading in von, vop and dec (1: ON and OP at their rails), the end in tl
    run = f"""  alter @vrefs[pulse] = [ 0 $&vdd_v $&tr 100p 100p 4.9n 10n ]
  stop when v(xpd.on) < {vstop:.6g}
  stop when v(xpd.op) < {vstop:.6g}
  tran 1p {t_stop:.6e} 0 {TMAX_STEP_PS}p
  delete all
  let tl = time[length(time)-1]
  let von = v(xpd.on)[length(time)-1]
  let vop = v(xpd.op)[length(time)-1]
{rule}  if (dec = 0) & (tl < {t_read:.6e})
    resume
    let tl = time[length(time)-1]
  end
  if tl > {t_read:.6e}
    meas tran m_on find v(xpd.on) at={t_read:.6e}
    meas tran m_op find v(xpd.op) at={t_read:.6e}
    let von = m_on
    let vop = m_op
{rule}  end
"""
    body = (step_circuit(env, t0, ics, after, "search of the flip") +
            f"""
.control
set wr_singlescale
set wr_vecnames
setplot const
let vdd_v = {vdd:g}
let vh = vdd_v*0.5
let vlo = vdd_v*{RAIL:g}
let vhi = vdd_v*{1 - RAIL:g}
let res = {res:.6e}
let x0 = {x0:.6e}
let dirx = {sgn}
let kmax = {kn - 1}
let lawt0 = {law_t0:.6e}
let lawtau = {law_tau:.6e}
let k = {kn // 2}
let ka = -1
let kb = {kn + 1}
let ha = 0
let hb = 0
let ta = 0
let tb = 0
let n = 0
let go = 1
let outc = 0
let lastend = 0
let same = 0
let x = 0
let tr = 0
let sk = 0
let tx = 0
let tl = 0
let von = 0
let vop = 0
let dec = 0
let dk = 0
let dkp = 0
let kst = 0
let wa = 0
let wb = 0
let dh = 0
let mid = 0
while go > 0
  let n = n + 1
  let x = x0 + dirx*k*res
  let tr = {base:.6e} - x
{run}  meas tran m_l0 find v({old}) at=50p
  meas tran m_tck when v(fb)=$&vh rise=1
  meas tran m_tref when v(ref)=$&vh rise=1
  let sk = m_tck - m_tref
  let tx = 0
  if dec > 0
    let ad = abs(v(xpd.on) - v(xpd.op))
    meas tran m_tx when ad=$&vh rise=last
    let tx = m_tx - m_tck
  end
  echo "step $&k $&x $&sk $&von $&vop $&m_l0 $&tx $&tl"
  if dec = 0
    let outc = 3
    let go = 0
  else
    if {turned}
      if lastend = 2
        let same = same + 1
      else
        let same = 0
      end
      let lastend = 2
      let kb = k
      let tb = tx
      let hb = 1
    else
      if lastend = 1
        let same = same + 1
      else
        let same = 0
      end
      let lastend = 1
      let ka = k
      let ta = tx
      let ha = 1
    end
    if (ha > 0) & (hb > 0)
      if kb - ka < 2
        let outc = 1
        let go = 0
      else
        let wa = exp(-ta/lawtau)
        let wb = exp(-tb/lawtau)
        let kst = ka + (kb - ka)*wa/(wa + wb)
        let k = floor(kst + 0.5)
        if k < ka + 1
          let k = ka + 1
        end
        if k > kb - 1
          let k = kb - 1
        end
        if (same >= {BISECT_AFTER - 1}) & (k > ka + 1) & (k < kb - 1)
          let k = floor((ka + kb)/2 + 0.5)
        end
      end
    else
      if ha > 0
        let dh = exp((lawt0 - ta)/lawtau)
      else
        let dh = exp((lawt0 - tb)/lawtau)
      end
      let dk = floor(({LAW_GAIN:g}*dh + {LAW_MARGIN_PS:g})/{LATTICE_PS:g} + 0.5)
      if dk < 1
        let dk = 1
      end
      if (same > 0) & (dk < 2*dkp)
        let dk = 2*dkp
      end
      let dkp = dk
      if ha > 0
        if ka >= kmax
          let outc = 2
          let go = 0
        end
        let k = ka + dk
        if k > kmax
          let k = kmax
        end
      else
        if kb <= 1
          let outc = 2
          let go = 0
        end
        let k = kb - dk
        if k < 1
          let k = 1
        end
      end
    end
    if (go > 0) & (n >= {MAX_STEPS})
      let outc = 4
      let go = 0
    end
  end
  destroy all
end
echo "outcome $&outc $&ka $&kb"
if outc = 1
* decision runs: {DECISION_PAST_PS:g} ps and {CONFIRM_PAST_PS:g} ps past the flip point; the
* second one's every node is written at its end, whence the capture run goes on
  let mid = x0 + dirx*(ka + kb)*res/2 + {sgn * DECISION_PAST_PS * 1e-12:.6e}
  let tr = {base:.6e} - mid
{run}  wrdata past5.txt {waves}
  echo "past5 $&mid $&tr"
  destroy all
  let mid = x0 + dirx*(ka + kb)*res/2 + {sgn * CONFIRM_PAST_PS * 1e-12:.6e}
  let tr = {base:.6e} - mid
{run}  wrdata confirm.txt {waves}
  set filetype=binary
  write confirm.raw
  echo "confirm $&mid $&tr"
  destroy all
end
.endc
.end
""")
    d, text = run_ngspice(env, name, body, stops=True)
    rows = []
    for ln in text.splitlines():
        if ln.startswith("step "):
            try:
                rows.append(tuple(float(v) for v in ln.split()[1:]))
            except ValueError:
                raise SimError(f"{name}: unread step line: {ln}")
            if len(rows[-1]) != 8:
                raise SimError(f"{name}: unread step line: {ln}")
    oc = [ln.split()[1:] for ln in text.splitlines() if ln.startswith("outcome ")]
    if len(oc) != 1 or not rows:
        raise SimError(f"{name}: the search printed no outcome")
    outc = round(float(oc[0][0]))
    ka, kb = None, None
    for k_, x, sk, v_on, v_op, v_start, tx, tl in rows:
        k = round(k_)
        if abs(k - k_) > 1e-6 or not 1 <= k <= kn - 1 or (ka is not None and k <= ka) or \
                (kb is not None and k >= kb) or abs(x - (x0 + sgn * k * res)) > 1e-17:
            raise SimError(f"{name}: step {k_:g} at {x * 1e12:.4f} ps lies off the lattice or "
                           f"outside the bracket")
        late, early = step_read(name, x, v_on, v_op, v_start, vdd, old)
        if (late if after == "early" else early):
            kb = k
        else:
            ka = k
    if outc == 2 and (ka is None or kb is None):
        return None   # the flip point lies outside the range
    if outc == 4:
        raise SimError(f"{name}: the search did not end in {MAX_STEPS} steps")
    if outc != 1 or ka is None or kb is None or kb - ka != 1 or \
            [round(float(v)) for v in oc[0][1:]] != [ka, kb]:
        raise SimError(f"{name}: the search ended (outcome {outc}) with no adjacent bracket")
    paths = [sk - x for _k, x, sk, *_ in rows]
    path = sum(paths) / len(paths)
    if max(abs(p - path) for p in paths) > 0.5e-12:
        raise SimError(f"{name}: the measured skews stray from their placed ones by more than 0.5 ps")
    skb = {round(k_): sk for k_, _x, sk, *_ in rows}
    xa, xb = x0 + sgn * ka * res, x0 + sgn * kb * res
    lo, hi = min(xa, xb), max(xa, xb)
    out = {"flip": (lo + hi) / 2 + path, "nominal": (lo + hi) / 2, "step": hi - lo,
           "spread": abs(skb[kb] - skb[ka]), "runs": len(rows)}
    return decisions(env, name, d, text, t0, vdd, after, out)


def step_read(name, skew, v_on, v_op, v_start, vdd, old):
    """A step's decision at the rails (LATE: ON low and OP high; EARLY the mirror), from a start
    that held the old decision; a step that reads neither fails the sample. Returns (late, early)."""
    lo_v, hi_v = RAIL * vdd, (1 - RAIL) * vdd
    if v_start < hi_v:
        raise SimError(f"{name}: the step at {skew * 1e12:.3f} ps did not start from {old.upper()}")
    late = v_on < lo_v and v_op > hi_v
    early = v_op < lo_v and v_on > hi_v
    if not (late or early):
        raise SimError(f"{name}: at {skew * 1e12:.3f} ps the StrongARM has not decided "
                       f"{T_READ_NS:g} ns after FB (ON {v_on:.3f} V, OP {v_op:.3f} V)")
    return late, early


def decisions(env, name, d, text, t0, vdd, after, out):
    """A session's two decision runs on the turned side: the 5 ps run (past5.txt) read to its stop,
    and the 0.125 ps run (confirm.txt) with its capture run through the flip-flops; adds "5" and
    "0p125" to out and returns it."""
    new = "late" if after == "early" else "early"
    out["5"] = decision(read_wrdata(os.path.join(d, "past5.txt")), vdd, new)
    tr = [float(ln.split()[2]) for ln in text.splitlines() if ln.startswith("confirm ")]
    if len(tr) != 1:
        raise SimError(f"{name}: no confirm run printed")
    w1 = read_wrdata(os.path.join(d, "confirm.txt"))
    w2 = capture_run(env, name + "_capture", d, t0, tr[0])
    t_split = w1["time"][-1]
    wv = {k: np.concatenate([w1[k], w2[k][w2["time"] > 0] if k != "time" else
                             w2["time"][w2["time"] > 0] + t_split]) for k in w1}
    out["0p125"] = decision(wv, vdd, new, env.corner, name)
    return out


def capture_run(env, name, d1, t0, tr):
    """The confirm run goes on from its last point (every node) through REFB's rise: the capture
    flip-flops take the decision. After FB + T_READ nothing times the decision, so tmax is
    TMAX_PRIME_PS; REF's source carries on (falling tr + 5 ns after the confirm run's start)."""
    vdd = env.vdd
    path = os.path.join(d1, "confirm.raw")
    w, types = read_raw(path)
    os.remove(path)
    t_split = float(w["time"][-1])
    vals = {}
    for nm, typ in types.items():
        n = node_name(nm)
        if typ != "voltage" or n in DRIVEN or "#" in n:
            continue
        vals[n] = float(w[nm][-1])
    ics = "\n".join(f".ic v({n})={v:.6f}" for n, v in sorted(vals.items()))
    t_fall = tr + 5.0e-9 - t_split
    ref = (f"VREFS RS 0 PWL(0 {{vdd}} {t_fall * 1e9:.6f}n {{vdd}} "
           f"{t_fall * 1e9 + 0.1:.6f}n 0)")
    t_stop = t_fall + CAPTURE_AFTER_NS * 1e-9
    waves = "v(fb) v(ref) v(refb) v(xpd.on) v(xpd.op) v(ql) v(qe)"
    body = (head(env, "pfd capture run: the confirm run through REFB's rise")
            + circuit(vdd, ref, tank(env.corner, vdd, t0 + t_split), "VRSTS RSS 0 {vdd}", ics) +
            f"""
.control
set wr_singlescale
set wr_vecnames
tran 1p {t_stop:.6e} 0 {TMAX_PRIME_PS}p
wrdata capture.txt {waves}
.endc
.end
""")
    d, _text = run_ngspice(env, name, body)
    return read_wrdata(os.path.join(d, "capture.txt"))


def decision(wv, vdd, new, corner=None, name=""):
    """Decision time of ON/OP; with a corner (the confirm run with its capture run) also the
    capture, the capture window and REF's edge."""
    long_run = corner is not None
    t = wv["time"]
    vh, lo_v, hi_v = vdd / 2, RAIL * vdd, (1 - RAIL) * vdd
    t_fb = cross(t, wv["v(fb)"], vh, True)
    win, lose = (wv["v(xpd.on)"], wv["v(xpd.op)"]) if new == "late" else (wv["v(xpd.op)"], wv["v(xpd.on)"])
    t_end = t[-1]
    if long_run:      # the evaluation ends at FB's fall or at REFB's rise
        for v, rising in ((wv["v(fb)"], False), (wv["v(refb)"], True)):
            try:
                t_end = min(t_end, cross(t, v, vh, rising, after=t_fb))
            except SimError:
                pass
    k = int(np.searchsorted(t, t_end)) - 1
    res = {}
    if win[k] < lo_v and lose[k] > hi_v:
        t_w = cross(t, win, lo_v, False, after=t_fb, before=t_end, last=True)
        try:
            t_l = cross(t, lose, hi_v, True, after=t_fb, before=t_end, last=True)
        except SimError:
            t_l = t_fb      # the losing side never left its rail
        res["t_dec"] = max(t_w, t_l) - t_fb
    else:
        res["t_dec"] = None
    if long_run:
        t_refb = cross(t, wv["v(refb)"], vh, True, after=t_fb)
        if t[-1] < t_refb + 0.4e-9:
            raise SimError(f"{name}: the confirm run ends too soon after REFB's rise")
        ql, qe = wv["v(ql)"][-1], wv["v(qe)"][-1]
        want, other = (ql, qe) if new == "late" else (qe, ql)
        if not (want > hi_v and other < lo_v):
            raise SimError(f"{name}: the capture flip-flops read QL {ql:.3f} V, QE {qe:.3f} V "
                           f"where the StrongARM turned to {new.upper()}")
        res["window"] = t_refb - t_fb - SETUP_NS[corner] * 1e-9
        t_ref = cross(t, wv["v(ref)"], vh, True)
        er = (cross(t, wv["v(ref)"], 0.8 * vdd, True, after=t_ref - 0.3e-9)
              - cross(t, wv["v(ref)"], 0.2 * vdd, True, after=t_ref - 0.3e-9))
        ef = (cross(t, wv["v(refb)"], 0.2 * vdd, False, after=t_ref - 0.3e-9)
              - cross(t, wv["v(refb)"], 0.8 * vdd, False, after=t_ref - 0.3e-9))
        res["edge"] = max(er, ef)
    return res


def main():
    env = Env.from_signoff()
    states, d_ref, power_mw, skew = prime_run(env)
    print(f"# priming edge at {skew:.1f} ps (EARLY)")
    print(f"power_pfd_mw = {power_mw:.5f}")
    e = None
    r1, n1 = RANGE_STEPS[env.corner]
    for c, r, n in ((CENTRE_PS[env.corner], r1, n1), (0.0, WIDE_PS, WIDE_STEPS)):
        e = search_session(env, "after_early", states["early"], d_ref, "early",
                           *lattice("early", c, r, n))
        if e is not None:
            break
    if e is None:
        print("pfd: the flip point after EARLY lies outside +-32 ps; no figure")
        return 1
    print(f"# after_early: {e['runs']} search steps")
    l_ = None
    for c, r, n in ((e["nominal"] * 1e12, RANGE2_PS, STEPS2), (0.0, WIDE_PS, WIDE_STEPS)):
        l_ = search_session(env, "after_late", states["late"], d_ref, "late",
                            *lattice("late", c, r, n))
        if l_ is not None:
            break
    if l_ is None:
        print(f"flip_after_early_ps = {e['flip'] * 1e12:.4f}")
        print("pfd: the flip point after LATE lies outside +-32 ps; no offset, no hysteresis")
        return 1
    print(f"# after_late: {l_['runs']} search steps")
    fe, fl = e["flip"] * 1e12, l_["flip"] * 1e12
    print(f"flip_after_early_ps = {fe:.4f}")
    print(f"flip_after_late_ps = {fl:.4f}")
    print(f"offset_ps = {(fe + fl) / 2:.4f}")
    print(f"hysteresis_ps = {fe - fl:.4f}")
    decs = {"decision_late_0p125_ps": e["0p125"]["t_dec"], "decision_late_5_ps": e["5"]["t_dec"],
            "decision_early_0p125_ps": l_["0p125"]["t_dec"], "decision_early_5_ps": l_["5"]["t_dec"]}
    failed = [k for k, v in decs.items() if v is None]
    for k, v in decs.items():
        if v is not None:
            print(f"{k} = {v * 1e12:.2f}")
    window = min(e["0p125"]["window"], l_["0p125"]["window"])
    print(f"capture_window_ps = {window * 1e12:.2f}")
    print(f"edge_ref_ps = {e['0p125']['edge'] * 1e12:.3f}")
    print(f"bisect_step_ps = {max(e['step'], l_['step']) * 1e12:.4f}")
    print(f"skew_spread_ps = {max(e['spread'], l_['spread']) * 1e12:.4f}")
    if failed:
        print("pfd: no decision (ON/OP at their rails) by the end of the evaluation in "
              + ", ".join(failed) + "; decision_max_ps and decision_margin_ps not printed")
        return 1
    dmax = max(decs.values())
    print(f"decision_max_ps = {dmax * 1e12:.2f}")
    print(f"decision_margin_ps = {(window - dmax) * 1e12:.2f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (SimError, OSError, ValueError) as exc:
        print(f"pfd: {exc}", file=sys.stderr)
        sys.exit(1)
