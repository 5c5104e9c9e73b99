# Timing noise at the detector: method, figures, and what went wrong on the way

benches/noise_timing.py is the model bench's source module for the timing noise of REF's edge
(refbuf), FB's edge (div2_cml, CK2, div15_tspc's output stage) and the detector (bbpd_sa), and
for the stated 100 MHz reference. It writes nz_refbuf_*, nz_div_*, nz_pfd_* (S_t = W + F/f,
s^2/Hz over 0..50 MHz) and nz_xo_f_hz, nz_xo_dbc_hz. Its docstring holds the method; in short:

1. Transient of the pfd bench's circuit (benches/pfd.py, the detector driven as in the loop): the
   divider from its preset to FB's eighth edge (timing_settle, tmax 20 ps), then that edge from
   the settled state at tmax 2 ps (timing_tran), REF placed so that DI and DBI cross with FB's
   rise, as in lock. Each node on the two paths gives its crossing, slope and window (half its
   swing over its slope).
2. One .noise run (Sparse, KLU off) with a point for each node: every node of the circuit held at
   its value of that instant by a noiseless 1 mohm pin, except the stacks and tails under the
   node, which the netlist gives. A held node's pin reads the noise current and the admittance
   (g + jwC) of the devices on it. The charge noise over the window, with the node's own time
   constant C/g, is divided by C times the slope. A linear node (REFIN behind the source's 50
   ohm, the converter's AC-coupled inputs, the CML clock gates) is left free: its voltage noise
   up to the next stage's bandwidth, divided by its slope.
3. StrongARM: the pair's input-referred thermal noise over the sampling window. DI = DBI at
   their crossing voltage, CK high, P and Q mid-integration; the differential noise current of P
   and Q over the pair's transconductance (both from the same .noise point), averaged over the
   measured integration time (CK's 50 % until P and Q fall by 0.35 V, where the NMOS latch takes
   over), divided by the slope of DI - DBI. The sqrt(kT/C)-over-gain estimate was not used, since
   it needs an assumed pre-gain and noise factor. This form reads both from the devices at their
   bias and the window from the run. The latch phase's noise, divided by the pre-gain, is left
   out.
4. Transfer to the detector's edge: a 0.2 fC charge at the crossing of each node at or before a
   crossing aligner (refbuf's A1/B1 pair, div2_cml's converter pair) or tied by a pass device
   (refbuf's X and B1) gives how much of its own advance reaches DI - DBI's crossing or FB
   (timing_inject: a base run and one run for each pair of a REF-side and an FB-side node). Every
   other node carries its path's weight: 1 on FB's path and on the nodes REF and REFB share;
   s_DI / (s_DI + s_DBI) on REF's alone and the rest on REFB's, since the detector compares DI
   with DBI.

White parts add as variances of independent devices; W = sigma^2 / 50 MHz (one edge a cycle of
100 MHz). F comes from the 1/f parts.

## Figures (schematic)

The run: the module as a command bench (`python3 benches/noise_timing.py`, every leaf cell in
`cell`) in a scratch configuration that includes signoff/pll.toml, with
`signoff sim CONFIG BENCH --corner tt|slow|fast`, on ip/ as of commit d62a3de. Calling the
module on the same header and cells gives the same figures. The rms values are edge jitter at the detector:
white per edge, flicker over 10 kHz..50 MHz.

| source | tt white / flicker (fs) | slow | fast |
|---|---|---|---|
| refbuf (with REFIN's 50 ohm) | 95 / 24 | 166 / 40 | 60 / 14 |
| divider (div2_cml, CK2, div15_tspc to FB) | 229 / 54 | 398 / 94 | 158 / 37 |
| detector (data inverters, StrongARM) | 25 / 5 | 44 / 8 | 16 / 3 |
| REF alone at its pin | 99 / 23 | 173 / 39 | 63 / 14 |
| REFB alone at its pin | 107 / 29 | 185 / 48 | 66 / 17 |
| stated reference, 10 kHz..50 MHz | 160 | 160 | 160 |

| key | tt | slow | fast |
|---|---|---|---|
| nz_refbuf_w_s2_hz | 1.79e-34 | 5.50e-34 | 7.12e-35 |
| nz_refbuf_f_s3 | 6.68e-29 | 1.92e-28 | 2.38e-29 |
| nz_div_w_s2_hz | 1.05e-33 | 3.16e-33 | 4.99e-34 |
| nz_div_f_s3 | 3.42e-28 | 1.03e-27 | 1.60e-28 |
| nz_pfd_w_s2_hz | 1.29e-35 | 3.80e-35 | 4.93e-36 |
| nz_pfd_f_s3 | 2.60e-30 | 6.62e-30 | 1.11e-30 |

CPU a corner: 14.1 s (tt), 16.2 s (slow) and 13.0 s (fast) alone; 18 to 23 s under signoff on a
loaded machine. About 4 s of that is the transients, 1.2 s the .noise run and 7 to 11 s the
charge runs. A second edges run (REF realigned) adds about 2 s when ip/ moves FB or REF by more
than 10 ps.

Slopes at tt: REF 27.0 mV/ps, REFB 21.8, DI 54.4 and DBI 66.8 at their crossing (DI - DBI
121 mV/ps), FB 43.1, CK2 26.7. The StrongARM integrates for 41.7 ps (63.5 slow, 29.6 fast). The
notes print every node's figure.

Where the divider's noise comes from (tt, at the detector): the converter's first stage (cap_b,
247 fs at its own edge, 0.28 of it at FB). Next come flop 8's output O8 and FB's first buffer f1
(122 and 110 fs, fully). Then the slave latch's slow rising output SP (189 fs, 0.38 of it) and
the converter's AC-coupled input (270 fs, 0.28). CK2 is made from a 2 mV/ps CML edge with
clock feedthrough steps, through a self-biased stage of ~35 uA. The SN side's faster falling edge
and the cross-coupled pair take part of the burden off it.

Stated reference (the datasheet's, not measured here): a low-noise 100 MHz crystal oscillator,
L(f) = -80, -110, -135, -150, -157, -160, -160, -160 dBc/Hz at 10 Hz, 100 Hz, 1 kHz, 10 kHz,
100 kHz, 1 MHz, 10 MHz, 50 MHz. That is a good fundamental or third-overtone XO's profile with a
-160 dBc/Hz floor, 160 fs rms from 10 kHz to 50 MHz.

## Checks made

- Step: the edges run at tmax 2, 1 and 0.5 ps gave the same slopes within 0.2 % (tt). The
  settling run at 5 ps instead of 20 ps gave the same figures within 0.1 fs.
- Charge size: 0.1 fC and 0.2 fC gave the same transfers within 0.01.
- Path weights against measured transfers (tt, every switching node given a charge): N1 0.93
  (weight 1), REF 0.32 and D1 0.36 (weight 0.45), REFB 0.33 (0.55), FB 0.68, f1 0.76, O8 0.99
  and CK2 1.05 (weight 1). The weights mostly err high: neighbours that switch against the node
  add to its charge. With every node measured the figures came out 5 % (refbuf), 6 % (divider)
  and 10 % (detector) lower, for 25 s of charge runs instead of 9. So the module measures only
  the nine nodes at or before an aligner or a pass device, which carry most of the noise.
- A charge at N1 moved its own edge by 1138 fs and REF's by 1111 fs, where q/(C s) gives 1222.
  At B1 and cap_b the own advance was within 10 % of q/(C s).
- The .noise pin method against a hand-solved RC network: the pin read 2.07e-23 A^2/Hz where
  4kT/R of the two resistors gives 2.07e-23.
- All three corners converge with no gmin or source stepping.

## Not covered

- Each node's noise is taken at the bias of its crossing for the whole window, a noise current in
  proportion to the edge's current. Noise after the crossing and the transfer's change across
  the window (a full impulse sensitivity) are not measured. Read the figures as within about a
  factor of 1.5.
- SP's and SN's noise are taken as independent (they share the slave's tail). div2_cml's master
  latch, the StrongARM's tail switch on CK, the flop's precharged nodes, the capture flip-flops
  and REFB's rising edge (the logic's clock, which times no decision) are not included.
- Nominal models only (no mismatch samples). VBN is held: its noise is the bias source's.

## Failures met, cause and fix

- **FB's first edge came from an unsettled divider.** Started as the pfd prime run starts, one CK2
  edge before FB, the converter's AC-coupled input crossed 30 ps before SP, and CK2's launching
  rise came from the preset. Cause: the coupling's ~1 ns time constant. Fix: preset the divider
  eight CK2 edges before FB. A settling run at 20 ps is followed by the edges run from its state.
- **Slopes from a 10 ps step ceiling were wrong.** Cause: ngspice left ~10 ps between points on
  20 ps edges. Fix: 2 ps in the edges run only.
- **The .noise points cost 20 s and failed at fast.** With only the neighbours held, every
  operating point needed gmin and source stepping (0.4 s each). At -40 C all of them failed,
  the transient operating point too. Cause: the TSPC flops' dynamic nodes and the latches' states
  are free in DC. Fix: hold every node at its value of that instant and free only the stacks
  under the node. Every operating point now converges at once: 1.2 s for 28 points.
- **Holding the kit devices' inner nodes shorted the node under test** (17.5 S at SP). Cause:
  cap_cmim's node behind its 55 mohm and rppd's thermal node were held. Fix: they stay free.
- **SP's capacitance counted the whole coupling capacitor** (66 fF against 34). Cause: cap_a, the
  capacitor's far side, was held. Fix: it is free for SP's point (cbn_a for SN's).
- **A fit of |Y|^2 = g^2 + (wC)^2 gave g = 0.** Cause: C falls above a few GHz. Fix: take g at
  1 kHz, and C at the first point from 1 GHz on where wC shows above g.
- **The window's formula first had the wrong limit** ((tau/2)(1 - exp(-2T/tau)) gives T, not
  T/2, when tau >> T). Fix: (tau/4)(1 - exp(-2T/tau)).
- **SP's window came out 240 ps.** Cause: the 10 % point fell on an earlier clock feedthrough
  step of the CML output. Fix: the window is half the swing over the slope. SP, SN and the
  converter's inputs are read by their 20-80 % rate.
- **Path weights of 1 before an aligner were wrong.** A charge on cap_b moved FB by 0.24 of its
  own advance, and one on X moved the detector's edge by 0.5. Fix: measured transfers for those
  nodes; the SN side's converter was added.
- **REF missed FB by -114, -159 and -4 ps.** Cause: pfd.py's first-edge table and rough REF
  delay. Fix: REF_LEAD_NS from these runs; a second edges run realigns when the miss exceeds
  10 ps.
- **On the quiet bias, FB never rose in the edges' run at slow and fast** (`no rising crossing of
  0.63` at fast). Cause: FB's edge was placed from pfd.py's table of FB's first edge, and
  div2_cml's tails on the new 16/4 um unit moved its first CK2 rise from its preset (0.76 / 0.90 /
  1.34 ns at tt / slow / fast), so the run ended before FB's eighth edge at fast and started after
  it at slow. Fix: the settling run stops before the earliest FB edge the divider can give
  (first CK2 rise no sooner than 0.5 ns), and FB's edge is placed from the CK2 rises that run
  saw (the eighth, plus FB's 0.1 to 0.35 ns delay); the REF alignment run then follows as before.
  Checked at tt, slow and fast on the model bench's corner headers and cells.

