"""Timing noise at the detector: REF's edge through refbuf, FB's edge through the dividers, and the
StrongARM's input-referred noise, each as a timing error S_t(f) = W + F / f (s^2/Hz, one-sided,
0..50 MHz); and the stated 100 MHz reference. A noise source module of the model bench
(TASKS, derive, RANGES, SOURCE). Schematic (the leaf blocks with estimated wire loads).

ngspice has no periodic noise analysis and its devices are silent in transient, so each edge is
estimated at its switching points (architecture, "Benches and figures", Jitter), in the pfd
bench's circuit (benches/pfd.py: refbuf from the 50 ohm source with 100 ps edges, div2_cml on
the tank's sine, div15_tspc, bbpd_sa, the capture flip-flops and the clock tree on REFB):
  1. timing_settle, timing_tran: the divider from its preset to FB's eighth edge (div2_cml's
     converter settled), then that edge at TMAX_PS from the settled state, REF placed so that
     DI and DBI cross with FB's rise, as in lock (repeated once with REF moved if they miss by
     more than ALIGN_PS). For each node of the two paths: its crossing t50 (mid-swing; a 20-80 %
     rate for the stepped CML edges, AT), its slope s and window T_w = (swing / 2) / s, the ramp
     that moves the same charge at t50's current.
  2. timing_noise: one .noise point (Sparse, KLU off) for each node, every other node held at its
     value of that instant by a noiseless 1 mohm pin, except the stacks and tails under it:
     - a switching node ("i") is held: its pin reads the noise current W_i + K_i / f of the
       devices on it, and its admittance g + jwC (the pin is the noise input). A white current
       leaves W_i (tau/4)(1 - exp(-2 T_w / tau)) of charge variance, tau = C / g (W_i T_w / 2
       when the node forgets slowly); the edge moves by charge / (C s);
     - a linear node ("v": REFIN behind the source's 50 ohm, the converter's AC-coupled inputs;
       "vd": div2_cml's AC-coupled clock gates, differential) is free: its voltage noise up to
       the next stage's bandwidth 1 / (2 T_w), over its slope;
     - the StrongARM: DI = DBI at their crossing voltage, CK high, P and Q held V_INT / 2 below
       VDD, ON and OP at their values mid-integration: the pair's differential noise current
       over its measured transconductance, averaged over the measured integration time (CK's
       50 % to P and Q's mean falling V_INT, when the NMOS latch takes over), over the slope of
       DI - DBI: the input pair's thermal noise over the sampling window;
     VBN is held (its noise is the bias source's, nz_vbn_*).
  3. timing_inject: a charge INJ_Q at the crossing of each node of INJECTED (at or before a
     crossing aligner, or tied by a pass device) gives its edge's transfer to the detector's edge
     (DI - DBI's crossing, FB's 50 %) against its own advance INJ_Q / (C s); the other nodes carry
     their path's weight: 1 on FB's path and on the nodes REF and REFB share, and on REF's (REFB's)
     alone s_DI / (s_DI + s_DBI) (the rest), since the detector compares DI with DBI.
Sums of independent devices' variances give the keys: nz_refbuf_* (the source resistor and
refbuf), nz_div_* (div2_cml's clock gates, slave latch and converter, CK2, div15_tspc's flop 8 and
FB's buffer), nz_pfd_* (bbpd_sa's data inverters and StrongARM); W = sigma^2 / 50 MHz (one edge a
100 MHz cycle), F from the 1/f parts. Alone: python3 benches/noise_timing.py under the sign-off
environment prints the keys and the notes.
"""
import math
import os
import re
import resource
import sys

import numpy as np

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402  (run folders, the sign-off environment)
import pfd  # noqa: E402  (the detector's circuit as the loop drives it, its prime start)
from pllsim import SimError  # noqa: E402

F_NYQ = 50e6                # edges at 100 MHz: a white timing error spreads over 0..50 MHz
F_FLICKER = (1e4, 50e6)     # the flicker part's rms in the notes, as the model integrates
TMAX_PS = 2                 # the edges' run's step ceiling (1 and 0.5 ps gave the same slopes
                            # within 0.2 % at tt)
SETTLE_BEFORE_NS = 0.8      # the settling run stops this long before FB's edge
# REF's source edge leads pfd.REF_DELAY_NS before the estimated FB edge by this much more, so
# that DI and DBI cross with FB (this module's runs: FB's eighth edge and REF's path to DI, DBI
# against the estimates, 114.5 / 159.2 / 3.8 ps)
REF_LEAD_NS = {"tt": 0.1145, "slow": 0.1592, "fast": 0.0038}
INJ_Q = 0.2e-15             # C: moves an edge by ~1 ps, small against its ~50 ps
INJ_BEFORE_PS = 40.0        # the runs start this long before the earliest node's crossing
INJ_AFTER_PS = 25.0         # and stop this long after the detector's edge and FB's
ALIGN_PS = 10.0             # DI and DBI cross within this of FB's 50 % rise (else the edges' run
                            # is repeated with REF moved)
FB_EDGE = 8                 # FB rises on this CK2 rise from the divider's preset
CK2_FIRST_MIN_NS = 0.5      # div2_cml's first CK2 rise from its preset comes no sooner (0.76 /
                            # 0.90 / 1.34 ns at tt / slow / fast on the quiet bias's tails)
FB_DELAY_NS = (0.1, 0.35)   # FB's rise after its CK2 rise lies inside this (the model bench's
                            # div_fb_delay_s: 0.16 to 0.29 ns); the later end places the edges' run
T_AFTER_NS = 0.25           # the transient goes on this long past FB's edge (the integration)
V_INT = 0.35                # the StrongARM integrates until P and Q fall by about the NMOS
                            # latch's threshold, when regeneration takes over
F_C = 1e9                   # a node's capacitance from its admittance from here on (below the
                            # devices' high-frequency fall of C)
F_Y_HI = 5e9                # a node's noise current is fitted up to here
NZ = (5, 1e3, 20e9)         # .noise points a decade, from, to
PIN_ON, PIN_OFF = 1e-3, 1e12
KIT_INNER = re.compile(r"\.x[^.]+\.(1|dt)$")
HALF_NS = 0.35              # a node's swing is read within this of its neighbour's crossing
SLACK_PS = 60.0             # a node may cross this much before the stage that drives it

# The paths: (node, kind, edge (+1 rise, -1 fall, 0 either), anchor node, free nodes, block,
# side). At a node's point every other node of the circuit is held at its value of that instant,
# except the node itself when it is linear ("v", "vd"), the free nodes listed (a coupling
# capacitor's far side, the clock gates' bias), and the inner nodes of the stacks and tails under
# it (found in the netlist: nodes that no gate sees, reached through a device's channel from the
# node), whose devices' noise reaches it through them.
# Forward from REF's rising edge at the source: each node crosses after its anchor.
REF_PATH = [
    ("refin", "v", +1, None, [], "refbuf", "both"),
    ("xrb.n1", "i", -1, "refin", [], "refbuf", "both"),
    ("xrb.x", "i", +1, "xrb.n1", [], "refbuf", "both"),
    ("xrb.a1", "i", -1, "xrb.x", [], "refbuf", "d"),
    ("ref", "i", +1, "xrb.a1", [], "refbuf", "d"),
    ("xrb.b1", "i", +1, "xrb.x", [], "refbuf", "db"),
    ("refb", "i", -1, "xrb.b1", [], "refbuf", "db"),
    ("xpd.d1", "i", -1, "ref", [], "pfd", "d"),
    ("xpd.di", "i", +1, "xpd.d1", [], "pfd", "d"),
    ("xpd.db1", "i", +1, "refb", [], "pfd", "db"),
    ("xpd.dbi", "i", -1, "xpd.db1", [], "pfd", "db"),
]
# Backward from FB's rising edge: each node crosses before the stage it drives (its anchor).
FB_PATH = [
    ("fb", "i", +1, None, [], "div", "ck"),
    ("xdiv.f2", "i", -1, "fb", [], "div", "ck"),
    ("xdiv.f1", "i", +1, "xdiv.f2", [], "div", "ck"),
    ("xdiv.o8", "i", -1, "xdiv.f1", [], "div", "ck"),
    ("ck2", "i", +1, "xdiv.o8", [], "div", "ck"),
    ("xdiv2.cap_d", "i", -1, "ck2", [], "div", "ck"),
    ("xdiv2.cap_c", "i", +1, "xdiv2.cap_d", [], "div", "ck"),
    # the SN side's converter, aligned to cap_c by the weak cross-coupled pair
    ("xdiv2.cbn_c", "i", -1, "xdiv2.cap_c", [], "div", "ck"),
    ("xdiv2.cap_b", "i", -1, "xdiv2.cap_c", [], "div", "ck"),
    ("xdiv2.cbn_b", "i", +1, "xdiv2.cbn_c", [], "div", "ck"),
    ("xdiv2.cap_a", "v", +1, "xdiv2.cap_b", [], "div", "ck"),
    ("xdiv2.cbn_a", "v", -1, "xdiv2.cbn_b", [], "div", "ck"),
    ("xdiv2.sp", "i", +1, "xdiv2.cap_b", ["xdiv2.cap_a"], "div", "ck"),
    ("xdiv2.sn", "i", -1, "xdiv2.cbn_b", ["xdiv2.cbn_a"], "div", "ck"),
    # the clock gates behind their coupling capacitors, differential: the slave's clock pair
    ("xdiv2.ckp", "vd", 0, "xdiv2.sp", ["xdiv2.ckn", "xdiv2.vcmk"], "div", "ck"),
]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
# the nodes whose transfer to the detector's edge is measured by a charge: those at or before a
# crossing aligner (refbuf's A1/B1 pair, div2_cml's converter pair) or tied to another node by a
# pass device (refbuf's X and B1), which carry most of the noise. The others carry their path's
# weight, which errs high: with every node measured (tt) the figures came out 5 % (refbuf), 6 %
# (div) and 10 % (pfd) lower, for twice the CPU
INJECTED = ["xrb.x", "xrb.a1", "xrb.b1", "xdiv2.cap_c", "xdiv2.cbn_c", "xdiv2.cap_b",
            "xdiv2.cbn_b", "xdiv2.sp", "xdiv2.sn"]
# div2_cml's slave output and the converter's AC-coupled input rise in steps (the clock's
# feedthrough at each crossing of the 3 GHz clock), so a slope at one instant is no measure of
# their edge: they are read by their 20-80 % rate, held at the middle of that edge
AT = {"xdiv2.sp", "xdiv2.cap_a", "xdiv2.sn", "xdiv2.cbn_a"}
# the next stage whose window bounds a linear node's noise bandwidth
NEXT = {"refin": "xrb.n1", "xdiv2.cap_a": "xdiv2.cap_b", "xdiv2.cbn_a": "xdiv2.cbn_b",
        "xdiv2.ckp": "xdiv2.sp"}


def run_ngspice(env, name, body):
    """pllsim.run_ngspice, with the run's CPU seconds."""
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    d, text = pllsim.run_ngspice(env, name, body)
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    return d, text, c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime


def _mos_devices(env, circuit):
    """Every MOS device of the circuit, flattened: (drain, gate, source) as ngspice names the
    nodes, from the deck's instances of the leaf cells ($SIGNOFF_NETLIST)."""
    subs, cur = {}, None
    with open(env.netlist) as f:
        text = f.read().replace("\n+", " ")
    for ln in text.splitlines():
        tk = ln.split()
        if not tk or tk[0].startswith("*"):
            continue
        if tk[0].lower() == ".subckt":
            cur = tk[1].lower()
            subs[cur] = ([p.lower() for p in tk[2:] if "=" not in p], [])
        elif tk[0].lower() == ".ends":
            cur = None
        elif cur and tk[0][0] in "xX":
            subs[cur][1].append(tk)
    out = []

    def expand(prefix, lines, ports):
        for tk in lines:
            if "$" in tk:
                tk = tk[:tk.index("$")]
            plain = [x for x in tk[1:] if "=" not in x]
            if len(plain) < 2:
                continue
            model, nodes = plain[-1].lower(), [x.lower() for x in plain[:-1]]
            name = f"{prefix}{tk[0].lower()}"
            mapped = [ports.get(n, n if not prefix else f"{prefix}{n}") for n in nodes]
            if model in MOS and len(mapped) == 4:
                out.append((mapped[0], mapped[1], mapped[2]))
            elif model in subs:
                child_ports, child_lines = subs[model]
                expand(name + ".", child_lines, dict(zip(child_ports, mapped)))

    top = [ln.split() for ln in circuit.splitlines() if ln[:1] in "xX"]
    expand("", top, {"0": "0"})
    if not out:
        raise SimError("timing_noise: no MOS device found in the leaf cells")
    return out


def stack_nodes(devs, node):
    """The inner nodes under a node: through each device's channel from it to nodes that no gate
    sees (and not a supply), and on from those."""
    gates = {g for _d, g, _s in devs}
    rails = {"vdd", "vddr", "vddp", "0", "vss"}
    seen, todo = set(), [node]
    while todo:
        n = todo.pop()
        for d, _g, s_ in devs:
            for a, b in ((d, s_), (s_, d)):
                if a == n and b not in gates and b not in rails and b not in seen and b != node:
                    seen.add(b)
                    todo.append(b)
    return sorted(seen)


def _nodes():
    """The nodes the figures read."""
    out = {n for path in (REF_PATH, FB_PATH) for n, *_ in path}
    out.update(["xdiv2.ckn", "xpd.p", "xpd.q", "xpd.on", "xpd.op", "rs", "tp", "tn", "vbn"])
    return sorted(out)


# ---------------------------------------------------------------- the transient

def transient(env):
    """The pfd circuit from the divider's preset to FB's FB_EDGE-th edge, REF reaching the detector
    with it: a settling run at the pfd prime run's step, then the edges' run at TMAX_PS from its
    last point (every node as .ic, the tank's sine continued in phase)."""
    vdd = env.vdd
    # The settling run stops SETTLE_BEFORE_NS before the earliest FB edge the divider can give
    # (its first CK2 rise no sooner than CK2_FIRST_MIN_NS); FB's edge is then placed from the
    # CK2 rises that run saw, FB_EDGE - 1 CK2 periods after the first, FB_DELAY_NS later
    t_ck2 = 2.0 / pfd.F_TANK
    t_save = (CK2_FIRST_MIN_NS * 1e-9 + (FB_EDGE - 1) * t_ck2 + FB_DELAY_NS[0] * 1e-9
              - SETTLE_BEFORE_NS * 1e-9)
    # the divider preset (Q1..Q8 = 0: O1 = Q1, O2 = /Q2, ...), div2_cml in one of its phases with
    # CK2 low (the model bench's divider run): FB rises on the eighth CK2 rise, when div2_cml's
    # converter has settled from its start (its coupling's time constant is ~1 ns)
    ics = (f".ic v(late)={vdd} v(early)=0 v(ql)={vdd} v(qe)=0\n"
           ".ic " + " ".join(f"v(xdiv.o{k})={0 if k % 2 else vdd}" for k in range(1, 9)) + "\n"
           f".ic v(xdiv2.mp)={vdd} v(xdiv2.mn)={vdd - 0.5}\n"
           f".ic v(ck2)=0 v(xdiv2.cap_d)={vdd} v(xdiv2.cbn_d)=0 v(xdiv2.cap_c)=0 "
           f"v(xdiv2.cbn_c)={vdd}")
    body = (pfd.head(env, "kurrin-coil timing noise: the divider settles from its preset (pfd circuit)")
            + pfd.circuit(vdd, "VREFS RS 0 0", pfd.tank(env.corner, vdd, 0.0), f"VRSTS RSS 0 {vdd}",
                          ics) + f"""
.control
set num_threads=1
tran 2p {t_save * 1e9:.5f}n 0 {pfd.TMAX_PRIME_PS}p
set filetype=binary
write settle.raw
echo "run done"
.endc
.end
""")
    d, text, cpu1 = run_ngspice(env, "timing_settle", body)
    if "run done" not in text:
        raise SimError("timing_settle: the transient did not finish")
    path = os.path.join(d, "settle.raw")
    w, types = pfd.read_raw(path)
    os.remove(path)
    t0 = float(w["time"][-1])
    ck2 = [nm for nm in types if pfd.node_name(nm) == "ck2"]
    if len(ck2) != 1:
        raise SimError("timing_settle: no waveform of ck2")
    rises = _cross_all(np.asarray(w["time"]), np.asarray(w[ck2[0]]), vdd / 2, +1)
    if not len(rises):
        raise SimError("timing_settle: CK2 never rose in the settling run")
    t_fb = float(rises[0]) + (FB_EDGE - 1) * t_ck2 + FB_DELAY_NS[1] * 1e-9
    vals = {}
    for nm, typ in types.items():
        n = pfd.node_name(nm)
        if typ != "voltage" or n in pfd.DRIVEN or "#" in n:
            continue
        vals[n] = float(w[nm][-1])
    ics = "\n".join(f".ic v({n})={v:.6f}" for n, v in sorted(vals.items()))
    t_stop = (t_fb - t0) * 1e9 + T_AFTER_NS

    def edges(a1, name):
        ref = f"VREFS RS 0 PWL(0 0 {a1:.5f}n 0 {a1 + 0.1:.5f}n {vdd})"
        body = (pfd.head(env, "kurrin-coil timing noise: the edges' switching points (pfd circuit)")
                + pfd.circuit(vdd, ref, pfd.tank(env.corner, vdd, t0), f"VRSTS RSS 0 {vdd}", ics)
                + f"""
.control
set num_threads=1
tran 0.5p {t_stop:.5f}n 0 {TMAX_PS}p
set filetype=binary
write edges.raw
echo "run done"
.endc
.end
""")
        d, text, cpu = run_ngspice(env, name, body)
        if "run done" not in text:
            raise SimError(f"{name}: the transient did not finish")
        path = os.path.join(d, "edges.raw")
        raw, types = pfd.read_raw(path)
        os.remove(path)
        w = {"time": np.asarray(raw["time"])}
        for nm, typ in types.items():
            n = pfd.node_name(nm)
            if typ == "voltage" and "#" not in n and n != "0":
                w[n] = np.asarray(raw[nm])
        missing = [n for n in _nodes() if n not in w]
        if missing:
            raise SimError(f"{name}: no waveform of " + ", ".join(missing))
        return w, cpu

    # REF's source edge so that DI and DBI cross with FB's edge at the detector, as in lock: first
    # from the path's rough delay (pfd.REF_DELAY_NS) and REF_LEAD_NS, then, if that run's
    # crossing misses FB by more than ALIGN_PS, once more moved by the miss (REF's path does not
    # depend on FB's)
    a1 = (t_fb - t0) * 1e9 - pfd.REF_DELAY_NS - REF_LEAD_NS[env.corner]
    w, cpu2 = edges(a1, "timing_tran")
    pts, det = switching_points(env, w)
    if abs(det["skew"]) > ALIGN_PS * 1e-12:
        a1 += det["skew"] * 1e9
        w, cpu3 = edges(a1, "timing_tran2")
        cpu2 += cpu3
        pts, det = switching_points(env, w)
        if abs(det["skew"]) > ALIGN_PS * 1e-12:
            raise SimError(f"timing_tran2: DI and DBI cross {det['skew'] * 1e12:+.1f} ps from FB's "
                           "edge after the realignment")
    det.update(t0=t0, a1=a1)
    return w, pts, det, cpu1 + cpu2


def transfers(env, w, pts, det):
    """The edges' run again from INJ_BEFORE_PS before the earliest node under test (every node as
    .ic, the tank's sine and REF's source continued): a base run, then one run for each pair of a
    REF-side and an FB-side node of INJECTED, each given a charge INJ_Q at its crossing, in the
    sense that advances its edge. Returns each node's advance of the detector's edge (DI - DBI's
    crossing, or FB's), REF's and REFB's, in seconds."""
    vdd = env.vdd
    t = w["time"]
    ref_n = [n for n in INJECTED if n in {m for m, *_ in REF_PATH}]
    fb_n = [n for n in INJECTED if n not in ref_n]
    t_s = min([pts[n]["t50"] for n in INJECTED] + [det["a1"] * 1e-9]) - INJ_BEFORE_PS * 1e-12
    ics = "\n".join(f".ic v({n})={float(np.interp(t_s, t, w[n])):.6f}"
                     for n in w if n != "time" and n not in pfd.DRIVEN)
    a1 = det["a1"] - t_s * 1e9
    ref = f"VREFS RS 0 PWL(0 0 {a1:.5f}n 0 {a1 + 0.1:.5f}n {vdd})"
    t_stop = max(det["t_fb"], det["t_cross"]) - t_s + INJ_AFTER_PS * 1e-12
    amp = INJ_Q / 2e-12          # a 1 ps rise, 1 ps top and 1 ps fall: 2 ps of full current
    src, edge = [], {n: e for n, _k, e, *_ in REF_PATH + FB_PATH}
    # at the node's crossing, or just before the edge it ends in when that comes first (DBI's
    # crossing follows DI - DBI's)
    t_inj = {n: min(pts[n]["t50"], (det["t_cross"] if n in ref_n else det["t_fb"]) - 2e-12)
             - t_s - 1.5e-12 for n in INJECTED}
    for k, n in enumerate(INJECTED):
        a, b = ("0", n) if edge[n] > 0 else (n, "0")   # into a rising node, out of a falling one
        src.append(f"IJ{k} {a} {b} PULSE(0 0 {t_inj[n]:.6e} 1p 1p 1p 1)")
    ctl = []
    for r in range(1 + max(len(ref_n), len(fb_n))):
        on = [] if r == 0 else [n for n in (ref_n[r - 1:r] + fb_n[r - 1:r])]
        for n in on:
            k = INJECTED.index(n)
            ctl.append(f"alter @ij{k}[pulse] = [ 0 {amp:g} {t_inj[n]:.6e} 1p 1p 1p 1 ]")
        ctl += [f"tran 0.5p {t_stop:.6e} 0 {TMAX_PS}p",
                "meas tran tx when v(xpd.di)=v(xpd.dbi) rise=1",
                f"meas tran tr when v(ref)={vdd / 2} rise=1",
                f"meas tran trb when v(refb)={vdd / 2} fall=1",
                f"meas tran tf when v(fb)={vdd / 2} rise=1",
                f"echo \"inj {r} $&tx $&tr $&trb $&tf\"", "destroy all"]
        for n in on:
            k = INJECTED.index(n)
            ctl.append(f"alter @ij{k}[pulse] = [ 0 0 {t_inj[n]:.6e} 1p 1p 1p 1 ]")
    body = (pfd.head(env, "kurrin-coil timing noise: the edges' answer to a charge at each node")
            + pfd.circuit(vdd, ref, pfd.tank(env.corner, vdd, det["t0"] + t_s),
                          f"VRSTS RSS 0 {vdd}", ics)
            + "\n".join(src) + "\n.control\nset num_threads=1\n" + "\n".join(ctl)
            + "\necho \"run done\"\n.endc\n.end\n")
    d, text, cpu = run_ngspice(env, "timing_inject", body)
    rows = {}
    for ln in text.splitlines():
        m = re.match(r"inj (\d+) (\S+) (\S+) (\S+) (\S+)$", ln.strip())
        if m:
            try:
                rows[int(m.group(1))] = [float(x) for x in m.groups()[1:]]
            except ValueError:
                raise SimError(f"timing_inject: run {m.group(1)}: a measure failed ({ln.strip()})")
    n_runs = 1 + max(len(ref_n), len(fb_n))
    if sorted(rows) != list(range(n_runs)):
        raise SimError(f"timing_inject: {len(rows)} of {n_runs} runs measured")
    base = rows[0]
    out = {}
    for r in range(1, n_runs):
        for n in ref_n[r - 1:r]:
            out[n] = {"det": base[0] - rows[r][0], "ref": base[1] - rows[r][1],
                      "refb": base[2] - rows[r][2]}
        for n in fb_n[r - 1:r]:
            out[n] = {"det": base[3] - rows[r][3]}
    return out, cpu


def _cross_all(t, v, level, edge):
    a, b = v[:-1] - level, v[1:] - level
    if edge > 0:
        i = np.nonzero((a < 0) & (b >= 0))[0]
    elif edge < 0:
        i = np.nonzero((a > 0) & (b <= 0))[0]
    else:
        i = np.nonzero(((a < 0) & (b >= 0)) | ((a > 0) & (b <= 0)))[0]
    return t[i] + (-a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])


def _slope(t, v, x, h=1e-12):
    return float((np.interp(x + h, t, v) - np.interp(x - h, t, v)) / (2 * h))


def edge_of(t, v, edge, lo, hi, forward, name):
    """The node's edge in [lo, hi] (the first one forward, the last one backward): its mid-swing
    crossing, slope, window and levels."""
    sel = (t >= lo) & (t <= hi)
    if sel.sum() < 5:
        raise SimError(f"timing_tran: {name}: no samples in its window")
    vmin, vmax = float(v[sel].min()), float(v[sel].max())
    if vmax - vmin < 0.1:
        raise SimError(f"timing_tran: {name} swings {vmax - vmin:.3f} V about its edge")
    mid = 0.5 * (vmin + vmax)
    xs = [x for x in _cross_all(t, v, mid, edge) if lo <= x <= hi]
    if not xs:
        raise SimError(f"timing_tran: {name}: no {'rising' if edge > 0 else 'falling'} edge "
                       f"between {lo * 1e9:.4f} and {hi * 1e9:.4f} ns")
    t50 = xs[0] if forward else xs[-1]
    s = abs(_slope(t, v, t50))
    # the window: the half swing over the slope at t50, the linear ramp that moves the same charge
    # at the current of t50 (a noise current in proportion to the current that moves the edge
    # adds up to the same charge variance over the whole edge)
    tw = 0.5 * (vmax - vmin) / s if s > 0 else float("inf")
    if not (0.5e-12 < tw < 300e-12 and s > 1e8):
        raise SimError(f"timing_tran: {name}: window {tw * 1e12:.2f} ps, slope {s * 1e-9:.2f} mV/ps")
    return {"t50": t50, "s": s, "tw": tw, "level": mid, "swing": vmax - vmin}


def edge_rate(t, v, edge, t_load, name):
    """A stepped edge read by its 20-80 % rate: the edge whose 20 % crossing comes last before its
    load's crossing t_load; levels over the CK2 period before t_load and a third after."""
    p = 2.0 / pfd.F_TANK
    sel = (t >= t_load - p) & (t <= t_load + p / 3)
    lo, hi = float(v[sel].min()), float(v[sel].max())
    swing = hi - lo
    if swing < 0.1:
        raise SimError(f"timing_tran: {name} swings {swing:.3f} V about its edge")
    l20, l80 = (lo + 0.2 * swing, lo + 0.8 * swing) if edge > 0 else (hi - 0.2 * swing, hi - 0.8 * swing)
    x20 = [x for x in _cross_all(t, v, l20, edge) if t_load - p / 2 <= x <= t_load]
    if not x20:
        raise SimError(f"timing_tran: {name}: no edge before its load's")
    x80 = [x for x in _cross_all(t, v, l80, edge) if x > x20[-1]]
    if not x80 or x80[0] > t_load + p / 3:
        raise SimError(f"timing_tran: {name}: its edge does not reach 80 %")
    s = 0.6 * swing / (x80[0] - x20[-1])
    x = 0.5 * (x20[-1] + x80[0])
    tw = 0.5 * swing / s
    if not (0.5e-12 < tw < 300e-12):
        raise SimError(f"timing_tran: {name}: window {tw * 1e12:.2f} ps, slope {s * 1e-9:.2f} mV/ps")
    return {"t50": x, "s": s, "tw": tw, "level": float(np.interp(x, t, v)), "swing": swing}


def switching_points(env, w):
    t = w["time"]
    vdd = env.vdd
    ns = 1e-9
    pts = {}
    # REF's path, forward from the source's rising edge (50 % of its swing)
    t_src = pfd.cross(t, w["rs"], vdd / 2, True)
    for node, kind, edge, anchor, _p, _b, _s in REF_PATH:
        ta = t_src if anchor is None else pts[anchor]["t50"]
        pts[node] = edge_of(t, w[node], edge, ta - SLACK_PS * 1e-12, ta + HALF_NS * ns, True, node)
    # FB's path, backward from FB's first rise
    t_fb = pfd.cross(t, w["fb"], vdd / 2, True)
    for node, kind, edge, anchor, _p, _b, _s in FB_PATH:
        ta = t_fb + SLACK_PS * 1e-12 if anchor is None else pts[anchor]["t50"]
        if kind == "vd":
            vd = w["xdiv2.ckp"] - w["xdiv2.ckn"]
            # the crossing nearest SP's instant (the slave's pair starts to steer before it)
            xs = list(_cross_all(t, vd, 0.0, 0))
            if not xs:
                raise SimError("timing_tran: the clock gates do not cross")
            x = min(xs, key=lambda y: abs(y - ta))
            if abs(x - ta) > 0.5 / pfd.F_TANK:
                raise SimError("timing_tran: no crossing of the clock gates near SP's instant")
            pts[node] = {"t50": x, "s": abs(_slope(t, vd, x)), "tw": None, "level": 0.0,
                         "swing": float(vd.max() - vd.min())}
            continue
        hi = ta + SLACK_PS * 1e-12
        if node in AT:
            pts[node] = edge_rate(t, w[node], edge, pts[anchor]["t50"], node)
        else:
            pts[node] = edge_of(t, w[node], edge, hi - HALF_NS * ns, hi, False, node)
    # the detector: DI - DBI's crossing (the edge it samples), and the StrongARM's integration
    vd = w["xpd.di"] - w["xpd.dbi"]
    lo = min(pts["xpd.di"]["t50"], pts["xpd.dbi"]["t50"]) - 0.1 * ns
    xs = [x for x in _cross_all(t, vd, 0.0, +1) if x >= lo]
    if not xs:
        raise SimError("timing_tran: DI - DBI does not cross")
    x = xs[0]
    s_di, s_dbi = abs(_slope(t, w["xpd.di"], x)), abs(_slope(t, w["xpd.dbi"], x))
    vcm = 0.5 * float(np.interp(x, t, w["xpd.di"]) + np.interp(x, t, w["xpd.dbi"]))
    pq = 0.5 * (w["xpd.p"] + w["xpd.q"])
    t_end = [y for y in _cross_all(t, pq, vdd - V_INT, -1) if y > t_fb]
    if not t_end:
        raise SimError("timing_tran: the StrongARM's P and Q never fall by V_INT after FB's edge")
    t_int = t_end[0] - t_fb
    t_mid = t_fb + t_int / 2
    det = {"t_cross": x, "s_di": s_di, "s_dbi": s_dbi, "s_diff": s_di + s_dbi, "vcm": vcm,
           "t_int": t_int, "t_fb": t_fb, "skew": t_fb - x, "t_mid": t_mid,
           "on_op": 0.5 * float(np.interp(t_mid, t, w["xpd.on"]) + np.interp(t_mid, t, w["xpd.op"]))}
    if not (1e-12 < t_int < 200e-12):
        raise SimError(f"timing_tran: StrongARM integration time {t_int * 1e12:.1f} ps")
    return pts, det


# ---------------------------------------------------------------- the .noise run

def noise_deck(env, w, pts, det):
    """One .noise point a node: every node held (a noiseless pin of PIN_ON to its voltage of that
    instant) but the node's free ones; a switching node's own pin reads its noise current (HS)
    and is the noise input, so that the gain is the node's admittance."""
    vdd = env.vdd
    t = w["time"]
    # held: every net of the blocks and kit cells; free: the inner nodes of the kit's devices
    # (cap_cmim's node 1 behind its 55 mohm, rppd's thermal node dt), part of their terminals
    nodes = [n for n in w if n != "time" and n not in pfd.DRIVEN and not KIT_INNER.search(n)]
    idx = {n: k for k, n in enumerate(nodes)}
    sensed = [n for n, kind, *_ in REF_PATH + FB_PATH if kind == "i"] + ["xpd.p", "xpd.q"]
    for n in sensed + [m for *_, fr, _b, _s in REF_PATH + FB_PATH for m in fr]:
        if n not in idx:
            raise SimError(f"timing_noise: no node {n} in the circuit")
    circ = pfd.circuit(vdd, "VREFS RS 0 DC 0", "VTP TP 0 DC 0.7\nVTN TN 0 DC 0.7",
                       f"VRSTS RSS 0 {vdd}", "")
    devs = _mos_devices(env, circ)
    stacks = {n: [m for m in stack_nodes(devs, n) if m in idx] for n in sensed}
    lines = ["VNIN nin 0 DC 0 AC 1", "RNIN nin 0 1k noisy=0"]
    for n, k in idx.items():
        lines += [f"RP{k} {n} pn{k} {PIN_ON:g} noisy=0", f"VP{k} pn{k} 0 DC 0 AC 0"]
    lines += [f"HS{idx[n]} sn{idx[n]} 0 VP{idx[n]} 1" for n in sensed]
    ctl, order = [], []
    freed = set()

    def hold(at, free, override=None):
        out = []
        for n in sorted(freed - set(free)):
            out.append(f"alter rp{idx[n]} = {PIN_ON:g}")
        for n in sorted(set(free) - freed):
            out.append(f"alter rp{idx[n]} = {PIN_OFF:g}")
        freed.clear()
        freed.update(free)
        for n, k in idx.items():
            v = override[n] if override and n in override else float(np.interp(at, t, w[n]))
            out.append(f"alter @vp{k}[dc] = {v:.6f}")
        for src, node in (("vrefs", "rs"), ("vtp", "tp"), ("vtn", "tn")):
            out.append(f"alter @{src}[dc] = {float(np.interp(at, t, w[node])):.6f}")
        return out

    nzc = f"dec {NZ[0]} {NZ[1]:g} {NZ[2]:g}"
    for node, kind, _e, _a, free, _b, _s in REF_PATH + FB_PATH:
        t50 = pts[node]["t50"]
        j = len(order)
        order.append((node, kind))
        ctl.append(f"* {node} ({kind}) at {t50 * 1e9:.5f} ns")
        if kind == "i":
            k = idx[node]
            ctl += hold(t50, free + stacks[node]) + [
                "destroy all", f"noise v(sn{k}) vp{k} {nzc}", "setplot noise1",
                f"wrdata nz{j}.txt onoise_spectrum inoise_spectrum", "destroy all"]
        elif kind == "v":
            ctl += hold(t50, free + [node]) + [
                "destroy all", f"noise v({node}) vnin {nzc}", "setplot noise1",
                f"wrdata nz{j}.txt onoise_spectrum", "destroy all"]
        else:   # the clock gates, differential
            ctl += hold(t50, free + [node]) + [
                "destroy all", f"noise v({node}, xdiv2.ckn) vnin {nzc}", "setplot noise1",
                f"wrdata nz{j}.txt onoise_spectrum", "destroy all"]
    # the StrongARM at mid-integration: DI = DBI at their crossing voltage, CK high
    j = len(order)
    order.append(("sa", "sa"))
    mid = vdd - V_INT / 2
    over = {"xpd.di": det["vcm"], "xpd.dbi": det["vcm"], "fb": vdd, "xpd.p": mid, "xpd.q": mid,
            "xpd.on": det["on_op"], "xpd.op": det["on_op"]}
    kp, kq, kd = idx["xpd.p"], idx["xpd.q"], idx["xpd.di"]
    ctl += ["* the StrongARM at mid-integration"] + hold(
        det["t_mid"], sorted(set(stacks["xpd.p"] + stacks["xpd.q"]) - {"xpd.p", "xpd.q"}), over)
    # input: DI's pin, so the gain is the pair's differential transconductance
    ctl += ["destroy all", f"noise v(sn{kp}, sn{kq}) vp{kd} {nzc}", "setplot noise1",
            f"wrdata nz{j}.txt onoise_spectrum inoise_spectrum", "destroy all"]
    body = (pfd.head(env, "kurrin-coil timing noise: .noise at the switching points (pfd circuit)")
            + circ
            + f"* pins: a noiseless {PIN_ON:g} ohm to a held voltage, or {PIN_OFF:g} ohm (free); "
            + "HS reads a pin's current\n"
            + "\n".join(lines) + "\n.control\nset num_threads=1\nset wr_singlescale\nset wr_vecnames\n"
            + "\n".join(ctl) + "\necho \"run done\"\n.endc\n.end\n")
    return body, order, stacks


def read_noise(d, order):
    out = {}
    for j, (node, kind) in enumerate(order):
        p = os.path.join(d, f"nz{j}.txt")
        if not os.path.exists(p):
            raise SimError(f"timing_noise: no spectrum of {node}")
        wv = pfd.read_wrdata(p)
        f = np.asarray(wv["frequency"])
        s = np.asarray(wv["onoise_spectrum"]) ** 2
        if len(f) < 10 or not np.all(np.isfinite(s)) or not np.all(s > 0):
            raise SimError(f"timing_noise: the spectrum of {node} is empty or not positive")
        r = {"f": f, "s": s}
        if kind in ("i", "sa"):
            y = np.sqrt(s) / np.asarray(wv["inoise_spectrum"])      # |gain|: A/V
            if not np.all(np.isfinite(y)):
                raise SimError(f"timing_noise: no gain for {node}")
            if kind == "i":
                # Y = g + jwC: g at the lowest point, C from the first point from F_C on
                # where wC shows above g (|Y| > 1.05 g)
                g = float(y[0])
                k = [i for i in range(len(f)) if f[i] >= F_C and y[i] > 1.05 * g]
                if not k:
                    raise SimError(f"timing_noise: {node}'s admittance shows no capacitance")
                i = k[0]
                r["g"], r["c"] = g, math.sqrt(y[i] ** 2 - g ** 2) / (2 * math.pi * f[i])
                if not 0.1e-15 < r["c"] < 1e-12:
                    raise SimError(f"timing_noise: {node}'s capacitance {r['c'] * 1e15:.2f} fF")
            else:
                r["g"] = float(y[0])
                if not 1e-5 < r["g"] < 1e-1:
                    raise SimError(f"timing_noise: StrongARM transconductance {r['g']:.3e} S")
        out[node] = r
    return out


def fit(f, s, f_hi=1e9):
    """S = W + K / f by least squares in relative terms over f <= f_hi; returns W, K and the
    worst relative misfit."""
    sel = f <= f_hi
    a = np.vstack([np.ones(sel.sum()), 1.0 / f[sel]]).T / s[sel, None]
    (wv, k), *_ = np.linalg.lstsq(a, np.ones(sel.sum()), rcond=None)
    wv, k = max(wv, 0.0), max(k, 0.0)
    mis = float(np.max(np.abs((wv + k / f[sel]) / s[sel] - 1)))
    return wv, k, mis


def _band(f, s, k, f_c):
    """The white part of a node's voltage noise, S - K/f, integrated from the first point to f_c
    (trapezoid on a fine log grid)."""
    g = np.logspace(math.log10(f[0]), math.log10(min(f_c, f[-1])), 400)
    sg = np.exp(np.interp(np.log(g), np.log(f), np.log(s))) - k / g
    sg = np.maximum(sg, 0.0)
    return float(np.sum(0.5 * (sg[1:] + sg[:-1]) * np.diff(g)))


# ---------------------------------------------------------------- the task

def timing_noise(env):
    """The edges' transient, .noise at the switching points, the charge runs; each node's timing
    variance at its own edge and its transfer to the detector's edge."""
    w, pts, det, cpu_t = transient(env)
    body, order, stacks = noise_deck(env, w, pts, det)
    d, text, cpu_n = run_ngspice(env, "timing_noise", body)
    if "run done" not in text:
        raise SimError("timing_noise: the .noise run did not finish")
    nz = read_noise(d, order)
    inj, cpu_i = transfers(env, w, pts, det)
    a = det["s_di"] / det["s_diff"]
    side_w = {"both": (1.0, 1.0, 1.0), "d": (a, 1.0, 0.0), "db": (1.0 - a, 0.0, 1.0),
              "ck": (1.0, 0.0, 0.0)}
    side = {n: sd for n, _k, _e, _a, _f, _b, sd in REF_PATH + FB_PATH}
    res = {"pts": pts, "det": det, "cpu": (cpu_t, cpu_n, cpu_i), "vdd": env.vdd, "nodes": {},
           "stacks": stacks}
    for node, kind in order:
        r = nz[node]
        # a linear node's spectrum rolls off at its own corner: its 1/f part from below 1 MHz
        wv, k, mis = fit(r["f"], r["s"], 1e6 if kind in ("v", "vd") else F_Y_HI)
        if mis > 1.0:
            raise SimError(f"timing_noise: {node}'s spectrum is not white plus 1/f "
                           f"(misfit {mis:.2f})")
        e = {"kind": kind, "w": wv, "k": k, "misfit": mis}
        if kind == "i":
            p = pts[node]
            q = r["c"] * p["s"]                        # the charge a second that moves the edge
            # the node forgets charge with its own time constant tau = C/g: a white current of
            # one-sided density W leaves W (tau/4)(1 - exp(-2T/tau)) of charge variance (W T/2
            # when tau >> T, W/(4 g C) C^2 when tau << T); a slow current tau(1 - exp(-T/tau))
            tau = r["c"] / r["g"]
            t_w = tau / 4 * (1 - math.exp(-2 * p["tw"] / tau))
            t_f = tau * (1 - math.exp(-p["tw"] / tau))
            e.update(c=r["c"], g=r["g"], tau=tau, var=wv * t_w / q ** 2, f=k * t_f ** 2 / q ** 2)
            # transfer to the detector's edge (and to REF's and REFB's pins): measured by a
            # charge, per the edge's own advance q / (C s), or the path's weight
            if node in inj:
                own = INJ_Q / q
                m = inj[node]
                e["rho"] = (m["det"] / own, m.get("ref", 0.0) / own, m.get("refb", 0.0) / own)
                e["injected"] = True
            else:
                e["rho"] = side_w[side[node]]
        elif kind in ("v", "vd"):
            p = pts[node]
            f_c = 1.0 / (2 * pts[NEXT[node]]["tw"])
            e.update(f_c=f_c, var=_band(r["f"], r["s"], k, f_c) / p["s"] ** 2,
                     f=k / p["s"] ** 2)
            # through the stage it drives (the clock gates move SP and SN alike: fully)
            e["rho"] = side_w[side[node]] if kind == "vd" else None
        else:
            g = r["g"]
            sv_w, sv_k = wv / g ** 2, k / g ** 2        # input-referred, differential
            e.update(g=g, sv_w=sv_w, var=sv_w / (2 * det["t_int"]) / det["s_diff"] ** 2,
                     f=sv_k / det["s_diff"] ** 2, rho=(1.0, 0.0, 0.0))
        res["nodes"][node] = e
    for node, e in res["nodes"].items():
        if e["rho"] is None:
            e["rho"] = res["nodes"][NEXT[node]]["rho"]
    return res


TASKS = {"timing_noise": timing_noise}


# ---------------------------------------------------------------- the keys

# The stated reference, not measured here: the profile of a good low-noise 100 MHz crystal
# oscillator (fundamental or third overtone, -160 dBc/Hz floor), the one the datasheet asks of the
# user's reference clock; 160 fs rms from 10 kHz to 50 MHz.
XO_F_HZ = [10, 100, 1e3, 1e4, 1e5, 1e6, 1e7, 5e7]
XO_DBC_HZ = [-80, -110, -135, -150, -157, -160, -160, -160]


def _rms(var, f):
    return math.sqrt(var), math.sqrt(f * math.log(F_FLICKER[1] / F_FLICKER[0]))


def derive(env, res, vals):
    r = res["timing_noise"]
    det, pts, nodes = r["det"], r["pts"], r["nodes"]
    block = {n: b for n, _k, _e, _a, _f, b, _s in REF_PATH + FB_PATH}
    block["sa"] = "pfd"
    cpu = r["cpu"]
    notes = [f"timing: CPU {cpu[0]:.1f} s transients + {cpu[1]:.1f} s .noise + {cpu[2]:.1f} s charge "
             f"runs; FB - (DI - DBI crossing) in the run {det['skew'] * 1e12:+.1f} ps; DI, DBI slopes "
             f"{det['s_di'] * 1e-9:.1f}, {det['s_dbi'] * 1e-9:.1f} mV/ps; StrongARM integration "
             f"{det['t_int'] * 1e12:.1f} ps"]
    sums = {b: [0.0, 0.0] for b in ("refbuf", "div", "pfd")}
    pins = {"REF": [0.0, 0.0], "REFB": [0.0, 0.0]}
    for node, e in nodes.items():
        b = block[node]
        rho, rho_ref, rho_refb = e["rho"]
        sums[b][0] += rho ** 2 * e["var"]
        sums[b][1] += rho ** 2 * e["f"]
        if b == "refbuf":
            for name, x in (("REF", rho_ref), ("REFB", rho_refb)):
                pins[name][0] += x ** 2 * e["var"]
                pins[name][1] += x ** 2 * e["f"]
        sw, sf = _rms(e["var"], e["f"])
        if e["kind"] == "i":
            p = pts[node]
            how = (f"slope {p['s'] * 1e-9:6.2f} mV/ps, window {p['tw'] * 1e12:5.1f} ps, "
                   f"C {e['c'] * 1e15:5.1f} fF, C/g {e['tau'] * 1e12:6.1f} ps"
                   + (", transfer by a charge" if e.get("injected") else ""))
        elif e["kind"] in ("v", "vd"):
            p = pts[node]
            how = f"slope {p['s'] * 1e-9:6.2f} mV/ps, band to {e['f_c'] * 1e-9:.1f} GHz"
        else:
            how = (f"gm {e['g'] * 1e3:.2f} mS, {math.sqrt(e['sv_w']) * 1e9:.2f} nV/rtHz at the "
                   f"input, over {det['t_int'] * 1e12:.1f} ps, DI - DBI {det['s_diff'] * 1e-9:.1f} mV/ps")
        notes.append(f"timing {b:6s} {node:12s} at its edge: white {sw * 1e15:6.1f} fs, flicker "
                     f"{sf * 1e15:5.1f} fs; x{rho:5.2f} at the detector ({how})")
    for name, (v, f) in pins.items():
        sw, sf = _rms(v, f)
        notes.append(f"timing {name} alone at its pin (refbuf): white {sw * 1e15:.1f} fs, "
                     f"flicker {sf * 1e15:.1f} fs")
    params = {}
    for b in ("refbuf", "div", "pfd"):
        var, f = sums[b]
        params[f"nz_{b}_w_s2_hz"] = var / F_NYQ
        params[f"nz_{b}_f_s3"] = f
        sw, sf = _rms(var, f)
        notes.append(f"timing {b} at the detector: white {sw * 1e15:.1f} fs rms, flicker "
                     f"{sf * 1e15:.1f} fs rms (10 kHz..50 MHz)")
    g = np.logspace(math.log10(F_FLICKER[0]), math.log10(F_FLICKER[1]), 400)
    lg = np.interp(np.log10(g), np.log10(XO_F_HZ), XO_DBC_HZ)
    xo = math.sqrt(float(np.trapezoid(2 * 10 ** (lg / 10), g))) / (2 * math.pi * 100e6)
    notes.append(f"timing the stated reference (100 MHz XO): {xo * 1e15:.0f} fs rms (10 kHz..50 MHz)")
    params["nz_xo_f_hz"] = list(XO_F_HZ)
    params["nz_xo_dbc_hz"] = list(XO_DBC_HZ)
    return params, notes


RANGES = {
    "nz_refbuf_w_s2_hz": (1e-38, 1e-30), "nz_refbuf_f_s3": (0.0, 1e-24),
    "nz_div_w_s2_hz": (1e-38, 1e-30), "nz_div_f_s3": (0.0, 1e-24),
    "nz_pfd_w_s2_hz": (1e-38, 1e-30), "nz_pfd_f_s3": (0.0, 1e-24),
    "nz_xo_f_hz": (1.0, 1e9), "nz_xo_dbc_hz": (-200.0, -40.0),
}
_RUNS = "timing_settle, timing_tran, timing_noise, timing_inject"
SOURCE = {
    "nz_refbuf_w_s2_hz": f"{_RUNS} (refbuf, REFIN's 50 ohm source)",
    "nz_refbuf_f_s3": f"{_RUNS} (refbuf)",
    "nz_div_w_s2_hz": f"{_RUNS} (div2_cml, CK2, div15_tspc to FB)",
    "nz_div_f_s3": f"{_RUNS} (div2_cml, CK2, div15_tspc to FB)",
    "nz_pfd_w_s2_hz": f"{_RUNS} (bbpd_sa's data inverters and StrongARM)",
    "nz_pfd_f_s3": f"{_RUNS} (bbpd_sa's data inverters and StrongARM)",
    "nz_xo_f_hz": "stated: 100 MHz crystal oscillator profile (datasheet)",
    "nz_xo_dbc_hz": "stated: 100 MHz crystal oscillator profile (datasheet)",
}


def main():
    """Alone, for trying the module: the tasks and derive at one corner (sign-off environment)."""
    env = pllsim.Env.from_signoff()
    c0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    res = {name: fn(env) for name, fn in TASKS.items()}
    c1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    params, notes = derive(env, res, {})
    for ln in notes:
        print("# " + ln)
    bad = []
    for k, v in params.items():
        lo, hi = RANGES[k]
        vs = v if isinstance(v, list) else [v]
        if not all(lo <= x <= hi for x in vs):
            bad.append(k)
        print(f"{k} = " + " ".join(f"{x:.6g}" for x in vs))
    print(f"# cpu timing sources {c1.ru_utime + c1.ru_stime - c0.ru_utime - c0.ru_stime:.1f} s")
    if bad:
        raise SimError("out of range: " + ", ".join(bad))


if __name__ == "__main__":
    try:
        main()
    except SimError as exc:
        print(f"noise_timing: {exc}", file=sys.stderr)
        sys.exit(1)
