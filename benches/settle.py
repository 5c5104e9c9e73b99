"""The settling run of the two-run form (specification, "The check"; architecture, "Transistor loop
run"; design review R10, N8): the closed loop with refbuf, bbpd_sa, the capture flip-flops and
the kit's bank drivers on transistors, the whole logic (pll_ctrl) in d_cosim, and one behavioural
stand-in for the DCO, div2_cml and div15_tspc, fitted at the corner. Standard library only.

settle_run() writes and runs one deck (after a short idle run of the same deck that places FB)
and returns pllsim.Waves, which pllsim.read_cycles, phase_errors, settle, flip_points and
latencies read unchanged. The caller measures at the same corner, on transistors: the DCO's law
(pllsim.dco_fit), its frequency at the exact start codes and its drift at fixed codes (a
held-code run of the whole loop, design review N14, long enough to see the drift settle), and
FB's 10-90 % rise at the detector's pin (fb_rise())."""
import math
import os

import pllsim

F0 = 3.0e9                  # the DCO's target; the phase node counts time against it
T_REF_NS = pllsim.T_REF * 1e9
# FB from div15_tspc is high 7 of its 15 CK2 periods
FB_HIGH = 7.0 / 15.0
# A raised-cosine edge of full duration T has a 10-90 % rise of 0.5903 T and a 20-80 % rise of
# 0.4097 T: 0.694 between them, as the transistor FB's edge at tt (18.7 ps and 27.0 ps)
RC_10_90 = (math.acos(-0.8) - math.acos(0.8)) / math.pi
# FB's driver, div15_tspc's last inverter (PMOS 8 um, NMOS 5 um): its on-resistance holding FB
# high, 2040 ohm um / 8 um (char/sg13_lv_switch_tt.csv), so that the detector's kickback on FB
# sees a driver; its drain junctions, 0.85 fF/um x 8 um + 1.0 fF/um x 5 um
R_FB_OHM = 255.0
C_FB_DRAIN_F = 12e-15
# the detector's CK input, about 5 fF: the tail switch (0.8 um, 2.0 fF/um) and four precharge
# PMOS (0.6 um, 1.65 fF/um; cgg_on, char/sg13_lv_switch_tt.csv). Only the source's edge uses it:
# the idle run measures FB's rise at the pin (27.6 ps for 27.6 at tt, 37.2 for 37.1 at slow)
C_FB_PIN_F = 5e-15
# The bank inputs, measured at tt with a scratch deck (docs/notes/loop-settling-run.md): a coarse
# unit cell's CB (switch, pull-down, bias and inverter gates) switches 7.4 fF from 0 to VDD, so
# bit k is 2^k of it; a fine unit's drive (two MOS capacitors' source and drain, tank at its
# common mode) 3.2 fF
C_CB_UNIT_F = 7.4e-15
C_FT_UNIT_F = 3.2e-15
# The steps. No tank to follow: between edges only the phase node moves, which trap integrates
# exactly (its input is linear in time). With the loop deck's xtrtol the truncation error does not
# shorten the steps on an edge (at 20 ps two points fell on FB's edge and the phases moved by
# 0.35 ps), so the deck sets them itself. From each REF rising edge at the source, over
# FINE_WINDOW_NS, a breakpoint every FINE_GAP_PS: ngspice cuts the step after a breakpoint to a
# tenth of the gap and at most doubles it, a step of 1 to 5 ps. The window holds REF through
# refbuf (0.28 ns at tt, 0.36 at slow), and FB from 0.4 ns before REF's crossing to 0.4 ns after
# it with the StrongARM's decision (within 0.47 ns of FB at tt, 0.53 at slow). Elsewhere TMAX_PS:
# REFB, the capture and the codes, whose timing moves the phase by femtoseconds. Halving both
# moved no decision and the phases by at most 0.02 ps over 51 cycles at tt
# (docs/notes/loop-settling-run.md).
FINE_WINDOW_NS = (-0.1, 1.2)
FINE_GAP_PS = 12.0
TMAX_PS = 40.0
XTRTOL = 7                  # as the loop deck (docs/notes/loop-runtime.md)
RELEASE_AFTER_NS = 20.0     # the logic is enabled 2.5 ns after the first REF edge past this
REFBUF_LAG_GUESS_S = 0.3e-9  # refbuf's delay, for FB's first place (the idle run measures it)
# Saved: pllsim.SAVED where the node exists (no tank, VBN or IREF here), and the behavioural
# phase (xa.ph, 1 V = 1 ps of the DCO's advance on 3.0 GHz) and frequency (xa.fdco, 1 V = 1 GHz)
SAVED = " ".join([s for s in pllsim.SAVED.split()
                  if s not in ("v(xa.tp)", "v(xa.tn)", "v(xa.vbn)", "v(iref)")]
                 + ["v(xa.ph)", "v(xa.fdco)"])


def start_ft(fine):
    """The fine count the logic loads for the integral preset `fine` (round(MAN_FT), 5.11)."""
    ip = int(round(fine * 2048))
    return (ip >> 11) + ((ip >> 10) & 1)


def fb_rise(w, t_from=0.0):
    """FB's 10-90 % rise at the detector's pin (s), the mean over the rising edges after t_from
    of a run's waveform (the caller's held-code transistor run)."""
    lo = [x for x in pllsim.crossings(w.t, w.col("fb"), 0.1 * w.vdd, True) if x > t_from]
    hi = pllsim.crossings(w.t, w.col("fb"), 0.9 * w.vdd, True)
    d = [b - a for a, b in ((a, next((x for x in hi if x > a), None)) for a in lo)
         if b is not None and b - a < 0.5e-9]
    if not d:
        raise pllsim.SimError("FB: no rising edge to measure")
    return sum(d) / len(d)


def f_mean(w, t_a, t_b):
    """The stand-in's mean frequency from t_a to t_b, from its phase node (Hz)."""
    return F0 * (1.0 + (w.at("ph", t_b) - w.at("ph", t_a)) * 1e-12 / (t_b - t_a))


def _tau_s(f_start_hz, drift_hz_s, f_at_s, t):
    """The phase node (s) at time t with the codes held at the start: the integral of
    f/F0 - 1 from 0, f = f_start + drift (t - f_at)."""
    return ((f_start_hz - drift_hz_s * f_at_s) / F0 - 1.0) * t + drift_hz_s * t * t / (2 * F0)


def _fb_edge(rise_s):
    """The source's raised-cosine duration (s) for FB's 10-90 % rise `rise_s` at the pin: the
    driver's RC (R_FB_OHM into the drain and pin capacitance) adds its 2.2 RC in quadrature."""
    rc = R_FB_OHM * (C_FB_DRAIN_F + C_FB_PIN_F)
    src = math.sqrt(max(rise_s ** 2 - (2.2 * rc) ** 2, (0.5 * rise_s) ** 2))
    return src / RC_10_90


def stand_in(law, band, fine, f_start_hz, drift_hz_s, f_at_s, fb_t0_s, fb_rise_s, vdd,
             drift_tau_s=None):
    """The behavioural DCO and dividers, inside the bench level (nodes local to it)."""
    if drift_tau_s is None:
        drift = f"{drift_hz_s:.6e}*(time - {f_at_s:.6e})"
        says = f"{drift_hz_s/1e9:+.1f} kHz/us"
    else:
        drift = f"{drift_hz_s * drift_tau_s:.6e}*(1 - exp(-(time - {f_at_s:.6e})/{drift_tau_s:.6e}))"
        says = (f"{drift_hz_s/1e9:+.1f} kHz/us at {f_at_s*1e9:.1f} ns, settling with "
                f"{drift_tau_s*1e9:.0f} ns")
    n_ft = start_ft(fine)
    off = f_start_hz - law.f(band, n_ft)
    a0, acb, aft = (F0 ** 2 * x for x in (law.a0, law.a_cb, law.a_ft))
    cb = " + ".join(f"{2 ** k}*v(cb{k})" for k in range(pllsim.NB_CB))
    ft = " + ".join(f"v(ft{i})" for i in range(pllsim.NB_FT))
    edge = _fb_edge(fb_rise_s) * 1e9                     # ns
    th = FB_HIGH * T_REF_NS                              # the fall starts (equal edges)
    return f"""* --- the behavioural stand-in for dco, div2_cml, div15_tspc (the only ideal part of the deck)
* frequency (1 V = 1 GHz): the dco fit's law 1/f^2 = a0 + a_cb CB + a_ft FT at this corner, read
* from the drivers' outputs (CB buffers active high; FT inverters active low, a low output adds a
* unit), plus the offset that puts the held start codes (band {band}, FT {n_ft}) at the
* frequency measured on transistors, {f_start_hz/1e6:.4f} MHz at {f_at_s*1e9:.1f} ns, plus the
* DCO's drift at fixed codes, {says}
Bf fdco 0 V={3.0}/sqrt(max({a0:.12e} + {acb:.12e}*({cb})/{vdd} + {aft:.12e}*({pllsim.NB_FT} - ({ft})/{vdd}), 0.25)) + ({off:.6e} + {drift})*1e-9
* the DCO's phase as time: ph integrates f/F0 - 1, 1 V = 1 ps of advance on a 3.0 GHz clock
* (1 pF, 1 A a unit of f/F0 - 1: 1e12 V/s), so ngspice's tolerances hold femtoseconds;
* zero at the DC point, the leak its DC path
Bph 0 ph I=v(fdco)/{3.0} - 1
Cph ph 0 1p
Rph ph 0 1e15
* the /30 of that phase, in ns within the period: FB rises where the DCO has counted 30 cycles
Bu u 0 V=((time - {fb_t0_s:.9e})*1e9 + v(ph)*1e-3) - {T_REF_NS:g}*floor(((time - {fb_t0_s:.9e})*1e9 + v(ph)*1e-3)/{T_REF_NS:g})
* FB: raised-cosine edges of {edge*1e3:.1f} ps (10-90 % {fb_rise_s*1e12:.1f} ps at the pin, measured on
* the transistor FB at this corner), high {FB_HIGH * 15:.0f} of 15 CK2 periods
Bfb fbsrc 0 V={vdd}*(v(u) < {edge:.6e} ? 0.5 - 0.5*cos({math.pi/edge:.9e}*v(u)) : (v(u) < {th:.6e} ? 1 : (v(u) < {th + edge:.6e} ? 0.5 + 0.5*cos({math.pi/edge:.9e}*(v(u) - {th:.6e})) : 0)))
* through div15_tspc's last inverter: its on-resistance and drain junctions
Rfb fbsrc FB {R_FB_OHM:g}
Cfb FB VSS {C_FB_DRAIN_F*1e15:g}f"""


def step_marks(ref_delay_ns, t_stop_ns, gap_ps):
    """A PWL source of 0 V whose corners are the breakpoints of the fine windows."""
    pts = [0.0]
    t = ref_delay_ns
    while t < t_stop_ns:
        x = t + FINE_WINDOW_NS[0]
        while x <= t + FINE_WINDOW_NS[1]:
            pts.append(x)
            x += gap_ps * 1e-3
        t += T_REF_NS
    return "VSTEP stp 0 PWL(" + " ".join(f"{x:.4f}n 0" for x in pts) + ")\nRSTEP stp 0 1meg"


def settle_deck(env, law, band, fine, f_start_hz, drift_hz_s, f_at_s, fb_t0_s, fb_rise_s,
                release_ns, ref_delay_ns, t_stop_ns, gear=0, tmax_ps=TMAX_PS, gap_ps=FINE_GAP_PS,
                drift_tau_s=None, title="settle"):
    vdd = env.vdd
    cbi = [f"cbi{k}" for k in range(pllsim.NB_CB)]
    fti = [f"fti{i}" for i in range(pllsim.NB_FT)]
    drv = []
    for k in range(pllsim.NB_CB):
        drv.append(f"XDCB{k} CB{k} CBI{k} VDD VSS sg13g2_buf_1")
        drv.append(f"Cb{k} CB{k} VSS {2 ** k * C_CB_UNIT_F * 1e15:.1f}f")
    for i in range(pllsim.NB_FT):
        drv.append(f"XDFT{i} FT{i} FTI{i} VDD VSS sg13g2_inv_1")
        drv.append(f"Cf{i} FT{i} VSS {C_FT_UNIT_F * 1e15:.1f}f")
    ports = " ".join(["REFIN"] + [c.upper() for c in cbi] + [f.upper() for f in fti]
                     + ["LATEQ", "EARLYQ", "REFB", "VDD", "VSS"])
    return f"""kurrin-coil {title} at {env.corner}: the settling run, a behavioural DCO and dividers in the transistor loop
.include {env.header}
.include {env.netlist}
.include {pllsim.STDCELL}
* as the loop deck (docs/notes/loop-runtime.md)
.option method=trap klu gminsteps=0
* the bench level: pll_analog's refbuf, detector, capture flip-flops, bank drivers and wire
* loads, with the DCO, dividers, bias and outbuf replaced by the stand-in
.subckt settle_analog {ports}
XREF REFIN REF REFB VDD VSS refbuf
XPD FB REF REFB LATE EARLY VDD VSS bbpd_sa
XCAPL LATEQ LATEQ_N REFB LATE VDD VDD VSS sg13g2_dfrbp_1
XCAPE EARLYQ EARLYQ_N REFB EARLY VDD VDD VSS sg13g2_dfrbp_1
Cw_ref REF VSS 3f       $ as pll_analog: 15 um of Metal2, refbuf to detector
Cw_refb REFB VSS 3f     $ as pll_analog: 15 um of Metal2, refbuf to detector
Cw_lclk REFB VSS 2f     $ as pll_analog: 10 um of Metal2, REFB to the capture flip-flops
Cw_late LATE VSS 1f     $ as pll_analog: 5 um of Metal2, detector to its capture flip-flop
Cw_early EARLY VSS 1f   $ as pll_analog: 5 um of Metal2, detector to its capture flip-flop
* bank drivers, each into its bank input: 2^k coarse unit cells of 7.4 fF, a fine unit of 3.2 fF
* (the bank inputs' switched charge at tt)
{chr(10).join(drv)}
{stand_in(law, band, fine, f_start_hz, drift_hz_s, f_at_s, fb_t0_s, fb_rise_s, vdd, drift_tau_s)}
.ends settle_analog
VDD vdd 0 {vdd}
* the outside world as in the loop deck: the 100 MHz reference through 50 ohm, the wake burst
* first; no IREF (nothing here is biased from it)
{pllsim.ref_pwl("VREFS", "refs", ref_delay_ns, t_stop_ns, vdd)}
RREFS refs refin 50
* the fine windows' breakpoints (the steps, above)
{step_marks(ref_delay_ns, t_stop_ns, gap_ps)}
XA refin {" ".join(cbi)} {" ".join(fti)} lateq earlyq refb vdd 0 settle_analog
* the logic's clock tree on REFB, as in the loop deck
XCT lclk refb vdd 0 sg13g2_buf_4
CLCLK lclk 0 20f
* CNT held low (search disabled; no counter here); the logic's RSTB and CNTEN go nowhere
VCNT cntz 0 0
{pllsim.logic_lines(band, fine, gear, release_ns, "refb", "lateq", "earlyq", "cntz",
                    [f"l{n}" for n in fti], [f"l{n}" for n in cbi],
                    ("lcnten", "lrstb", "llock", "lcalf", "lgear0", "lgear1"), vdd)}
{pllsim.preset_codes(band, fine, vdd)}
* the fine count read from the waveform: the thermometer's sum (in units of vdd)
Bftn ftn 0 V={"+".join(f"v({n})" for n in fti)}
.ic v(xa.ph)=0
.control
set num_threads=1
* XSPICE forces trtol to 1 for a deck with A devices unless xtrtol is set (docs/notes/loop-runtime.md)
set xtrtol={XTRTOL:g}
set wr_singlescale
set wr_vecnames
save {SAVED}
tran 2p {t_stop_ns:.3f}n 0 {tmax_ps:g}p
wrdata waves.txt {SAVED}
echo "run done"
.endc
.end
"""


def _run(env, name, body):
    d, text = pllsim.run_ngspice(env, name, body)
    if "run done" not in text:
        raise pllsim.SimError(f"{name}: the transient did not finish")
    return pllsim.Waves(os.path.join(d, "waves.txt"), env.vdd)


def _near(xs, t, span):
    c = [x for x in xs if abs(x - t) < span]
    if not c:
        raise pllsim.SimError(f"no edge within {span*1e9:.1f} ns of {t*1e9:.3f} ns")
    return min(c, key=lambda x: abs(x - t))


def settle_run(env, name, law, band, fine, f_start_hz, drift_hz_s, start_err_s, cycles,
               fb_rise_s, gear=0, f_at_s=0.0, ref_delay_ns=pllsim.REF_MIN_DELAY_NS,
               drift_tau_s=None, tmax_ps=TMAX_PS, gap_ps=FINE_GAP_PS):
    """The settling run: `cycles` reference cycles after the logic's release, from FB - REF =
    start_err_s at the detector's pins at the first decision after it (cycle 0).
    law: the corner's pllsim.DcoFit; band, fine: the manual presets (MAN_CB, MAN_FT 5.11);
    f_start_hz: the DCO measured on transistors at the held start codes (band, start_ft(fine))
    at time f_at_s of a deck that starts as this one; drift_hz_s: its drift at fixed codes;
    fb_rise_s: FB's 10-90 % rise at the detector's pin on transistors. A short idle run of the
    same deck (logic never enabled) measures REF's and FB's crossings at the detector and places
    FB. drift_tau_s: None, the drift is a ramp over the whole run; else it settles with that
    time constant, its slope drift_hz_s at f_at_s (at tt the DCO's drift at fixed codes settles
    with about 60 ns, and a ramp of its first slope is 5 fine codes off after 52 cycles:
    docs/notes/loop-settling-run.md). tmax_ps, gap_ps: the steps (TMAX_PS, FINE_GAP_PS).
    Returns pllsim.Waves, with release_ns, ref_delay_ns, fb_t0_s, the idle run's readings
    (idle_err_s, refbuf_lag_s, fb_rise_pin_s) and fb_coarse (FB edges outside the fine windows)
    as attributes; raises pllsim.SimError."""
    T = pllsim.T_REF

    def first_ref(lag):
        """REF's edge at the detector for cycle 0: a period after the one that the release
        follows by 2.5 ns (pllsim.release_time_ns)."""
        rel = pllsim.release_time_ns(ref_delay_ns + lag * 1e9, after_ns=RELEASE_AFTER_NS)
        return rel, (rel - 2.5) * 1e-9 + T

    # the first guess: refbuf's typical delay, FB's source edge mid-way, the driver's RC
    _, t_r0 = first_ref(REFBUF_LAG_GUESS_S)
    rc = R_FB_OHM * (C_FB_DRAIN_F + C_FB_PIN_F)
    t_fb = t_r0 + start_err_s
    t0 = t_fb + _tau_s(f_start_hz, drift_hz_s, f_at_s, t_fb) - _fb_edge(fb_rise_s) / 2 - rc
    t0 %= T
    args = (law, band, fine, f_start_hz, drift_hz_s, f_at_s)
    idle_stop = t_r0 * 1e9 + 3.0
    idle = _run(env, name + "_idle",
                settle_deck(env, *args, t0, fb_rise_s, None, ref_delay_ns, idle_stop, gear,
                            tmax_ps, gap_ps, drift_tau_s, title=name + " idle"))
    ref = idle.rising("ref")
    t_ref = _near(ref, t_r0, 2e-9)
    lag = (t_ref - ref_delay_ns * 1e-9) % T
    release_ns, t_r1 = first_ref(lag)
    if abs(t_r1 - t_ref) > T / 2:
        raise pllsim.SimError(f"{name}: refbuf's delay {lag*1e12:.0f} ps moves the release by a "
                              f"period: choose another ref_delay_ns")
    t_f = _near(idle.rising("fb"), t_ref, T / 2)
    err_idle = t_f - t_ref
    rise = fb_rise(idle, t_ref - T)
    # move FB by what is missing (in the phase's time, which runs at f/F0 of real time)
    t0 = (t0 + (start_err_s - err_idle) * idle.at("fdco", t_f) * 1e9 / F0) % T
    t_stop = release_ns + T_REF_NS * cycles + 2.0
    w = _run(env, name, settle_deck(env, *args, t0, fb_rise_s, release_ns, ref_delay_ns,
                                    t_stop, gear, tmax_ps, gap_ps, drift_tau_s, title=name))
    w.release_ns, w.ref_delay_ns, w.fb_t0_s = release_ns, ref_delay_ns, t0
    w.idle_err_s, w.refbuf_lag_s, w.fb_rise_pin_s = err_idle, lag, rise
    # FB's edges after the release that came outside the fine windows (FB more than about
    # 0.4 ns early or 0.9 ns late at tt): their steps were coarse
    lo, hi = FINE_WINDOW_NS
    w.fb_coarse = sum(1 for x in w.rising("fb") if x > release_ns * 1e-9 and not
                      lo <= (x * 1e9 - ref_delay_ns) % T_REF_NS <= hi)
    return w
