#!/usr/bin/env python3
"""Behavioural closed loop: the whole logic (pll_ctrl) RTL in d_cosim around an oscillator of the plan's
gain, an ideal divide-by-30 and an ideal detector and capture flip-flops (XSPICE).
A bench of its own: none of its behavioural blocks is ever in the product. It shows the loop
that the plan's gains make, for the transistor run to be held against (R1): from START_ERR_PS
with the acquisition gear forced, its settling and limit cycle, read by the transistor loop
bench's own rules (benches/pllsim.py, settle).

Usage: python3 benches/loop_behav.py [RUNDIR]   (default build/behav); writes behav_phase.csv
there and prints behav_settle_cycles and, over the 40-cycle hold window from the settling cycle
on, behav_hold_err_ps and behav_f1_ppm."""
import os
import sys

ROOT = os.getcwd()
sys.path.insert(0, os.path.join(ROOT, "benches"))
import pllsim  # noqa: E402
from loop import loop_cycles, slew_ps, HOLD_CYCLES, START_ERR_PS, GEAR_ACQ, F_TARGET  # noqa: E402

# The plan's tuning (architecture, blocks table): ~165 kHz a fine code, ~3.3 MHz a band; a code
# adds capacitance (lower frequency). 3.0 GHz falls at band 64, fine code FINE_TARGET.
K_FT, K_CB, BAND, FINE_TARGET = 165e3, 3.3e6, 64, 16.37
VDD = 1.2


def deck(fine, release_ns, ref_delay_ns, t_stop_ns):
    fti = [f"fti{i}" for i in range(32)]
    cbi = [f"cbi{k}" for k in range(7)]
    f0 = F_TARGET + K_FT * FINE_TARGET + K_CB * BAND
    sum_ft = " + ".join(f"v(fti{i})" for i in range(32))
    sum_cb = " + ".join(f"{2 ** k}*v(cbi{k})" for k in range(7))
    return f"""behavioural loop (plan's gain, ideal divider and detector), bench only
.param vdd={VDD}
* oscillator of the plan's gain: control voltage in GHz above 2 GHz (linear, never below 1 GHz)
Bvc vc 0 V=({f0} - {K_FT}*({sum_ft})/{VDD} - {K_CB}*({sum_cb})/{VDD})/1e9 - 2
Aosc vc ddco osc
.model osc d_osc(cntl_array=[-1 9] freq_array=[1e9 11e9] duty_cycle=0.5 init_phase=0
+ rise_delay=1e-13 fall_delay=1e-13)
* ideal divide-by-30
Adiv ddco dfb div30
.model div30 d_fdiv(div_factor=30 high_cycles=15 i_count=0 rise_delay=1e-13 fall_delay=1e-13)
* reference and its complement (the logic's clock), ideal edges
{pllsim.ref_pwl("VREF", "ref", ref_delay_ns, t_stop_ns, VDD, edge_ns=0.01)}
Aadc [ref] [dref] adc
Ainv dref drefb inv
.model inv d_inverter(rise_delay=1e-13 fall_delay=1e-13)
Adrb [drefb] [refb] dac
.model adc adc_bridge in_low={VDD/2} in_high={VDD/2} rise_delay=1e-13 fall_delay=1e-13
* ideal detector: REF sampled at FB's rising edge (LATE = REF already high), then capture on REFB
Apd dref dfb NULL NULL dlate dearly ff
Acl dlate drefb NULL NULL dlateq NULL ff
Ace dearly drefb NULL NULL dearlyq NULL ff
.model ff d_dff(clk_delay=1e-13 set_delay=1e-13 reset_delay=1e-13 rise_delay=1e-13 fall_delay=1e-13)
Adac [dlateq dearlyq dfb ddco] [lateq earlyq fb tp] dac
.model dac dac_bridge out_low=0 out_high={VDD} t_rise=1p t_fall=1p
Btn tn 0 V={VDD}-v(tp)
Bivdd ivdd 0 V=0
* the whole logic (pll_ctrl) in manual start as the transistor loop drives it; no CNT (search
* disabled), its RSTB and CNTEN unused (the ideal divider runs from the start)
Vcnt cntz 0 0
{pllsim.logic_lines(BAND, fine, GEAR_ACQ, release_ns, "refb", "lateq", "earlyq", "cntz", fti, cbi,
                    ("lcnten", "lrstb", "llock", "lcalf", "lgear0", "lgear1"), VDD)}
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 5p {t_stop_ns:.3f}n 0 20p
wrdata waves.txt v(fb) v(ref) v(tp) v(tn) v(ivdd)
echo "run done"
.endc
.end
"""


class _Env:
    def __init__(self, d):
        self.dir, self.corner, self.vdd = d, "behavioural", VDD


def run(env, name, fine, release_ns, ref_delay_ns, cycles):
    t_stop = (5.0 + 10.0 * cycles) if release_ns is None else release_ns + 10.0 * cycles + 2.0
    d, text = pllsim.run_ngspice(env, name, deck(fine, release_ns, ref_delay_ns, t_stop))
    if "run done" not in text:
        raise pllsim.SimError(f"{name}: the transient did not finish")
    return pllsim.Waves(os.path.join(d, "waves.txt"), VDD)


def main():
    env = _Env(os.path.abspath(sys.argv[1] if len(sys.argv) > 1 else "build/behav"))
    os.makedirs(env.dir, exist_ok=True)
    fine = 16.0                                   # preset 0.37 code off the target
    pre = run(env, "pre", fine, None, pllsim.REF_MIN_DELAY_NS, 4)
    fb, ref = pre.rising("fb"), pre.rising("ref")
    d_rb = (ref[-1] - pllsim.REF_MIN_DELAY_NS * 1e-9) % pllsim.T_REF
    ref_delay_ns = pllsim.ref_delay_for(fb[-1], START_ERR_PS * 1e-12, d_rb)
    release_ns = pllsim.release_time_ns(ref_delay_ns + d_rb * 1e9, after_ns=fb[-1] * 1e9 - 5.0)
    w = run(env, "loop", fine, release_ns, ref_delay_ns, loop_cycles(K_FT))
    after = [(t, e) for t, e in w.phase_errors() if t > release_ns * 1e-9]
    pllsim.write_trajectory(os.path.join(env.dir, "behav_phase.csv"), after)
    settle, lo, hi = pllsim.settle([e for _, e in after], slew_ps(K_FT) * 1e-12)
    print(f"# behavioural loop: start error {after[0][1]*1e12:.2f} ps, {len(after)} cycles")
    for i, (t, e) in enumerate(after):
        if i % 5 == 0:
            print(f"#   cycle {i:3d}  FB-REF {e*1e12:8.2f} ps")
    if settle is None or settle + HOLD_CYCLES > len(after):
        print(f"# not settled with a whole hold window after it (settle {settle})")
        return 1
    print(f"# settled: from cycle {settle} on inside {lo*1e12:.2f} to {hi*1e12:.2f} ps")
    hold = after[settle:settle + HOLD_CYCLES]
    f1 = w.dco_freq(hold[0][0], hold[-1][0] + pllsim.T_REF)
    print(f"behav_settle_cycles = {settle}")
    print(f"behav_hold_err_ps = {max(abs(e) for _, e in hold)*1e12:.3f}")
    print(f"behav_f1_ppm = {(f1 - F_TARGET)/F_TARGET*1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
