"""VBN's noise, a noise source of the model bench (design review N12).

One ngspice run at the corner: bias_mirror with its real loads at their DC point (the coil and
dco_core, whose tail is 125 bias units, and div2_cml with its two 10-unit tails, all on VBN), then
  .noise of V(VBN) from 1 kHz to 100 MHz, 5 points a decade (Sparse: KLU breaks .noise), every
        device's noise: nz_vbn_v2_hz, and each device's share for the notes;
  .ac   of V(VBN) for 1 A into IREF at the same points: nz_iref_v2_hz = |V(VBN)/I(IREF)|^2 x
        IREF's stated input noise (IREF_WHITE_A2_HZ, IREF_FLICKER_CORNER_HZ).
derive() prints VBN's rms and, with the run's dco_kvbn_hz_v, its frequency noise and a jitter
estimate under a 2 MHz loop. Schematic (the leaf blocks' schematics with estimated wire loads).
"""
import math
import os

import numpy as np

import pllsim
from pllsim import SimError

F_LO, F_HI, PER_DECADE = 1e3, 100e6, 5
N_POINTS = 26
# IREF's stated input noise, the density the datasheet allows at the IREF pin:
# S_I(f) = IREF_WHITE_A2_HZ x (1 + IREF_FLICKER_CORNER_HZ / f). 1.5 pA/rtHz is about the channel
# noise of this mirror's own diode at 20 uA (4 kT gamma gm, gm/ID ~10.5: ~1.6 pA/rtHz), so a
# reference whose output is one such device meets it; the 10 kHz corner asks that device to be
# long (L >= 6 um, as the diode).
IREF_WHITE_A2_HZ = (1.5e-12) ** 2
IREF_FLICKER_CORNER_HZ = 10e3
# the jitter estimate of the notes: a loop of FL_HZ, the DCO at F0_HZ
FL_HZ, F0_HZ = 2e6, 3.0e9


def iref_density(f):
    return IREF_WHITE_A2_HZ * (1.0 + IREF_FLICKER_CORNER_HZ / np.asarray(f, dtype=float))


def _deck(env):
    vdd = env.vdd
    return f"""kurrin-coil noise_vbn at {env.corner}: bias_mirror with its real loads at their DC point
{pllsim.includes(env, with_stdcells=False)}
VDD vdd 0 {vdd}
IREF vdd iref dc 20u ac 1
XB iref vbn vdd 0 bias_mirror
* the loads on VBN: the DCO's core on its coil (tail 125 units), div2_cml on the same tank (two
* tails of 10 units) with div15_tspc's first clock gates on CK2; the banks and outbuf are on
* the tank alone and leave VBN's DC point and noise as they are
XL tp tn 0 coil
XC tp tn vbn vdd 0 dco_core
XDIV tp tn vbn ck2 vdd 0 div2_cml
CL2 ck2 0 5f
.control
set num_threads=1
op
echo "op $&v(vbn) $&v(iref) $&v(xc.tail)"
noise v(vbn) IREF dec {PER_DECADE} {F_LO:g} {F_HI:g} 1
setplot noise1
set filetype=ascii
write noise.raw
ac dec {PER_DECADE} {F_LO:g} {F_HI:g}
write ac.raw v(vbn)
echo "run done"
.endc
.end
"""


def read_ascii_raw(path):
    """An ngspice ascii rawfile: {name: array}, complex where the plot is complex. Names may hold
    spaces (the devices' noise parts), so the variable lines are split on tabs."""
    if not os.path.exists(path):
        raise SimError(f"noise_vbn: {path} is missing")
    lines = open(path).read().split("\n")
    try:
        nv = int(next(ln for ln in lines if ln.startswith("No. Variables:")).split(":")[1])
        npt = int(next(ln for ln in lines if ln.startswith("No. Points:")).split(":")[1])
        j = next(i for i, ln in enumerate(lines) if ln.startswith("Variables:"))
        k = next(i for i, ln in enumerate(lines) if ln.startswith("Values:"))
    except (StopIteration, ValueError, IndexError):
        raise SimError(f"noise_vbn: {path} is not an ascii rawfile")
    names = []
    for ln in lines[j + 1:j + 1 + nv]:
        p = ln.split("\t")
        if len(p) < 3:
            raise SimError(f"noise_vbn: unparsed variable line in {path}: {ln!r}")
        names.append(p[2])
    vals = []
    for ln in lines[k + 1:]:
        s = ln.split("\t")[-1].strip()
        if not s:
            continue
        p = s.split(",")
        vals.append(complex(float(p[0]), float(p[1])) if len(p) == 2 else float(p[0]))
    if len(vals) != nv * npt:
        raise SimError(f"noise_vbn: {path} holds {len(vals)} values, not {nv} x {npt}")
    arr = np.array(vals).reshape(npt, nv)
    return {n: arr[:, q] for q, n in enumerate(names)}


def power_law_integral(f, s):
    """Integral of a PSD given at the points f, a power law between neighbours."""
    f, s = np.asarray(f, dtype=float), np.asarray(s, dtype=float)
    tot = 0.0
    for a, b, sa, sb in zip(f[:-1], f[1:], s[:-1], s[1:]):
        if sa <= 0 or sb <= 0:
            tot += 0.5 * (sa + sb) * (b - a)
            continue
        k = math.log(sb / sa) / math.log(b / a)
        tot += sa * a * math.log(b / a) if abs(k + 1) < 1e-9 else sa * a / (k + 1) * ((b / a) ** (k + 1) - 1)
    return tot


# devices grouped for the notes: a prefix of the instance path, a label
GROUPS = [("xb.xmd", "bias diode"), ("xb.xrf", "bias resistor"), ("xb.xmc", "bias MOS capacitor"),
          ("xc.xmt", "DCO tail"),
          ("xc.", "DCO core, rest"), ("xdiv.", "div2_cml"), ("xl.", "coil")]


def vbn_noise(env):
    d, text = pllsim.run_ngspice(env, "noise_vbn", _deck(env))
    if "run done" not in text:
        raise SimError("noise_vbn: the run did not finish")
    op = [ln.split()[1:] for ln in text.splitlines() if ln.startswith("op ")]
    if len(op) != 1 or len(op[0]) != 3:
        raise SimError("noise_vbn: no operating point line")
    vbn, viref, vtail = (float(x) for x in op[0])
    nz = read_ascii_raw(os.path.join(d, "noise.raw"))
    ac = read_ascii_raw(os.path.join(d, "ac.raw"))
    f = np.real(nz.get("frequency", np.array([])))
    fa = np.real(ac.get("frequency", np.array([])))
    want = F_LO * 10 ** (np.arange(N_POINTS) / PER_DECADE)
    if len(f) != N_POINTS or len(fa) != N_POINTS or np.max(abs(f / want - 1)) > 1e-6 \
            or np.max(abs(fa / want - 1)) > 1e-6:
        raise SimError(f"noise_vbn: {len(f)} noise and {len(fa)} ac points, not the {N_POINTS} planned")
    if "onoise_spectrum" not in nz or "v(vbn)" not in ac:
        raise SimError("noise_vbn: onoise_spectrum or v(vbn) missing")
    s_v = np.real(nz["onoise_spectrum"]) ** 2
    h2 = np.abs(ac["v(vbn)"]) ** 2
    if not (np.all(np.isfinite(s_v)) and np.all(s_v > 0) and np.all(np.isfinite(h2)) and np.all(h2 > 0)):
        raise SimError("noise_vbn: a density or a transfer is not a positive number")
    # each device's total (the noise parts carry a suffix after the device's name)
    dev = {}
    for n, v in nz.items():
        if not n.startswith("onoise_") or n == "onoise_spectrum":
            continue
        name = n[len("onoise_"):].split(" ")[0]
        base = name.split(".", 1)[1] if "." in name else name
        if base.rsplit(".", 1)[-1] in ("nsg13_lv_nmos", "nsg13_lv_pmos", "nr1", "r1", "rs", "rsin", "rsip"):
            dev[base] = np.real(v) ** 2
    groups = {}
    for base, v in dev.items():
        lab = next((lab for p, lab in GROUPS if base.startswith(p)), "other")
        groups[lab] = groups.get(lab, 0.0) + v
    if abs(sum(groups.values())[0] / s_v[0] - 1) > 0.01:
        raise SimError("noise_vbn: the devices' parts do not add up to the total at 1 kHz")
    return {"f": [float(x) for x in f], "v2": [float(x) for x in s_v],
            "iref_v2": [float(x) for x in h2 * iref_density(f)],
            "h_ohm": [float(x) for x in np.sqrt(h2)],
            "groups": {k: [float(x) for x in v] for k, v in groups.items()},
            "vbn": vbn, "viref": viref, "vtail": vtail}


TASKS = {"noise_vbn": vbn_noise}


def _jitter_s(f, s_f):
    """sigma_t of a frequency-noise PSD s_f (Hz^2/Hz) under a first-order loop of FL_HZ: the
    phase (S_f / f^2 rad^2/Hz) high-passed, (f / FL)^2 below FL, over 2 pi F0."""
    f = np.asarray(f, dtype=float)
    w = np.where(f >= FL_HZ, 1.0 / f ** 2, 1.0 / FL_HZ ** 2)
    return math.sqrt(power_law_integral(f, np.asarray(s_f) * w)) / (2 * math.pi * F0_HZ)


def derive(env, res, vals):
    r = res.get("noise_vbn")
    if r is None:
        raise SimError("noise_vbn: no result")
    if "dco_kvbn_hz_v" not in vals:
        raise SimError("noise_vbn: the bench's dco_kvbn_hz_v is missing")
    kv = vals["dco_kvbn_hz_v"]
    f, v2, i2 = r["f"], r["v2"], r["iref_v2"]
    params = {"nz_vbn_f_hz": f, "nz_vbn_v2_hz": v2, "nz_iref_v2_hz": i2}
    rms = math.sqrt(power_law_integral(f, v2))
    rms_i = math.sqrt(power_law_integral(f, i2))
    sel = [k for k, x in enumerate(f) if x <= FL_HZ * 1.0001]
    rms_lo = math.sqrt(power_law_integral([f[k] for k in sel], [v2[k] for k in sel]))

    def at(x):
        return math.sqrt(v2[min(range(len(f)), key=lambda k: abs(f[k] - x))]) * 1e9

    notes = [f"noise_vbn: VBN {r['vbn']:.4f} V, V(IREF) {r['viref']:.4f} V, DCO tail node {r['vtail']:.4f} V "
             f"at the DC point; IREF to VBN {r['h_ohm'][0]:.0f} ohm at 1 kHz",
             "noise_vbn: VBN's density (nV/rtHz) at 1k, 10k, 100k, 1M, 10M: " +
             ", ".join(f"{at(x):.2f}" for x in (1e3, 1e4, 1e5, 1e6, 1e7)),
             f"noise_vbn: VBN rms {rms * 1e6:.2f} uV (1 kHz..100 MHz), {rms_lo * 1e6:.2f} uV (1 kHz..2 MHz); "
             f"times |kvbn| {abs(kv) / 1e9:.3f} MHz/mV: {abs(kv) * rms / 1e3:.1f} kHz rms of frequency noise "
             f"({abs(kv) * rms_lo / 1e3:.1f} kHz to 2 MHz)",
             "noise_vbn: by device group, uV rms: " +
             ", ".join(f"{k} {math.sqrt(power_law_integral(f, v)) * 1e6:.2f}"
                       for k, v in sorted(r["groups"].items(), key=lambda kv_: -power_law_integral(f, kv_[1]))),
             f"noise_vbn: from IREF's stated {math.sqrt(IREF_WHITE_A2_HZ) * 1e12:.2f} pA/rtHz (1/f corner "
             f"{IREF_FLICKER_CORNER_HZ / 1e3:g} kHz): {rms_i * 1e6:.2f} uV rms, {abs(kv) * rms_i / 1e3:.1f} kHz",
             f"noise_vbn: jitter estimate under a {FL_HZ / 1e6:g} MHz loop at {F0_HZ / 1e9:g} GHz: "
             f"{_jitter_s(f, [kv ** 2 * x for x in v2]) * 1e12:.3f} ps from VBN's own noise, "
             f"{_jitter_s(f, [kv ** 2 * x for x in i2]) * 1e12:.3f} ps from IREF's"]
    return params, notes


RANGES = {"nz_vbn_f_hz": (F_LO * 0.999, F_HI * 1.001),
          "nz_vbn_v2_hz": (1e-22, 1e-12),     # 0.01 nV/rtHz .. 1 uV/rtHz
          "nz_iref_v2_hz": (1e-26, 1e-12)}
SOURCE = {"nz_vbn_f_hz": "noise_vbn", "nz_vbn_v2_hz": "noise_vbn (.noise of VBN, every device)",
          "nz_iref_v2_hz": "noise_vbn (.ac IREF to VBN x IREF's stated density)"}
