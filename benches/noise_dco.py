"""The DCO's phase noise by source: impulse sensitivity from charge kicks in one transient, device
noise from .noise at the cycle's bias points (architecture, "Benches and figures", Jitter).

A noise source module of the model bench (benches/model.py): TASKS, derive, RANGES, SOURCE.
Method and figures: docs/notes/dco-phase-noise.md."""
import math
import os
import re
import resource
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import pllsim  # noqa: E402
from pllsim import SimError  # noqa: E402

CB, FT = 64, 16             # the band the loop locks in, fine code at mid-scale
T_GUESS = 1 / 3.0e9         # the expected period: the probe run's time step and its check
PROBE_NS = 3.0              # a free run before the ISF transient: its measured period places the kicks,
                            # so that each kind's kicks step by 0.382 of a cycle at the oscillator's own
                            # frequency (at 3.07 GHz, slow's CB 64 on the drawn banks' schematic, T_GUESS's
                            # spacing stepped them by 0.485: two phases, a broken fit)
STEPS = 200                 # time steps a cycle (known here: 200 for jitter)
KINDS = ("d", "c", "t")     # kicks: tank differential (into TP, out of TN), tank common mode (half
                            # into each), tail node; a single-ended injection at TP is d/2 plus c
N_KICK = 8                  # small kicks of each kind: 24
Q = {"d": 20e-15, "c": 40e-15, "t": 40e-15}   # ~1 % of the tank's charge swing: shifts ~0.01 rad
BIG = 4.0                   # one tank and one tail kick this much larger: the linearity check
SPACING = 1.461             # cycles between kicks: each kind's phase steps by 0.382 of a cycle (golden ratio)
HARM = {"d": (0, 1, 3), "c": (0, 2, 4), "t": (0, 2, 4)}   # Fourier fits of dphi/dq: the symmetric
                            # tank's differential ISF is odd (h(phi + pi) = -h(phi)), the others
                            # have period pi; the DC of d is kept as the symmetry's check
BIG_SPACING = 2.5           # cycles before and after each large kick
KICK_PS = (5, 10, 5)        # rise, top, fall: the charge is I x 10 ps
FIRST_NS = 1.3              # first kick; the crossings are fitted from FIT_FROM_NS
FIT_FROM_NS = 0.8
TAIL_NS = 2.4               # after the last kick: the amplitude settles (0.52 ns), then clean cycles (at 1.6 ns
                            # the fit kept 66 crossings for its 67 at slow once, with its kicks misplaced)
GUARD_PS = 100              # crossings this soon after a kick's end are left out (the tail node's own fast recovery)
E_HARM = 2                  # harmonics of the amplitude transient's size against the kick's phase
N_PTS = 12                  # bias points over the cycle for .noise
N_HARM = 5                  # harmonics of the ISF used (below N_PTS / 2)
F_FLICKER = (1e4, 1e5)      # flicker read here
F_WHITE_LO = 1e8            # white level for the ISF's DC term
SWEEP = "dec 4 1e4 3e10"    # the .noise frequencies (read at 10 kHz, 100 kHz, 100 MHz and n f0)
PORTS = ("sd", "sc", "st")  # the .noise outputs, in the order of KINDS
CROSS = {"sdc": ("sd", "sc"), "sdt": ("sd", "st"), "sct": ("sc", "st")}
K_B = 1.380649e-23
GROUPS = ("pair", "tail", "banks", "coil")
OFFSETS = (1e5, 1e6, 1e7)


def log_cpu():
    r = resource.getrusage(resource.RUSAGE_CHILDREN)
    return r.ru_utime + r.ru_stime


# ---------------------------------------------------------------- the netlist, read

def _subckt(text, name):
    m = re.search(rf"(?ims)^\.subckt\s+{name}\s+(.*?)^\.ends", text)
    if not m:
        raise SimError(f"no subcircuit {name} in the leaf netlist")
    lines, cur = [], ""
    for ln in m.group(1).splitlines():
        if ln.startswith("+"):
            cur += " " + ln[1:]
            continue
        if cur:
            lines.append(cur)
        cur = ln.split("$")[0].strip()
    if cur:
        lines.append(cur)
    return [ln for ln in lines if ln and not ln.startswith("*")]


def core_devices(env):
    """dco_core's pair (MOS with a drain or source on TP or TN), its tail node (the NMOS pair's
    source) and its tail devices (the other MOS), read from the leaf netlist; and the dco
    level's instance names of coil, core and banks (ip/levels/dco.sp)."""
    text = open(env.netlist).read()
    lines = _subckt(text, "dco_core")
    ports = lines[0].split()
    pair, tail_nodes, others = [], set(), []
    for ln in lines[1:]:
        p = ln.split()
        if not p[0].upper().startswith("X") or len(p) < 6 or "mos" not in p[5].lower():
            continue
        d, g, s = p[1].upper(), p[2].upper(), p[3].upper()
        if {d, s} & {"TP", "TN"}:
            pair.append(p[0].lower())
            if "nmos" in p[5].lower():
                tail_nodes.add((s if d in ("TP", "TN") else d).lower())
        else:
            others.append(p[0].lower())
    if len(pair) < 2 or len(tail_nodes) != 1 or not others:
        raise SimError(f"dco_core: pair {pair}, tail nodes {tail_nodes}, tail devices {others}")
    lev = open(os.path.join(pllsim.ROOT, "ip", "levels", "dco.sp")).read()
    inst = {}
    for ln in _subckt(lev, "dco")[1:]:
        p = ln.split()
        if p[0].upper().startswith("X"):
            inst[p[0].lower()] = p[-1].lower()
    cells = {c: [i for i, cc in inst.items() if cc == c] for c in ("coil", "dco_core")}
    if len(cells["coil"]) != 1 or len(cells["dco_core"]) != 1:
        raise SimError(f"dco level: instances {inst}")
    banks = [i for i, c in inst.items() if c in ("dco_cbank", "dco_fbank")]
    return {"pair": pair, "tail": others, "tail_node": tail_nodes.pop(), "ports": ports,
            "core": cells["dco_core"][0], "coil": cells["coil"][0], "banks": banks}


# ---------------------------------------------------------------- the ISF transient

def kick_plan(period):
    """(t_s, kind, charge) of each kick, in time order: the small ones take the kinds in turn
    SPACING cycles (of period) apart, then one large tank and one large tail kick."""
    out = []
    t = FIRST_NS * 1e-9
    for k in range(N_KICK * len(KINDS)):
        kind = KINDS[k % len(KINDS)]
        out.append((t, kind, Q[kind]))
        t += SPACING * period
    t += (BIG_SPACING - SPACING) * period
    out.append((t, "d", BIG * Q["d"]))
    t += BIG_SPACING * period
    out.append((t, "t", BIG * Q["t"]))
    return out, t + TAIL_NS * 1e-9


def _pwl(kicks, kind, share=1.0):
    r, top, f = (x * 1e-12 for x in KICK_PS)
    pts = ["0 0", "1e-12 0"]
    for t, k, q in kicks:
        if k != kind:
            continue
        i = share * q / (top + (r + f) / 2)
        pts += [f"{t:.5e} 0", f"{t + r:.5e} {i:.6e}", f"{t + r + top:.5e} {i:.6e}",
                f"{t + r + top + f:.5e} 0"]
    return " ".join(pts)


def isf_deck(env, cd, kicks, t_stop):
    import model   # the model bench's preset (PRESET, IMBALANCE_V); imported here, since model.py imports this module
    cm, tail = model.PRESET[env.corner]
    tn = f"xd.{cd['core']}.{cd['tail_node']}"
    save = f"v(tp) v(tn) v(vbn) v({tn})"
    tmax = T_GUESS / STEPS
    return f"""kurrin-coil noise_dco: the DCO's impulse sensitivity at {env.corner}, CB {CB} FT {FT}
{pllsim.dco_level(env, CB, FT)}
* charge kicks: into TP and out of TN (the tank, differential), half into each of TP and TN (the
* tank's common mode), and into the tail node
IKD tn tp PWL({_pwl(kicks, 'd')})
IKCP 0 tp PWL({_pwl(kicks, 'c', 0.5)})
IKCN 0 tn PWL({_pwl(kicks, 'c', 0.5)})
IKT 0 {tn} PWL({_pwl(kicks, 't')})
* preset near the oscillating state, as the model bench's dco runs
.ic v(tp)={cm + model.IMBALANCE_V:.4f} v(tn)={cm - model.IMBALANCE_V:.4f} v({tn})={tail}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save {save}
tran 1p {t_stop * 1e9:.4f}n 0 {tmax * 1e12:.4f}p
wrdata waves.txt {save}
echo "run done"
.endc
.end
"""


def _crossings(t, v):
    out = []
    for rising in (True, False):
        a, b = v[:-1], v[1:]
        i = np.nonzero((a < 0) & (b >= 0))[0] if rising else np.nonzero((a > 0) & (b <= 0))[0]
        x = t[i] + (-a[i]) * (t[i + 1] - t[i]) / (b[i] - a[i])
        out += [(float(xx), rising) for xx in x]
    out.sort()
    return out


def fit_kicks(z, kicks, phis, t0):
    """Least squares on the zero crossings (rising and falling) of TP - TN from t0 on: half a
    period a crossing, a rising/falling offset, a cubic drift, the start's decaying transient and,
    after each kick, a step D_k (the kick's lasting time shift, one unknown a kick) plus the
    amplitude's decaying transient, whose size a unit charge is a smooth function of the kick's
    phase (a Fourier series of E_HARM harmonics for each kind of kick), all transients with one
    time constant tau (scanned). Returns D (s), tau, rms residual (s), the period (s)."""
    zz = [(x, r) for x, r in z if x >= t0]
    x = np.array([a for a, _ in zz])
    rise = np.array([1.0 if r else 0.0 for _, r in zz])
    m = np.arange(len(x), dtype=float)
    u = (x - x[0]) / (x[-1] - x[0])
    te = [tk + sum(KICK_PS) * 1e-12 for tk, _, _ in kicks]
    keep = np.ones(len(x), bool)
    for tk, e in zip(kicks, te):   # crossings inside a kick's pulse are left out
        keep &= ~((x >= tk[0]) & (x <= e + GUARD_PS * 1e-12))
    if keep.sum() < len(kicks) + 6 + len(KINDS) * (2 * E_HARM + 1) + 20:
        raise SimError(f"isf: {keep.sum()} crossings for {len(kicks)} kicks")

    def design(tau):
        cols = [np.ones_like(x), m, rise, u ** 2, u ** 3, np.exp(-(x - x[0]) / tau)]
        for e in te:
            cols.append((x > e).astype(float))
        for kind in KINDS:
            for n in range(0, E_HARM + 1):
                for trig in ((np.cos,) if n == 0 else (np.cos, np.sin)):
                    c = np.zeros_like(x)
                    for (tk, k, q), e, ph in zip(kicks, te, phis):
                        if k == kind:
                            c += (x > e) * np.exp(-(x - e).clip(0) / tau) * q / Q["d"] * trig(n * ph)
                    cols.append(c)
        return np.array(cols).T[keep], x[keep]

    best = None
    for tau in list(np.linspace(0.3e-9, 0.8e-9, 26)):
        a, y = design(tau)
        p, *_ = np.linalg.lstsq(a, y, rcond=None)
        res = float(np.sqrt(np.mean((y - a @ p) ** 2)))
        if best is None or res < best[0]:
            best = (res, tau, p)
    for tau in np.linspace(best[1] - 0.02e-9, best[1] + 0.02e-9, 9):
        a, y = design(tau)
        p, *_ = np.linalg.lstsq(a, y, rcond=None)
        res = float(np.sqrt(np.mean((y - a @ p) ** 2)))
        if res < best[0]:
            best = (res, tau, p)
    res, tau, p = best
    return p[6:6 + len(kicks)], tau, res, 2 * p[1]


def fourier_fit(phi, y, harm):
    """Least-squares Fourier series of y(phi) with harmonics `harm`; returns (coef dict, rms res)."""
    cols, keys = [], []
    for n in harm:
        if n == 0:
            cols.append(np.ones_like(phi))
            keys.append((0, "c"))
        else:
            cols += [np.cos(n * phi), np.sin(n * phi)]
            keys += [(n, "c"), (n, "s")]
    a = np.array(cols).T
    p, *_ = np.linalg.lstsq(a, y, rcond=None)
    res = float(np.sqrt(np.mean((y - a @ p) ** 2)))
    return dict(zip(keys, p)), res


def fourier_eval(coef, phi):
    out = np.zeros_like(phi)
    for (n, kind), c in coef.items():
        out += c * (np.cos(n * phi) if kind == "c" else np.sin(n * phi)) if n else c
    return out


def probe_period(env, cd):
    """The oscillator's period at CB, FT from a free run of PROBE_NS with the ISF run's start."""
    d, text = pllsim.run_ngspice(env, "noise_dco_probe", isf_deck(env, cd, [], PROBE_NS * 1e-9))
    if "run done" not in text:
        raise SimError("noise_dco_probe: the transient did not finish")
    w = pllsim.read_wrdata(os.path.join(d, "waves.txt"))
    t = np.array(w["time"])
    rises = np.array([x for x, r in _crossings(t, np.array(w["v(tp)"]) - np.array(w["v(tn)"])) if r])
    rises = rises[rises >= FIT_FROM_NS * 1e-9]
    if len(rises) < 4:
        raise SimError(f"noise_dco_probe: {len(rises)} rising crossings from {FIT_FROM_NS} ns")
    period = (rises[-1] - rises[0]) / (len(rises) - 1)
    if abs(period / T_GUESS - 1) > 0.15:
        raise SimError(f"noise_dco_probe: period {period * 1e12:.2f} ps, not near {T_GUESS * 1e12:.2f}")
    return period


def isf_run(env, cd):
    kicks, t_stop = kick_plan(probe_period(env, cd))
    deck = isf_deck(env, cd, kicks, t_stop)
    d, text = pllsim.run_ngspice(env, "noise_dco_isf", deck)
    if "run done" not in text:
        raise SimError("noise_dco_isf: the transient did not finish")
    return isf_read(d, cd, kicks, t_stop)


def isf_read(d, cd, kicks, t_stop):
    w = pllsim.read_wrdata(os.path.join(d, "waves.txt"))
    t = np.array(w["time"])
    tp, tn = np.array(w["v(tp)"]), np.array(w["v(tn)"])
    tl = np.array(w[f"v(xd.{cd['core']}.{cd['tail_node']})"])
    vbn = np.array(w["v(vbn)"])
    vd = tp - tn
    z = _crossings(t, vd)
    rises = np.array([x for x, r in z if r])
    # each kick's phase: its charge's centre after the last rising crossing, in the local period
    phis, pers = [], []
    for tk, kind, q in kicks:
        tc = tk + sum(KICK_PS) * 1e-12 / 2
        prev = rises[rises <= tc]
        nxt = rises[rises > tc]
        if not len(prev) or not len(nxt):
            raise SimError(f"isf: no crossing around the kick at {tk * 1e9:.3f} ns")
        pers.append(nxt[0] - prev[-1])
        phis.append(2 * math.pi * (tc - prev[-1]) / pers[-1])
    dshift, tau, res, period = fit_kicks(z, kicks, phis, FIT_FROM_NS * 1e-9)
    f0 = 1 / period
    rows = []
    for (tk, kind, q), ds, phi, per in zip(kicks, dshift, phis, pers):
        dphi = -2 * math.pi * ds / per                 # a later crossing is a phase lag
        rows.append((kind, q, phi, dphi, dphi / q, tk))
    # the last clean cycle: bias points, swing, mean VBN
    last = rises[-2:]
    if len(rises) < 3 or last[1] > t[-1]:
        raise SimError("isf: no clean last cycle")
    ta, tb = last[0], last[1]
    tj = ta + (tb - ta) * np.arange(N_PTS) / N_PTS
    pts = [(float(np.interp(x, t, tp)), float(np.interp(x, t, tn)), float(np.interp(x, t, tl)))
           for x in tj]
    sel = (t >= ta) & (t <= tb)
    swing = float((vd[sel].max() - vd[sel].min()) / 2)
    vbn_m = float(np.mean(vbn[sel]))
    return {"rows": rows, "tau": tau, "res": res, "f0": f0, "pts": pts, "swing": swing,
            "vbn": vbn_m, "tail_mean": float(np.mean(tl[sel])), "t_stop": t_stop}


def isf_fit(rows):
    """Fourier fits (HARM) of the sensitivity dphi/dq (rad/C) of each kind from the small kicks,
    and the large kicks' ratio to the fit (the linearity check)."""
    out = {}
    for kind in KINDS:
        sm = [r for r in rows if r[0] == kind and r[1] == Q[kind]]
        phi = np.array([r[2] for r in sm])
        h = np.array([r[4] for r in sm])
        coef, res = fourier_fit(phi, h, HARM[kind])
        big = [r for r in rows if r[0] == kind and r[1] != Q[kind]]
        ratio = [float(r[4] / fourier_eval(coef, np.array([r[2]]))[0]) for r in big]
        out[kind] = {"coef": coef, "res": res, "rms": float(np.sqrt(np.mean(h ** 2))),
                     "big_ratio": ratio, "phi": phi.tolist(), "h": h.tolist()}
    return out


# ---------------------------------------------------------------- .noise at the bias points

def noise_deck(env, cd, isf):
    """At each bias point the sources' PSDs into the three ports (PORTS: one .noise each, 10 kHz
    to 30 GHz); at the first point also into each pair's sum (CROSS: the sign of each device's
    correlation between the ports)."""
    f0 = isf["f0"]
    tn = f"xd.{cd['core']}.{cd['tail_node']}"
    cmds, files = [], []
    for j, (vp, vn, vt) in enumerate(isf["pts"]):
        cmds += [f"alter VTP dc = {vp:.6f}", f"alter VTN dc = {vn:.6f}", f"alter VTL dc = {vt:.6f}"]
        for out in PORTS + (tuple(CROSS) if j == 0 else ()):
            fn = f"n_{j}_{out}.raw"
            files.append((j, out, fn))
            cmds += [f"noise v({out}) VTP {SWEEP} 1", "setplot previous", f"write {fn}", "destroy all"]
    cm = sum(p[0] + p[1] for p in isf["pts"]) / (2 * len(isf["pts"]))
    cmds += [f"alter VTP dc = {cm:.6f}", f"alter VTN dc = {cm:.6f}",
             f"alter VTL dc = {isf['tail_mean']:.6f}", "op", 'echo "gm at VBN"', "print vtl#branch",
             f"alter VBNF dc = {isf['vbn'] + 1e-3:.6f}", "op", 'echo "gm at VBN + 1 mV"',
             "print vtl#branch", "destroy all",
             f"ac lin 1 {f0:.6e} {f0:.6e}", "let zc = v(lc1) - v(lc2)",
             'echo "coil"', "print real(zc) imag(zc)"]
    body = f"""kurrin-coil noise_dco: device noise at {N_PTS} points of the cycle at {env.corner}
{pllsim.dco_level(env, CB, FT)}
* the cycle's node voltages forced: the tank, the tail node, VBN (its mean; VBN's own noise is the
* bias's source); the currents into them are the sources' short-circuit noise
VTP tp 0 DC {isf['pts'][0][0]:.6f} AC 1
VTN tn 0 DC {isf['pts'][0][1]:.6f}
VTL {tn} 0 DC {isf['pts'][0][2]:.6f}
VBNF vbn 0 DC {isf['vbn']:.6f}
* senses (1 V an ampere), the kicks' ports: sd the differential injection (i_TP - i_TN)/2, sc the
* common mode i_TP + i_TN, st the tail node's; and the sums of two
{senses()}
* a copy of the coil alone, driven differentially: its impedance at f0
XLC lc1 lc2 0 coil
ILC lc2 lc1 DC 0 AC 1
RLC lc1 0 1e12
.option noopiter
.control
set num_threads=1
set filetype=binary
{chr(10).join(cmds)}
echo "run done"
.endc
.end
"""
    return body, files


def senses():
    """CCVS chains (1 V an ampere of the forcing sources' currents): each port and each sum of two."""
    terms = {"sd": (("VTP", 0.5), ("VTN", -0.5)), "sc": (("VTP", 1), ("VTN", 1)), "st": (("VTL", 1),)}
    out = []
    for name in PORTS + tuple(CROSS):
        parts = terms[name] if name in terms else terms[CROSS[name][0]] + terms[CROSS[name][1]]
        nodes = [name] + [f"{name}_{k}" for k in range(1, len(parts))] + ["0"]
        for k, (src, g) in enumerate(parts):
            out.append(f"H{name}{k} {nodes[k]} {nodes[k + 1]} {src} {g}")
    return "\n".join(out)


def read_raw(path):
    """ngspice binary raw file, real data: (names, array npt x nv)."""
    with open(path, "rb") as f:
        data = f.read()
    i = data.find(b"Binary:\n")
    if i < 0:
        raise SimError(f"{path}: not a binary raw file")
    head = data[:i].decode(errors="replace").splitlines()
    nv = int(next(ln for ln in head if ln.startswith("No. Variables:")).split(":")[1])
    npt = int(next(ln for ln in head if ln.startswith("No. Points:")).split(":")[1])
    k = head.index("Variables:")
    names = [head[k + 1 + n].split("\t")[2] for n in range(nv)]
    a = np.frombuffer(data[i + 8:i + 8 + 8 * nv * npt], dtype="<f8")
    if a.size != nv * npt:
        raise SimError(f"{path}: {a.size} values for {nv} x {npt}")
    return names, a.reshape(npt, nv)


def device_totals(names):
    """Indices and paths of each device's total noise (the vectors that no other vector's name
    extends with a '_' suffix), from the onoise_ vectors."""
    s = set(names)
    out = []
    for i, n in enumerate(names):
        if not n.startswith("onoise_") or n == "onoise_spectrum":
            continue
        sub = any(n[:p] in s for p in range(len(n)) if n[p] == "_" and n[:p].startswith("onoise_")
                  and n[:p] != "onoise")
        if not sub:
            out.append((i, n[len("onoise_"):].split(".", 1)[1] if "." in n else n))
    return out


def group_of(path, cd):
    p = path.lower().split(".")
    if len(p) < 3 or p[0] != "xd":
        return "loads"
    if p[1] == cd["coil"]:
        return "coil"
    if p[1] in cd["banks"]:
        return "banks"
    if p[1] == cd["core"]:
        return "pair" if p[2] in cd["pair"] else "tail"
    return "other"


def noise_run(env, cd, isf):
    body, files = noise_deck(env, cd, isf)
    d, text = pllsim.run_ngspice(env, "noise_dco_noise", body)
    if "run done" not in text:
        raise SimError("noise_dco_noise: the run did not finish")
    m = re.findall(r"^vtl#branch = (\S+)$", text, re.M)
    if len(m) != 2 or "gm at VBN + 1 mV" not in text:
        raise SimError("noise_dco_noise: the tail's gm was not measured")
    gm = (float(m[1]) - float(m[0])) / 1e-3   # into VTL from the tail node a volt of VBN (< 0)
    mz = re.search(r"^real\(zc\) = (\S+)\s*$.*?^imag\(zc\) = (\S+)\s*$", text, re.M | re.S)
    if not mz:
        raise SimError("noise_dco_noise: the coil's impedance was not measured")
    zc = complex(float(mz.group(1)), float(mz.group(2)))
    # psd[(group, device)] = array (N_PTS, ports, n_freq) in A^2/Hz; cross[(group, device)][pair]
    psd, cross, freqs, tot = {}, {}, None, None
    port = {o: k for k, o in enumerate(PORTS)}
    for j, out, fn in files:
        path = os.path.join(d, fn)
        if not os.path.exists(path):
            raise SimError(f"noise_dco_noise: {fn} missing")
        names, a = read_raw(path)
        os.remove(path)
        if tot is None or tot[0] != names:
            tot = (names, device_totals(names))
            if not tot[1]:
                raise SimError(f"noise_dco_noise: no device noise in {fn}")
        freqs = a[:, 0]
        for i, p in tot[1]:
            key = (group_of(p, cd), p)
            if out in CROSS:
                cross.setdefault(key, {})[out] = a[:, i] ** 2
                continue
            arr = psd.setdefault(key, np.zeros((N_PTS, len(PORTS), a.shape[0])))
            arr[j, port[out], :] = a[:, i] ** 2
    # each device's sign a port, at the white frequency: + on its strongest port at the first
    # point, the others' from their cross term with it
    iw = int(np.argmin(abs(freqs - F_WHITE_LO)))
    sign = {}
    for key, arr in psd.items():
        s0 = arr[0, :, iw]
        ref = int(np.argmax(s0))
        sg = np.ones(len(PORTS))
        for x in range(len(PORTS)):
            if x == ref:
                continue
            pair = next(n for n, (a_, b_) in CROSS.items() if {a_, b_} == {PORTS[ref], PORTS[x]})
            c = cross[key][pair][iw] - s0[ref] - s0[x]
            sg[x] = -1.0 if c < 0 else 1.0
        sign[key] = sg
    return {"psd": psd, "sign": sign, "freqs": freqs, "gm": gm, "zc": zc}


# ---------------------------------------------------------------- combining

def harm_coef(g, n):
    """Complex Fourier coefficient n of samples g over one period."""
    j = np.arange(len(g))
    return np.sum(g * np.exp(-2j * math.pi * n * j / len(g))) / len(g)


def interp_psd(spec, freqs, f):
    """spec (..., n_freq) at frequency f, log-log between the sweep's points."""
    lf = np.log(freqs)
    x = math.log(f)
    i = int(np.clip(np.searchsorted(lf, x) - 1, 0, len(lf) - 2))
    w = (x - lf[i]) / (lf[i + 1] - lf[i])
    a, b = np.maximum(spec[..., i], 1e-300), np.maximum(spec[..., i + 1], 1e-300)
    out = np.exp((1 - w) * np.log(a) + w * np.log(b))
    return np.where(out < 1e-200, 0.0, out)


def source_terms(spec, sgn, hs, f0, freqs):
    """W (Hz^2/Hz) and F (Hz^3, from 10 kHz and from 100 kHz) of one device, from its PSDs into
    the ports at the bias points, its sign on each port (sgn), and the ISFs hs (rad/C, one a
    port) at the same points. The source at point j is a_x = sgn_x sqrt(S_x) on port x; harmonic
    n of g = sum h_x a_x, with the PSDs at n f0 (n = 0: at F_WHITE_LO), gives
    S_f = (|G_0|^2 + 2 sum |G_n|^2) / (2 pi)^2; flicker through g's DC coefficient."""
    w, parts = 0.0, []
    iw = int(np.argmin(abs(freqs - F_WHITE_LO)))
    for n in range(0, N_HARM + 1):
        s = spec[:, :, iw] if n == 0 else interp_psd(spec, freqs, n * f0)
        g = sum(h * sgn[x] * np.sqrt(s[:, x]) for x, h in enumerate(hs))
        parts.append((1 if n == 0 else 2) * abs(harm_coef(g, n)) ** 2 / (4 * math.pi ** 2))
        w += parts[-1]
    fl_terms = []
    for ff in F_FLICKER:
        s = np.maximum(interp_psd(spec, freqs, ff) - spec[:, :, iw], 0)
        g = sum(h * sgn[x] * np.sqrt(s[:, x]) for x, h in enumerate(hs))
        fl_terms.append(ff * abs(np.mean(g)) ** 2 / (4 * math.pi ** 2))
    return w, fl_terms, parts


def dco_noise(env):
    """The task: the ISF transient, then .noise at the bias points of its last cycle."""
    c0 = log_cpu()
    cd = core_devices(env)
    isf = isf_run(env, cd)
    c1 = log_cpu()
    nz = noise_run(env, cd, isf)
    c2 = log_cpu()
    fit = isf_fit(isf["rows"])
    phi = 2 * math.pi * np.arange(N_PTS) / N_PTS
    hs = [fourier_eval(fit[k]["coef"], phi) for k in KINDS]
    per, harm_parts = {}, {}
    for (grp, dev), spec in nz["psd"].items():
        w, fl, parts = source_terms(spec, nz["sign"][(grp, dev)], hs, isf["f0"], nz["freqs"])
        per[(grp, dev)] = (w, fl)
        hp = harm_parts.setdefault(grp, np.zeros(N_HARM + 1))
        hp += np.array(parts)
    groups = {}
    for (grp, dev), (w, fl) in per.items():
        g = groups.setdefault(grp, [0.0, 0.0, 0.0])
        g[0] += w
        g[1] += fl[0]
        g[2] += fl[1]
    top = sorted(per.items(), key=lambda kv: -kv[1][0])[:6]
    # the coil's parallel loss from its noise into the tank at f0 (Nyquist: S = 4kT Re Y)
    s_coil = sum(float(interp_psd(spec[0, 0], nz["freqs"], isf["f0"]))
                 for (grp, _), spec in nz["psd"].items() if grp == "coil")
    return {"f0": isf["f0"], "tau": isf["tau"], "fit_res": isf["res"], "swing": isf["swing"],
            "vbn": isf["vbn"], "tail_mean": isf["tail_mean"], "rows": isf["rows"],
            "isf": {k: {"coef": {f"{n}{c}": v for (n, c), v in fit[k]["coef"].items()},
                        "res": fit[k]["res"], "rms": fit[k]["rms"], "big_ratio": fit[k]["big_ratio"]}
                    for k in fit},
            "groups": groups, "harm": {g: v.tolist() for g, v in harm_parts.items()}, "top": [(g, d, w, fl) for (g, d), (w, fl) in top],
            "gm_tail": nz["gm"], "s_coil_f0": float(s_coil), "zc": (nz["zc"].real, nz["zc"].imag),
            "cpu": {"isf": c1 - c0, "noise": c2 - c1}, "t_stop": isf["t_stop"]}


TASKS = {"noise_dco": dco_noise}

def corner_temp(env):
    """The corner's temperature (C), from the header's .temp."""
    m = re.search(r"(?im)^\.temp\s+(\S+)", open(env.header).read())
    if not m:
        raise SimError(f"no .temp in {env.header}")
    return float(m.group(1))


def l_dbc(w, f, df):
    """L(df) in dBc/Hz from S_f = W + F/f: S_phi = S_f / df^2, L = S_phi / 2."""
    s = (w + f / df) / df ** 2 / 2
    return 10 * math.log10(s) if s > 0 else float("-inf")


def derive(env, res, vals):
    r = res["noise_dco"]
    notes = []
    params = {}
    for g in GROUPS:
        w, f1, f2 = r["groups"].get(g, (None, None, None))
        if w is None:
            raise SimError(f"noise_dco: no devices in group {g}")
        params[f"nz_dco_{g}_w_hz2_hz"] = w
        params[f"nz_dco_{g}_f_hz3"] = 0.0 if g == "coil" else f1
    f0 = r["f0"]
    notes.append(f"noise_dco: ISF transient CB {CB} FT {FT}, f0 {f0 / 1e6:.3f} MHz, swing "
                 f"{r['swing']:.3f} V (diff peak), amplitude time constant {r['tau'] * 1e9:.3f} ns, "
                 f"crossing fit residual {r['fit_res'] * 1e15:.2f} fs; CPU {r['cpu']['isf']:.1f} s "
                 f"(ISF) + {r['cpu']['noise']:.1f} s (.noise)")
    for k, name in (("d", "tank (differential)"), ("c", "tank (common mode)"), ("t", "tail node")):
        s = r["isf"][k]
        notes.append(f"noise_dco: ISF {name}: dphi/dq rms {s['rms']:.4e} rad/C, DC {s['coef']['0c']:.4e}, "
                     f"Fourier fit residual {s['res'] / s['rms'] * 100:.1f} %, large kick / fit "
                     + ", ".join(f"{x:.3f}" for x in s["big_ratio"]))
    # q_max from the coil's inductance is not needed for L (it cancels); Gamma for the record:
    for g in GROUPS + ("loads",):
        if g not in r["groups"]:
            continue
        w, f1, f2 = r["groups"][g]
        f = 0.0 if g == "coil" else f1
        notes.append(f"noise_dco: {g}: W {w:.4e} Hz^2/Hz, F {f:.4e} Hz^3 (from 100 kHz: {f2:.4e}); "
                     "L " + " / ".join(f"{l_dbc(w, f, df):.1f}" for df in OFFSETS) +
                     " dBc/Hz at 100 kHz / 1 MHz / 10 MHz; W's shares by harmonic 0.." +
                     f"{N_HARM}: " + " ".join(f"{x / w:.3f}" for x in r["harm"][g]))
    tw = sum(params[f"nz_dco_{g}_w_hz2_hz"] for g in GROUPS)
    tf = sum(params[f"nz_dco_{g}_f_hz3"] for g in GROUPS)
    notes.append("noise_dco: total (the four sources): L " +
                 " / ".join(f"{l_dbc(tw, tf, df):.1f}" for df in OFFSETS) +
                 " dBc/Hz at 100 kHz / 1 MHz / 10 MHz")
    # the coil alone at f0: L and its parallel loss; q_max = C V0 with C = 1 / (w0^2 L)
    w0 = 2 * math.pi * f0
    zc = complex(*r["zc"])
    l_eff = zc.imag / w0
    rp = abs(zc) ** 2 / zc.real
    c_t = 1 / (w0 ** 2 * l_eff)
    qmax = c_t * r["swing"]
    tk = corner_temp(env) + 273.15
    rp_nz = 4 * K_B * tk / r["s_coil_f0"]
    notes.append(f"noise_dco: coil at f0: L {l_eff * 1e9:.4f} nH, parallel loss {rp:.1f} Ohm "
                 f"(from its noise into the tank: {rp_nz:.1f} Ohm), Q {rp / (w0 * l_eff):.2f}; tank C "
                 f"{c_t * 1e12:.4f} pF, q_max {qmax * 1e12:.4f} pC; Gamma rms (tank kick) "
                 f"{r['isf']['d']['rms'] * qmax:.3f}, common-mode kick rms {r['isf']['c']['rms'] * qmax:.3f}, tail kick DC {r['isf']['t']['coef']['0c'] * qmax:.3f}, "
                 f"rms {r['isf']['t']['rms'] * qmax:.3f}")
    for df in OFFSETS[1:2]:
        dw = 2 * math.pi * df
        lee = 10 * math.log10(K_B * tk / (rp * c_t ** 2 * r["swing"] ** 2 * dw ** 2))
        wc = params["nz_dco_coil_w_hz2_hz"]
        notes.append(f"noise_dco: Leeson, the coil's loss alone (sinusoidal ISF, kT / (Rp C^2 V0^2 dw^2)): "
                     f"{lee:.1f} dBc/Hz at {df / 1e6:g} MHz against the coil's {l_dbc(wc, 0, df):.1f} from "
                     f"the ISF; the architecture's estimate (Q 8 loaded, 1.7 mW): about -123")
    # the tail's DC sensitivity as pushing
    h0 = r["isf"]["t"]["coef"]["0c"]
    kv = h0 * r["gm_tail"] / (2 * math.pi)     # gm_tail: current into the tail node a volt of VBN (< 0)
    meas = vals.get("dco_kvbn_hz_v") if vals else None
    notes.append(f"noise_dco: tail ISF DC {h0:.4e} rad/C x tail gm {-r['gm_tail'] * 1e3:.2f} mS / 2 pi = "
                 f"{kv / 1e9:.3f} GHz/V" + (f" against the measured pushing {meas / 1e9:.3f} GHz/V "
                                            f"(ratio {kv / meas:.2f})" if meas else ""))
    return params, notes


RANGES = {}
SOURCE = {}
for _g in GROUPS:
    RANGES[f"nz_dco_{_g}_w_hz2_hz"] = (1e-6, 1e4)     # L from -200 to -100 dBc/Hz at 1 MHz
    RANGES[f"nz_dco_{_g}_f_hz3"] = (0.0, 1e10)
    SOURCE[f"nz_dco_{_g}_w_hz2_hz"] = f"noise_dco (ISF transient, .noise at {N_PTS} points of the cycle)"
    SOURCE[f"nz_dco_{_g}_f_hz3"] = f"noise_dco (ISF transient, .noise at {N_PTS} points of the cycle)"
