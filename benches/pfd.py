#!/usr/bin/env python3
"""The `pfd` bench: refbuf + bbpd_sa with FB from div15_tspc and all their real loads (R7, R11).

A command bench of the sign-off tool, run once for each corner and mismatch sample (the sample's
models and seed come in $SIGNOFF_HEADER, the cells in $SIGNOFF_NETLIST). It measures the
detector's flip point after a clear EARLY and after a clear LATE decision (review finding L1):

  1. prime run (one transient, 25 ns): the divider from its preset state, REF placed so that
     FB's first edge is 150 ps early (a clear EARLY decision) and its second edge 150 ps late (a
     clear LATE one). It writes every node voltage at two quiet moments, each 120 ps before the
     CK2 edge that launches the next FB edge: the state after EARLY and the state after LATE.
     It also gives the supply power over those two reference cycles and REF's path delay.
  2. two step runs (one ngspice session each): the circuit restarts from one saved state (.ic on
     every node), REF's next edge is placed at the skew under test, and the decision is read
     T_READ after FB's edge. A bisection of 8 steps over +-16 ps (0.125 ps) finds the skew at
     which the decision turns against the primed one.

Figures (schematic):
  flip_after_early_ps  FB-to-REF skew at the detector's pins (t(CK 50% rise) - t(D = REF 50%
                       rise)) above which LATE is read after an EARLY decision;
  flip_after_late_ps   the skew below which EARLY is read after a LATE decision;
  offset_ps            their mean: the detector's static offset, the centre of its hysteresis;
  hysteresis_ps        flip_after_early - flip_after_late;
  decision_ps          CK 50% rise to LATE 50% rise at flip_after_early + 5 ps, from EARLY;
  edge_ref_ps          20-80% of the sampling edge at the detector, max(REF rise, REFB fall), in
                       that run;
  power_pfd_mw         refbuf + bbpd_sa supply power over the prime run's two reference cycles;
  bisect_step_ps       the final bracket; skew_spread_ps: the larger of the two bisections'
                       spread of measured skews between their bracketing runs.
Rule for a decision not made: a step counts as turned only when, T_READ after FB's edge, the new
side's output is above VDD/2 and the primed side's below. A StrongARM that stalls in its
evaluation leaves the NAND latch holding the primed decision (docs/notes/pfd-memory.md), so a
stalled step counts as held, which is what the logic reads while it stays stalled.
The pins' skew of a step is its nominal skew plus a fixed path delay, taken as the mean over the
bisection's steps of the measured skew less the nominal one.
Time step: tmax 5 ps in the step runs (docs/notes/pfd-fast-measures.md); 20 ps in the prime run,
which measures no edge timing but REF's path delay, and whose saved state sits between edges.
Exit status is non-zero when a simulation fails or a measure is missing.
"""
import os
import re
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (run folders, ngspice runs, kit paths)

T_CK2 = 2.0 / 3.0           # ns, CK2 at 1.5 GHz
CK2_TD = 0.1                # ns, the CK2 source's first rise in the prime run
FB_EDGES_K = (8, 23, 38)    # CK2 rising edges (from 0) that launch FB's first three edges
PRE_NS = 0.12               # a saved state sits this long before the launching CK2 edge
PRIME_PS = 150.0            # skew of the priming edges
PRIME_MIN_PS = 60.0         # a priming edge measured closer than this voids the run
FB_DELAY_NS = 0.33          # rough CK2 source to FB pin delay, to place the priming REF edges
REF_DELAY_NS = 0.28         # rough REF source to REF pin delay, likewise
TMAX_PRIME_PS = 20
TMAX_STEP_PS = 5
T_READ_NS = 1.2             # the decision is read this long after FB's edge
RANGE_PS = 16.0
STEPS = 8
DECISION_PAST_PS = 5.0
# nodes that a source sets: no .ic on them
DRIVEN = {"vdd", "vddr", "vddp", "cs", "rss", "rs", "0"}


def circuit(vdd, ref_src, ck2_src, rst_src, ics):
    return f"""
VDD VDD 0 {vdd}
* zero-volt ammeters: the supply of each block under test
VMR VDD VDDR 0
VMP VDD VDDP 0
* reference: a crystal oscillator's square-ish clock, 100 ps edges through 50 ohm
{ref_src}
RREF RS REFIN 50
XRB REFIN REF REFB VDDR 0 refbuf
Cw_ref REF 0 3f       $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_refb REFB 0 3f     $ estimated wire load: 15 um of Metal2, refbuf to detector
Cw_lclk REFB 0 2f     $ estimated wire load: 10 um of Metal2, REFB to the capture flip-flops
* the logic's clock tree on REFB (one buf_4)
XCT LCLK REFB VDD 0 sg13g2_buf_4
CLCLK LCLK 0 20f      $ the clock tree's own load, beyond this bench
* FB from the divider with all its real loads (R11): CK2 1.5 GHz CMOS clock through a kit
* buffer, RSTB through a kit buffer, CNTEN low as in lock, CNT into its own kit buffer
{ck2_src}
XCKB CK2 CS VDD 0 sg13g2_buf_4
{rst_src}
XRSB RSTB RSS VDD 0 sg13g2_buf_1
XDIV CK2 RSTB 0 FB CNT VDD 0 div15_tspc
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
    return (f"{title}\n.include {env.header}\n.include {env.netlist}\n"
            f".include {pllsim.STDCELL}\n")


def ck2(td_ns):
    return f"VCK2S CS 0 PULSE(0 {{vdd}} {td_ns:.5f}n 25p 25p 308.33p 666.67p)"


def read_raw(path):
    """ngspice binary rawfile of one real transient: {name: array}."""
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
        raise pllsim.SimError(f"rawfile {path}: {len(names)} names for {nvar} variables")
    arr = np.frombuffer(data[k + 8:], dtype="<f8", count=nvar * npts).reshape(npts, nvar)
    return {n: arr[:, i] for i, (n, _t) in enumerate(names)}, dict(names)


def cross(t, v, level, rising=True, after=0.0):
    for i in range(1, len(t)):
        if t[i] <= after:
            continue
        a, b = v[i - 1], v[i]
        if (rising and a < level <= b) or (not rising and a > level >= b):
            return t[i - 1] + (level - a) * (t[i] - t[i - 1]) / (b - a)
    raise pllsim.SimError(f"no {'rising' if rising else 'falling'} crossing of {level} after {after}")


def node_name(raw_name):
    n = raw_name.lower()
    m = re.fullmatch(r"v\((.*)\)", n)
    return m.group(1) if m else n


def vname(w, node):
    for k in (f"v({node})", node):
        if k in w:
            return k
    raise pllsim.SimError(f"no node {node} in the prime run's rawfile")


def prime_run(env):
    vdd = env.vdd
    t_launch = [CK2_TD + k * T_CK2 for k in FB_EDGES_K]
    fb_est = [t + FB_DELAY_NS for t in t_launch]
    a1 = fb_est[0] + PRIME_PS * 1e-3 - REF_DELAY_NS     # FB early: a clear EARLY
    a2 = fb_est[1] - PRIME_PS * 1e-3 - REF_DELAY_NS     # FB late: a clear LATE
    pts = [(0, 0), (a1, 0), (a1 + 0.1, vdd), (a1 + 5.0, vdd), (a1 + 5.1, 0),
           (a2, 0), (a2 + 0.1, vdd), (a2 + 5.0, vdd), (a2 + 5.1, 0)]
    ref = "VREFS RS 0 PWL(" + " ".join(f"{x:.5f}n {y:g}" for x, y in pts) + ")"
    rst = "VRSTS RSS 0 PWL(0 0 0.43n 0 0.48n {vdd})"
    t_save = [t_launch[1] - PRE_NS, t_launch[2] - PRE_NS]
    t_stop = t_save[1] + 0.02
    ics = (".ic v(late)=0 v(early)={vdd}\n"
           ".ic v(xdiv.o1)=0 v(xdiv.o2)={vdd} v(xdiv.o3)=0 v(xdiv.o4)={vdd} v(xdiv.o5)=0 "
           "v(xdiv.o6)={vdd} v(xdiv.o7)=0 v(xdiv.o8)={vdd}")
    body = (head(env, "pfd prime run: FB early by 150 ps, then late by 150 ps; every node saved")
            + circuit(vdd, ref, ck2(CK2_TD), rst, ics) +
            f"""
.control
tran 1p {t_stop:.5f}n 0 {TMAX_PRIME_PS}p
set filetype=binary
write prime.raw
.endc
.end
""")
    d, _text = pllsim.run_ngspice(env, "prime", body)
    path = os.path.join(d, "prime.raw")
    w, types = read_raw(path)
    os.remove(path)   # ~10 MB a sample: the saved states below are what the bench keeps
    t = w["time"]
    vh = vdd / 2
    fb = [cross(t, w[vname(w, "fb")], vh, True, after=x * 1e-9) for x in t_launch[:2]]
    rf = [cross(t, w[vname(w, "ref")], vh, True, after=x * 1e-9 - 1e-9) for x in (a1, a2)]
    skews = [(f - r) * 1e12 for f, r in zip(fb, rf)]
    if skews[0] > -PRIME_MIN_PS or skews[1] < PRIME_MIN_PS:
        raise pllsim.SimError(
            f"priming edges at {skews[0]:.1f} and {skews[1]:.1f} ps: not clear (FB "
            f"{(fb[0] - t_launch[0] * 1e-9) * 1e12:.1f} ps after its launch, REF "
            f"{(rf[0] - a1 * 1e-9) * 1e12:.1f} ps after its source)")
    d_ref = rf[0] - a1 * 1e-9              # REF pin 50% behind the source's start
    i_tot = w["i(vmr)"] + w["i(vmp)"]
    a, b = t_save[0] * 1e-9 - 10e-9, t_save[1] * 1e-9      # two reference cycles
    sel = (t >= a) & (t <= b)
    tt, ii = t[sel], i_tot[sel]
    power_mw = vdd * float(np.sum(0.5 * (ii[1:] + ii[:-1]) * np.diff(tt))) / (tt[-1] - tt[0]) * 1e3
    states = []
    for ts, want in zip(t_save, ("early", "late")):
        x = ts * 1e-9
        vals = {}
        for name, typ in types.items():
            if typ != "voltage":
                continue
            n = node_name(name)
            if n in DRIVEN or "#" in n:
                continue
            vals[n] = float(np.interp(x, t, w[name]))
        other = "late" if want == "early" else "early"
        if not (vals[want] > 0.9 * vdd and vals[other] < 0.1 * vdd):
            raise pllsim.SimError(f"state at {ts:.3f} ns does not hold {want.upper()}")
        states.append(vals)
    # FB's next edge in a step run: the launch comes PRE_NS after the start, the same delay
    fb_next = fb[1] - (t_launch[1] * 1e-9)   # FB pin behind its launching edge's start
    return states, d_ref, fb_next, power_mw, skews


def step_session(env, name, state, d_ref, fb_next, after):
    """Bisection from one saved state. after = 'early' (looks for LATE) or 'late'."""
    vdd = env.vdd
    ics = "\n".join(f".ic v({n})={v:.6f}" for n, v in sorted(state.items()))
    fb_t = PRE_NS * 1e-9 + fb_next           # FB's edge in a step run
    t_read = fb_t + T_READ_NS * 1e-9
    t_stop = t_read + 2e-12
    new, old = ("late", "early") if after == "early" else ("early", "late")
    # turned at a skew above the flip point after EARLY, below it after LATE
    on_turn, on_hold = ("hi", "lo") if after == "early" else ("lo", "hi")
    decision = ""
    if after == "early":
        decision = f"""
* decision time and REF's edge at the flip point + {DECISION_PAST_PS:g} ps
let mid = (lo + hi)/2 + {DECISION_PAST_PS * 1e-12:g}
let tr = {fb_t - d_ref:.6e} - mid
alter @vrefs[pulse] = [ 0 $&vdd_v $&tr 100p 100p 4.9n 10n ]
tran 1p {t_stop + 0.3e-9:.6e} 0 {TMAX_STEP_PS}p
meas tran m_tdec trig v(fb) val=$&vh rise=1 targ v(late) val=$&vh rise=1
meas tran m_er1 when v(ref)=$&v20 rise=1
meas tran m_er2 when v(ref)=$&v80 rise=1
meas tran m_ef1 when v(refb)=$&v80 fall=1
meas tran m_ef2 when v(refb)=$&v20 fall=1
let tdec = m_tdec
let er = m_er2 - m_er1
let ef = m_ef2 - m_ef1
echo "decision $&tdec $&er $&ef"
destroy all
"""
    body = (head(env, f"pfd step runs from the state after {after.upper()}: bisection of the flip point")
            + circuit(vdd, "VREFS RS 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)", ck2(PRE_NS),
                      "VRSTS RSS 0 {vdd}", ics) +
            f"""
.control
op
let vop = v(vdd)
setplot const
let vdd_v = op1.vop
let vh = vdd_v*0.5
let v20 = vdd_v*0.2
let v80 = vdd_v*0.8
let lo = {-RANGE_PS * 1e-12:g}
let hi = {RANGE_PS * 1e-12:g}
let mid = 0
let tr = 0
let sk = 0
let tdec = 0
let er = 0
let ef = 0
destroy op1
repeat {STEPS}
  let mid = (lo + hi)/2
  let tr = {fb_t - d_ref:.6e} - mid
  alter @vrefs[pulse] = [ 0 $&vdd_v $&tr 100p 100p 4.9n 10n ]
  tran 1p {t_stop:.6e} 0 {TMAX_STEP_PS}p
  meas tran m_l0 find v({old}) at=50p
  meas tran m_tck when v(fb)=$&vh rise=1
  meas tran m_tref when v(ref)=$&vh rise=1
  meas tran m_new find v({new}) at={t_read:.6e}
  meas tran m_old find v({old}) at={t_read:.6e}
  let sk = m_tck - m_tref
  echo "step $&mid $&sk $&m_new $&m_old $&m_l0"
  if (m_new > vh) & (m_old < vh)
    let {on_turn} = mid
  else
    let {on_hold} = mid
  end
  destroy all
end
{decision}
.endc
.end
""")
    _d, text = pllsim.run_ngspice(env, name, body)
    steps = [tuple(float(x) for x in ln.split()[1:]) for ln in text.splitlines()
             if ln.startswith("step ")]
    if len(steps) != STEPS:
        raise pllsim.SimError(f"{name}: {len(steps)} of {STEPS} steps printed")
    lo, hi = -RANGE_PS * 1e-12, RANGE_PS * 1e-12
    turned = []
    for mid, sk, v_new, v_old, v_start in steps:
        if abs(mid - (lo + hi) / 2) > 1e-15:
            raise pllsim.SimError(f"{name}: step at {mid * 1e12:.4f} ps, where the rule gives "
                                  f"{(lo + hi) / 2 * 1e12:.4f} ps")
        if v_start < 0.9 * vdd:
            raise pllsim.SimError(f"{name}: the step at {mid * 1e12:.3f} ps did not start from {old.upper()}")
        t = v_new > vdd / 2 and v_old < vdd / 2
        turned.append(t)
        if (t and after == "early") or (not t and after == "late"):
            hi = mid
        else:
            lo = mid
    if all(turned) or not any(turned):
        return None   # the flip point lies outside +-RANGE_PS
    path = sum(sk - mid for mid, sk, *_ in steps) / len(steps)
    skb = {}
    for mid, sk, *_ in steps:
        if abs(mid - lo) < 1e-16:
            skb["lo"] = sk
        if abs(mid - hi) < 1e-16:
            skb["hi"] = sk
    spread = abs(skb.get("hi", 0.0) - skb.get("lo", 0.0)) if len(skb) == 2 else float("nan")
    out = {"flip": (lo + hi) / 2 + path, "step": hi - lo, "spread": spread}
    if after == "early":
        dec = [ln.split()[1:] for ln in text.splitlines() if ln.startswith("decision ")]
        if len(dec) != 1:
            raise pllsim.SimError(f"{name}: no decision run printed")
        tdec, er, ef = (float(x) for x in dec[0])
        if tdec <= 0 or er <= 0 or ef <= 0:
            raise pllsim.SimError(f"{name}: decision run measures {tdec}, {er}, {ef}")
        out["decision"], out["edge"] = tdec, max(er, ef)
    return out


def main():
    env = pllsim.Env.from_signoff()
    states, d_ref, fb_next, power_mw, skews = prime_run(env)
    print(f"# priming edges at {skews[0]:.2f} ps (EARLY) and {skews[1]:.2f} ps (LATE)")
    e = step_session(env, "after_early", states[0], d_ref, fb_next, "early")
    l_ = step_session(env, "after_late", states[1], d_ref, fb_next, "late")
    print(f"power_pfd_mw = {power_mw:.5f}")
    if e is None or l_ is None:
        print("pfd: a flip point lies outside +-16 ps; offset_ps not printed")
        if e is not None:
            print(f"flip_after_early_ps = {e['flip'] * 1e12:.4f}")
        if l_ is not None:
            print(f"flip_after_late_ps = {l_['flip'] * 1e12:.4f}")
        return 0
    fe, fl = e["flip"] * 1e12, l_["flip"] * 1e12
    print(f"flip_after_early_ps = {fe:.4f}")
    print(f"flip_after_late_ps = {fl:.4f}")
    print(f"offset_ps = {(fe + fl) / 2:.4f}")
    print(f"hysteresis_ps = {fe - fl:.4f}")
    print(f"decision_ps = {e['decision'] * 1e12:.3f}")
    print(f"edge_ref_ps = {e['edge'] * 1e12:.3f}")
    print(f"bisect_step_ps = {max(e['step'], l_['step']) * 1e12:.4f}")
    print(f"skew_spread_ps = {max(e['spread'], l_['spread']) * 1e12:.4f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (pllsim.SimError, OSError, ValueError) as exc:
        print(f"pfd: {exc}", file=sys.stderr)
        sys.exit(1)
