Design review: findings and where each is handled
=================================================

The design has been read in five rounds:

- "Design review of the plan" (R1 to R11): the plan, before any circuit existed.
- The second review of the plan (S1 to S3): three cases from a second reading of the plan and
  the specification; nothing had been simulated for them.
- "Review of the first loop" (L1 to L7): the first landed loop, every block on transistors and
  the loop locked at tt.
- "Review of the CI-time work" (N1 to N6) and its reading of the plan of work that followed
  (N7 to N11): the landed main after CI was brought inside its limit.
- "Review of the detector, logic and model work" (N12 to N17) and its reading of the plan of work
  that followed (N18 to N20): the landed main with the loop model.
- "Review of the quiet bias, band steps and corners' work" (N21 to N30): the landed main with
  the closed loop at every corner.
- Findings filed against the landed main between reviews (I47, I48, I52): the drawn banks.

The table below holds every finding once. Severity: serious where the failing case breaks a
binding row of the specification, CI's limits or the kit's ratings, else minor (for L and N rows,
as the review gives it). State:

- **shown**: the test or run exists in this repository and ran; the run and the view are named.
- **partly shown**: part of the test exists and ran; what is not built yet is named.
- **open**: not built yet; the test column says what will show it, and the row's key in
  ``signoff/pending`` (where it has one) stays until it does.

Figures name their run and view (schematic = transistor schematics with junction areas and
estimated wire loads, the drawn banks' schematics without them; extracted = the drawn banks as
Magic extracts them, capacitance only; model = the C++ loop model around the Verilated logic, on the block
measurements the model bench makes at the same corner). "CI run of commit X" is the
clean-clone run of ``.ci/run`` (``make test``) at that commit on an 8-core machine.

.. list-table::
   :header-rows: 1
   :widths: 4 16 20 6 22 20 12

   * - #
     - finding (short)
     - failing case (short)
     - severity
     - fix, or the reason for none
     - test or run that covers it
     - state
   * - R1
     - The transistor loop could not settle in the tracking gear
     - Kp 1/8, Ki 1/1024 correct 0.06 ps a cycle: 60 ps is still ~45 ps after 150 cycles
     - serious
     - Manual start at the band and fine code that the same run's dco fit predicts, phase error
       preset, acquisition gear forced, search and restart off (``benches/loop.py``); the
       tracking gear is judged in the model
     - ``loop`` bench at tt: lock_typical; its log prints the gear and the start error
     - shown: lock_typical 12.46 ps at tt, read after the printed settling, with the whole logic
       in d_cosim set to that manual start through its registers, the acquisition gear at
       GAIN_ACQ's reset value (Kp 3 codes) (CI run of commit a91d070, schematic)
   * - R2
     - 8 fractional bits could not hold Ki = 1/1024
     - The increment truncates to zero; the integral freezes or walks to a rail
     - serious
     - Integral with 16 fractional bits, residue kept into the modulator (``rtl/pll_lf.sv``)
     - ``tests/cases/rtl/tb_pll_lf.sv`` (``make rtl-test``): 1/1024 increments accumulate, the
       modulator averages to the PI sum; the logic bench's slow frequency ramp in tracking, lock
       held, will show the rest
     - shown: the increment cases pass; the logic bench's case freq_ramp (a ramp of 6 fine codes
       up and back in tracking) holds LOCK with the integral following it (``logic`` bench, CI
       run of commit a91d070; model)
   * - R3
     - The coarse unit could not meet Q, step and coverage together
     - At 6.5 fF and Q >= 40 the range falls to 0.33 pF, short of the 0.42 pF that slow and fast
       need
     - serious
     - Unit 9.8 fF a side, switch from Ron*Coff (``char/sg13_lv_switch_tt.csv``), unit Q >= 30;
       fixed capacitance in MOS and wiring before cap_cmim (``ip/dco_cbank.sp``)
     - ``dco`` bench, every corner: dco_fmin, dco_fmax, band_overlap; unit Q and the split of C
       printed
     - shown: dco_fmin 2.846 / 2.834 / 2.845 GHz, dco_fmax 3.197 / 3.253 / 3.133 GHz at tt /
       slow / fast, unit Q on 59 / 32 / 95 (CI run of commit 1716903, schematic)
   * - R4
     - Cold-start acquisition from an arbitrary divider phase overran its budget
     - After the search the phase is anywhere in +-5 ns: ~17 us at <= 3 ps a cycle
     - serious
     - The /15's preset released on a REFB edge and retimed to CK2 (``rtl/sequencer.sv``, a kit
       flip-flop in ``ip/levels/pll_analog.sp``); band walk when the integral sits at a clamp
       (``rtl/sequencer.sv``)
     - Model: cold_lock at every corner, targets at both band edges and the middle
     - shown: cold_lock 40.5 / 46.3 / 40.5 us at tt / slow / fast, worst of 17 places across a
       band x 8 release phases (``model`` bench, CI run of commit a91d070; model). The restart
       leaves FB 0.9 to 1.6 ns late on the measured blocks, not the plan's 0.7 ns; a walk now keeps
       the phase (docs/notes/logic-walk-keeps-phase.md) and the acquisition gear's Kp is 3 codes
       (docs/notes/model-acquisition-gain.md); ``tb_sequencer`` checks each walk
   * - R5
     - The DCO tail current was marginal for swing at slow
     - 2 mA into ~367 ohm gives 0.55 to 0.7 V at slow
     - serious
     - 2.5 mA nominal from bias_mirror (m = 125 of the bias unit), >= 2 mA at slow
       (``ip/dco_core.sp``)
     - ``dco`` bench prints swing and tail current at every corner; start-up gain: L6
     - shown: swing 0.99 / 0.96 / 1.00 V differential peak, tail 2.41 / 2.28 / 2.58 mA, start-up
       gain 5.60 / 4.13 / 6.32 at tt / slow / fast (CI run of commit 1716903, schematic; L6)
   * - R6
     - A band step while tracking ended in loss of lock and a full search
     - A one-code error in the integral's move slews ~900 cycles of one sign, ~200 ps
     - serious
     - Step in the settling gear with loss-of-lock held off, the transition's width learned from
       where the integral settles, re-armed only back inside [6, 26] codes, relock in place and
       by walking before searching (``rtl/sequencer.sv``, ``rtl/gear_shift.sv``,
       ``rtl/lock_detect.sv``)
     - Model: temperature ramp across several bands after lock, lock held, largest phase
       excursion printed; logic bench case of the same
     - partly shown: module benches (``make rtl-test``): ``tb_sequencer`` steps at 27.0 and 5.0
       codes and not at 26.99998, learns the width at the hold-off's end in both directions;
       ``tb_lock_detect`` keeps LOCK through a held-off run; ``tb_gear_shift`` holds the
       settling gear for exactly HOLDOFF cycles. The logic bench's temp_ramp (a fall across three
       bands and back) keeps LOCK through its drift steps, largest phase excursion printed, and
       lol_relock relocks by a walk before any search (``logic`` bench, CI run of commit a91d070;
       model)
   * - R7
     - LATE/EARLY entered the REFB domain unsynchronised
     - Out of lock, flops fanned out from LATE capture different values and tear the integral
     - serious
     - One kit sg13g2_dfrbp_1 a decision on REFB as its only load (``ip/levels/pll_analog.sp``);
       the logic takes the captured decisions; latency 1.5 cycles
     - ``loop`` bench runs with the kit capture flops; logic bench case of a decision toggling
       at the clock edge; model peaking with that latency
     - partly shown: the loop bench runs with them, the captured decision equal to the
       StrongARM's in every cycle and the latency 1.502 cycles (CI run of commit a91d070,
       schematic); the logic bench's decision_edge takes decisions at the capture edge in
       acquisition and in tracking, and the integral and FT follow the captured decisions with
       the gain registers' PI steps every cycle (CI run of commit a91d070; model). LOCK rises on
       those decisions (listed miss ``logic_miss:decision_edge_lock``); the model's peaking is
       not built yet (``pll:spec:jtf_peaking``)
   * - R8
     - An integral at its rail overloaded the modulator
     - Rail +- Kp spans -2..34, outside the modulator's 0..32: wind-up and wrong codes
     - serious
     - Integral clamped to [3, 29], modulator input saturating (``rtl/pll_lf.sv``); overlap
       target >= 10 codes
     - ``tb_pll_lf`` clamp case; ``dco`` bench prints the overlap at every corner; logic bench
       case with the target in the overlap
     - partly shown: clamp case passes; band_overlap 17.9 / 13.0 / 22.2 codes (CI run of commit
       1716903, schematic); the logic bench locks on both band edges, but a target in the middle
       of a 4-code overlap (the row's least) is out of the clamps in both bands: the logic needs
       6 codes (listed miss ``logic_miss:overlap_min``)
   * - R9
     - The band-search count had the wrong target and too coarse a step
     - FB edges in W cycles number W, so every trial read low; one count ~1 band
     - serious
     - CNT = CK2/2 from a TSPC stage gated by CNTEN (``ip/div15_tspc.sp``); a 12-bit ripple
       counter on CNT over 256-cycle windows, target 1920, binary search with the fine code at
       mid-scale (``rtl/band_search.sv``)
     - Logic bench: the search ends within one band of the target across the range; model
       cold_lock
     - partly shown: ``tb_band_search`` (``make rtl-test``) ends on the target band itself for
       15 targets from band 0 to 127, with the count within one of the CNT edges in each window;
       the logic bench's search_range ends within one band of the best for 9 targets across the
       range, and the model's cold starts lock at every corner (CI run of commit a91d070; model)
   * - R10
     - The two-run form's ten cycles could not show the correction's sign in the tracking gear
     - 0.06 ps a cycle over ten cycles is below a half-code preset error
     - serious
     - Ten cycles in the acquisition gear from +20 ps and -20 ps, each against one held-code run
       from the same state (benches/loop.py, two_run)
     - ``loop`` bench at slow and fast (the two-run form; tt once the banks are extracted, N8)
     - shown: ten FB edges in each run as in the held run, corrections at the tenth cycle -14.22
       / +9.90 ps at slow and -14.98 / +17.99 at fast (CI run of commit d2b7898), -16.10 /
       +12.21 at tt (the two-run form at every corner, commit fc65d82); schematic
   * - R11
     - A counter clocked by FB switches during the detector's decision
     - Pattern-dependent bias and fref/2^k spurs from the shared supply
     - serious
     - CNT has its own TSPC stage and kit buffer, running only while CNTEN is high; CNTEN low in
       lock (``ip/div15_tspc.sp``, ``ip/levels/pll_analog.sp``)
     - ``pfd`` bench with FB's real loads; spur bench in lock state
     - partly shown: CNTEN comes from the logic (``rtl/band_search.sv``: high exactly while a
       search is busy, ``tb_band_search``) and stays low in the ``loop`` bench (CI run of
       commit a91d070) and in lock in the logic bench's freq_ramp (model); the spur bench is not built yet
       (``spur_bench``)
   * - S1
     - A band walk in the settling gear cannot settle within the cold-start time
     - From half a band plus one count off, five codes left take ~7,000 cycles (70 us) against
       20 us
     - serious
     - After each walk step move the integral by the learned width of that transition, restart
       the divider, run the acquisition gear before shifting down (``rtl/sequencer.sv``)
     - Model: cold start with the target swept across a whole band, worst lock time printed
     - shown: a walk moves the band by one and the integral by WIDTH and pulses the acquisition
       gear; it no longer restarts the divider, which threw the phase removed so far away
       (docs/notes/logic-walk-keeps-phase.md; ``tb_sequencer``); cold_lock 40.5 / 46.3 / 40.5 us
       with the target swept across a whole band (``model`` bench, CI run of commit a91d070;
       model)
   * - S2
     - Enabling the output buffer after lock can knock the loop out of lock
     - 1 fF at EN is ~6.5 fine codes, ~3 ps a cycle, more than the tracking gear corrects
     - serious
     - outbuf's first stages on TP/TN stay powered and biased whatever EN is; EN gates only
       the later stages (``ip/outbuf.sp``)
     - Project row cin_step (``buf`` bench, every corner): at most 15 aF a side; the model is
       to run the measured step in lock
     - shown: 0.95 / 2.35 / 0.49 aF a side at tt / slow / fast (CI run of commit 1716903,
       schematic); in the model the measured step (+577 / -1227 / +460 Hz) applied in lock drops
       no LOCK (project row en_step_lock; ``model`` bench, CI run of commit a91d070; model)
   * - S3
     - Divider restart can start FB half a reference cycle from its lock point
     - A restart released on REF's falling edge puts FB ~5 ns off, at the detector's unstable
       point
     - serious
     - div15_tspc's preset puts FB's first rise 8 CK2 periods (5.33 ns) after RSTB's release
       on a CK2 edge; the sequencer releases RSTB on a REFB edge and a kit flip-flop on CK2 in
       pll_analog retimes it
     - div bench prints first_fb_ck2 (``tools/ngrun CORNER benches/div.sp RUNDIR``); model
       with the measured release phase
     - partly shown: first_fb_ck2 = 8 at tt, slow and fast (div bench by hand, schematic, not in
       CI); in a loop pre-run RSTB rose at 4.10 ns, the retimed RSTB at 4.62 ns and FB at
       9.98 ns, 8.04 CK2 periods later (tt, schematic, deck not kept; docs/notes/loop-wake-writes.md);
       the model bench measures the release (8 CK2 periods at every corner, RSTB's delay with the
       retiming flip-flop's setup) and the model's cold starts lock from it (CI run of commit
       a91d070; model)
   * - L1
     - The detector remembers its last decision, and the DCO drifts in the loop run
     - Flip point about -1 ps after EARLY, about -10 ps after LATE; drift ~-0.7 MHz/us at
       fixed codes
     - serious
     - Detector: the always-on device between the input pair's drains (N1), and ON and OP
       each into one inverter ahead of a NOR latch, so the StrongARM sees the same load
       whatever the latch holds (the NAND latch's state-dependent load left 3 ps);
       ``ip/bbpd_sa.sp``, docs/notes/pfd-memory.md. Loop bench: VBN preset from two short
       pre-runs, the bank's plates and the codes preset (docs/notes/loop-bank-start.md)
     - ``pfd`` bench, project rows pfd_hysteresis (within +-1 ps, every sample, every corner)
       and pfd_decision; ``loop`` bench prints its in-loop flip points and its drift at fixed
       codes; model_err_pct when the model is built
     - shown: hysteresis -0.08 to 0.07 ps over 30 samples at each corner; in the tt loop 0.14 ps
       (flip points 3.05 and 3.19 ps); drift at fixed codes -1.13 MHz/us with the preset (CI
       run of commit 1716903, schematic); model agreement open (``pll:spec:model_agreement``)
   * - L2
     - The coarse bank's off-state bias overstresses its switches
     - A and B lifted ~0.42 V above VDD: 1.6 to 1.7 V gate to drain against the kit's 1.65 V;
       a junction forward-biased ~0.4 V
     - serious
     - Off plates held at mid-supply (VM, one divider a bank) through a long transmission gate
       each, whose NMOS and PMOS return what the other rectifies (``ip/dco_cbank.sp``,
       docs/notes/dco-cbank-offbias.md); off Q, LSB and overlap re-measured
     - ``dco`` bench, project rows bank_stress (<= 1.32 V) and junction_fwd (<= 0.3 V) at every
       corner
     - shown: bank_stress 1.240 / 1.186 / 1.303 V, junction_fwd 0.038 / 0.032 / 0.043 V, off
       unit Q 49 / 80 / 30 at tt / slow / fast (CI run of commit 1716903, schematic); at fast the
       stress is VDD (1.26 V) across an on switch's gate plus a 43 mV plate dip. Open from the
       fix: VM recovers over ~70 ns after a code step, ~2 fine codes meanwhile (the note)
   * - L3
     - CI's time ran out
     - A clean-clone CI took 129 minutes against 120; the pfd bench's 90 samples ~6.3 CPU-hours
     - serious
     - pfd bench restarts each bisection step from saved states (26 to 31 s of CPU a sample,
       the same 30 samples a corner); loop bench of 74 cycles with its pre-runs side by side
       and KLU; CI prints its elapsed time and each bench's CPU (``tools/benchtime``)
     - ``.ci/run``: at most 60 minutes and 3 CPU-hours on 8 cores, no bench run over 30 minutes
     - shown: CI run of commit 1716903 26.9 min, 1.21 CPU-hours, the loop 20.8 min; earlier
       runs in docs/notes/ci-time.md
   * - L4
     - Netlists read as lab notebooks
     - Headers of 20 to 50 lines of run figures, superseded sizes and run folders; files say
       which later piece of work builds a part, not what is built
     - minor
     - A title line, the topology where not obvious, each device with its reason; figures moved
       to the README and notes with their commands; each file says what is built and what is not
       yet
     - Reading, at the next review
     - built (with N4)
   * - L5
     - The README's main command fails on a fresh machine
     - ``make`` exits 2 while model_agreement has no figure
     - minor
     - Give the model's figure, so that ``make`` exits 0 when the loop locks; the model is not
       built yet
     - ``make`` on a fresh clone exits 0
     - open (``pll:spec:model_agreement``)
   * - L6
     - The DCO's start-up margin is asserted, not simulated
     - R5 wants a loop gain >= 2.5 at slow; the netlist estimates ~6 at tt by hand
     - minor
     - The dco bench simulates the start-up loop gain at every corner
     - Project row dco_startup_gain >= 2.5 at every corner: -Re(Y_core)/Re(Y_rest) at the
       oscillation frequency, from .op and .ac, least of the range's two ends
     - shown: 5.60 / 4.13 / 6.32 at tt / slow / fast (CI run of commit 1716903, schematic)
   * - L7
     - A band search started before the DCO settles picks the wrong band
     - The start-up kick on VBN is -0.15% (~1.4 bands), decaying with ~0.8 us; the MSB
       decisions count it
     - serious
     - The sequencer waits SETTLE cycles after enable before searching (``rtl/sequencer.sv``),
       768 at reset: five of VBN's time constants at slow need 632
       (docs/notes/logic-bias-settle.md)
     - Logic bench cold-start case with the measured settling; model.lock_us with it; project
       row bias_settle (``dco`` bench, every corner: five time constants in reference cycles
       <= 768)
     - partly shown: bias_settle 502 / 632 / 419 cycles at tt / slow / fast (VBN's time constant
       1.00 / 1.26 / 0.84 us; ``signoff sim signoff/pll.toml dco --corner CORNER``, schematic);
       ``tb_sequencer`` waits exactly SETTLE cycles; the model carries the measured kick and
       time constant, its cold starts lock at every corner and the logic bench's settle_l7
       picks the same band with and without them (CI run of commit a91d070; model)
   * - N1
     - Every EARLY decision is a stalled StrongARM, held by the SR latch's memory
     - 16 ps early OP sits at 0.40 V and ON at 1.19 V until precharge; 7.0 to 7.5 ps of
       hysteresis on the bench
     - serious
     - As L1: the always-on device between the input pair's drains (Montanaro et al., IEEE JSSC
       1996; Nikolic et al., IEEE JSSC 2000), sized so that offset and kickback stay within
       their rows
     - As L1: pfd_hysteresis and pfd_decision at every corner (the StrongARM's own outputs at
       their rails in both directions, 0.125 ps and 5 ps past the flip point); the loop bench
       counts its stalled decisions
     - shown: longest decision 475 / 697 / 341 ps against capture windows of 4.8 to 4.9 ns,
       every sample at each corner; no stalled decision in the tt loop (CI run of commit
       1716903, schematic)
   * - N2
     - lock_typical is read while the loop is still settling
     - The 40-cycle hold window (cycles 35 to 74) lies on the return from a -16.2 ps overshoot
     - serious
     - The loop bench decides settling from the waveform (loop.settle_cycles) and holds after
       it
     - ``loop`` bench at tt: settle_cycles and the hold window after it (docs/notes/
       loop-hold-window.md)
     - shown: from 19.0 ps, settled after 7 cycles; hold window cycles 7 to 46, 12.46 ps,
       +15.0 ppm (CI run of commit a91d070, schematic; Kp 3 codes)
   * - N3
     - The plan's acquisition time is a third of what its gains give
     - Up to 652 reference cycles (6.5 us) from 0.7 ns and half a band, against ~2 us planned
     - minor
     - Architecture corrected (architecture, "Loop": up to ~6.5 us); the model is to carry it
     - Model: model.lock_us over the swept targets and release phases, worst acquisition time
       printed
     - shown: the worst cold start's acquisition, FB's first edge after the restart to lock,
       13.7 / 19.5 / 13.6 us from 1.52 / 1.55 / 1.29 ns (the restart leaves more than the
       plan's 0.7 ns), within cold_lock 40.5 / 46.3 / 40.5 us (``model`` bench, CI run of commit
       a91d070; model)
   * - N4
     - L4 is not done
     - Files still named pieces of work; headers carried run figures and design-run names
     - minor
     - As L4
     - Reading, at the next review
     - built (with L4)
   * - N5
     - The README reads as a run log
     - CI times of five commits, pre-run internals and superseded figures before the results
     - minor
     - README as a short user guide: what the IP is, its diagram, results table with each
       figure's run and view, the commands; CI history in docs/notes/ci-time.md
     - Reading, with the datasheet
     - built (the datasheet is not built yet, ``datasheet``)
   * - N6
     - The detector bench does not reproduce the detector in the loop
     - In-loop flip points centred near -5 ps, the bench's near +0.5 ps; the bench reads 1.2 ns
       after FB, the loop ~5 ns
     - serious
     - The pfd bench drives the detector as the loop does: REF through refbuf from the loop's
       source, FB from div15_tspc on CK2 from div2_cml driven with the tank's swing, capture
       flip-flops on REFB
     - The loop's in-loop flip points against the pfd bench's nominal tt ones, within 1 ps
     - shown: loop 2.90 / 2.79 ps (after LATE / EARLY, CI run of commit a91d070; 39 and 12
       decisions), bench 2.92 / 2.87 ps (``signoff sim signoff/pll.toml pfd --corner tt
       --samples 0``, the detector's circuit unchanged since commit 1716903): within 0.08 ps; the
       run of commit 3731353 gave 3.03 / 3.60 ps; the
       run of commit 1716903 gave 3.05 / 3.19 ps, once the loop's level carried the detector's
       wire loads (docs/notes/pfd-loop-wire-loads.md); schematic
   * - N7
     - CI would end at three to four times its CPU budget
     - From 1.42 CPU-hours, the plan's additions reach 9 to 12 CPU-hours
     - serious
     - A ledger in architecture, "Sign-off and CI": each bench's CPU allowance, fault reruns
       included, 10,500 s in all
     - CI prints each bench's CPU (``tools/benchtime``) against its line; figures: README,
       "Results"
     - partly shown: the CI run of commit a91d070 printed 25.6 min and 1.34 CPU-hours: pfd
       1,979 s (allowance 2,400), loop 1,281 s (1,800), model with its fault's reruns 638 s
       (450 + 450), dco 492 s (800), buf 92 s (100), the logic bench, its fault and the rest 42 s
       (100 + 100 for the logic); the benches not built yet have no figure
   * - N8
     - Drawing the banks pushes the tt loop past 30 minutes with nothing in its place
     - The extracted coarse bank makes the loop 2.2 to 2.5 times dearer: 34 to 40 minutes
       (with the off-state bias of L2 the drawn bank has 1,017 devices, not 635)
     - serious
     - The two-run form at all three corners (a held-code run, ten transistor cycles from +20 and
       -20 ps, the settling run with a behavioural oscillator and dividers fitted at the corner:
       benches/loop.py, benches/settle.py); CI runs it at slow and fast, where three whole loops
       took CI to 3.05 CPU-hours (commit 1006aad), and tt moves to it once the banks are extracted
     - Two-run figures at tt beside the whole loop's
     - partly shown: hold_err_ps in the two-run form against the whole loop 7.87 / 9.87 ps at tt,
       5.21 / 5.69 at slow, 8.52 / 10.13 at fast (README, "The closed loop at every corner"; runs
       of commits fc65d82, d2b7898 and 1006aad); the settling run's flip points at slow sit
       0.6 to 0.8 ps above the whole loop's (its FB source); tt's move waits for the extraction
       (``extracted_banks``)
   * - N9
     - The drawn coarse bank can't pass LVS against its schematic
     - ``ip/dco_cbank.sp`` merges each bit: 14 plate nets against the drawn bank's 254
     - serious
     - dco_cbank rewritten as the 127 unit cells and 16 dummies that are drawn, each an instance
       (dco_cbank_unit: two cap_cmim and one switch), each bit's units on its two plate lines with
       the bit's bias once at the group's end, as the layout wires them (N22)
     - The banks configuration's LVS match (``signoff/banks.toml``)
     - shown: ``signoff run signoff/banks.toml`` (commit 2911b61): LVS matches dco_cbank, 461
       devices and 11 ports, and dco_fbank, 64 devices and 36 ports, as drawn by layout/banks.py
       (the schematic's wire loads and dummies gone, its fixed cells and VM capacitor as the drawn
       cells)
   * - N10
     - Model agreement at a two-run corner can't fail on the detector or its latency
     - From +20 ps ten cycles are all LATE: a cycle more of latency moves the trajectory <= 1.64
       ps
     - serious
     - The model compared with the settling run through settling and the limit cycle as well as
       with the ten cycles, the largest printed; its parameters from the loop bench's own dco fit
       and the model bench's dco_step, pfd and divider runs in the same bench, never from a
       compared run (benches/loop.py, ModelRuns)
     - The model's own tests: the measure fails with the DCO gain off by 2 and the latency off
       by a cycle
     - shown: model_tests compare_self (tt law, +18 ps): gain x2 107 %, code lag a period longer
       76 % (settle form); gain x2 84 and 100 % (ten-cycle form); ``make model-test`` in the CI
       run of commit d2b7898
   * - N11
     - The suggested circuit fault for a model row stops being caught once the banks are drawn
     - Once the banks' layout key is set every bench simulates the extraction, so a patch to
       ``ip/dco_cbank.sp`` moves nothing
     - serious
     - Aim the fault at a block that stays schematic (the bias mirror or a divider)
     - The fault entry stays caught after the banks' layout lands
     - shown: the fault ``bias_filter_former_r`` (bias_mirror keeps its former 132 kOhm filter
       resistor in the quiet bias, VBN's time constant ~24 us) moves cold_lock to 66.5 / 92.7 /
       47.1 us at tt / slow / fast on a patched copy by hand; ``signoff run`` runs it as a
       [[fault]] (CI run of commit f6a658e); with the width learn before LOCK its reruns give
       45.9 / 74.2 / 53.4 us, caught at slow (CI run of commit 9ae4356). Its forerunner ``bias_filter_r20`` (the resistor
       twenty times too long, caught in the CI run of commit a91d070) stopped moving cold_lock
       once the quiet bias made the resistor a small part of the filter, and was dropped
   * - N12
     - VBN's noise throws the tracking gear out of lock
     - bias_mirror's RC (132 kOhm, 6 to 8 pF) left ~29 uV rms on VBN; through the DCO's pushing
       (-2.55 MHz/mV at tt) 60 to 90 kHz rms of frequency noise against the tracking gear's 25
       kHz proportional step; the model's tracking gear lost lock, and VBN alone gave ~1.9 ps
     - serious
     - A quiet bias: the mirror unit 16/4 um (same W/L, 1/16 of the diode's flicker) for the
       diode, the DCO tail and div2_cml's tails, a 170-unit MOS capacitor, a 0.38 kOhm filter
       resistor (the diode's 1/gm the rest): ~190 pF on VBN at a ~1 us time constant, so
       bias_settle stays met; VBN 6.4 uV rms at tt (docs/notes/bias-quiet-vbn.md). VBN's noise
       (the bias's devices and IREF's stated 1.5 pA/rtHz) is a source of the model's noise run
       through the measured pushing. The tracking gear's gains (GAIN_TRK 0x0909) and its run
       limit (RUN_TRK 384, 1.5 times the longest run in lock with noise) come from the noise run
       (docs/notes/model-noise-gains.md)
     - Project row ``vbn_lock`` (model.vbn_lock_drops, 50 us of tracking with VBN's noise), and
       the rows jtf_bandwidth, jtf_peaking and jitter with VBN among the sources (``model`` bench)
     - shown: vbn_lock_drops 0 / 0 / 0 at tt / slow / fast, the phase error's standard deviation
       0.21 / 0.16 / 0.41 ps; with every source, no LOCK drop, jitter 0.372 ps at tt (VBN 0.185,
       IREF 0.145 ps of it), jtf 3.97 / 2.82 / 5.32 MHz and 0.47 / 0.74 / 0.36 dB (model, on the
       schematic blocks' noise; CI run of commit f6a658e)
   * - N13
     - The logic can't hold a target in a 4-code overlap
     - With the clamps at [3, 29] the middle of a 4-code overlap is pinned in both bands; the band walks back and forth
     - serious
     - Three attempts, none enough (docs/notes/logic-overlap-min.md): clamps [1, 31] (reverted: a no-man's land left 16 to 32 of 136 slow cold starts unlocked), a drift step only where it lands inside the re-arm window (kept), the pin count kept within a code of the clamp in acquisition (kept). The restart's 1.3 ns slew pins the integral at code 2's clamp and the walk lands 14.5 codes off (WIDTH 13.5 against this law's band step of 28)
     - The logic bench's case overlap_min passes and leaves the list of misses
     - open (``logic_miss:overlap_min``); the drawn banks' least overlap over every carry read is
       10.8 codes (banks bench at the crossing ss_lv_cold, extracted)
   * - N14
     - The model can't start where the transistor loop starts
     - A 4 % error in the fit's band step is ~120 kHz at the start, ~18 % apart at cycle 8
     - serious
     - The model starts at the frequency a held-code run of the same deck measures at the exact
       start codes at the first decision (the whole loop's third pre-run, the two-run form's held
       run); the law gives only the code steps, and its own error there is printed
       (``*_law_start_err_khz``)
     - model_err_pct at every corner with the start-frequency error printed
     - shown: law error -76 kHz and model_err_pct 11.63 at tt (whole loop; the slew 2.02 against
       1.81 ps a cycle, where N14 had 2.1 against 1.53), +2,143 kHz and 10.63 at slow, +1,315 kHz
       and 7.25 at fast (two-run form; ``loop`` bench, CI run of commit d2b7898,
       schematic). Against the whole loops at slow and fast (``make loop-whole``, CI run of
       commit 1006aad) 37.83 and 14.69 %, slow's from the deck's start drift (N21). On the
       127-cell bank with the decks started at their steady state: law error -699 / +2,512 kHz and
       model_err_pct 18.34 at tt (whole loop) and 12.22 at slow (``LOOP_FORM=whole``; the slew
       within 0.3 %); 12.92 and 10.34 at slow and fast in the two-run form (``loop`` bench, commit
       80ef514, schematic)
   * - N15
     - A band step in lock disturbs the DCO for 70 to 100 ns, and the model leaves it out
     - The coarse bank's off plates recover over 70 to 100 ns, about two fine codes off
     - serious
     - The model bench measures the transient after CB 64 -> 63 against CB 63 held (tasks dco_cbrec, dco_cbrec_hold: A -5.0 / -15.3 / -2.3 fine codes, tau 187 / 98 / 164 ns at tt / slow / fast; docs/notes/dco-cbank-recovery.md) and the model adds n_off A exp(-t / tau) at each applied CB change; the logic bench runs a drift ramp across the MSB on every law (temp_ramp_msb). A stiffer VM was tried and reverted (docs/notes/logic-msb-drift-step.md)
     - Logic bench (model, on tests/cases/model): LOCK held at every drift step; each within 20 ps except the two MSB steps at slow, 23.1 and 42.8 ps (the listed miss temp_ramp_msb_slow); cold_lock 45.8 / 52.9 / 43.7 us with the transient (pll_model on the same laws)
     - open (``logic_miss:temp_ramp_msb_slow``): the MSB step at slow
   * - N16
     - The power row leaves out the logic
     - 7.91 mW holds the analog blocks and kit cells only
     - minor
     - The flow reports the logic's power with a locked run's activity; not built yet
     - The datasheet's power table
     - open (``logic_flow``, ``datasheet``)
   * - N17
     - Files open with specifications
     - rtl/sequencer.sv, benches/model.py and ip/bbpd_sa.sp open with long rules
     - minor
     - Move them into the datasheet; not done yet
     - Reading, with the datasheet
     - open (``datasheet``)
   * - N18
     - The first drift step at slow and fast loses lock
     - WIDTH resets to 13.5 codes, the tt band step; slow and fast differ (18.5, 9.7)
     - serious
     - The sequencer learns WIDTH before LOCK first rises: at the first qualification it steps to the neighbour band towards the nearer end, acquires there, takes the width from the two settled integrals and steps back; a drift step only where it lands inside [6, 26] codes; each drift step's first 64 cycles in a step gear (GAIN_STEP, Kp 3, Ki 1/8) that absorbs a width a few codes off (docs/notes/logic-width-learn.md). Where the neighbour can't hold the target (slow, the hand start's mid-band target) WIDTH keeps 13.5 and the step gear carries the first step
     - Logic bench (model, on the measured laws of tests/cases/model with the bank's recovery, commit 2afd8b3): every drift step of temp_ramp keeps LOCK, largest phase error tt 6.3 / 10.1 / 11.0 / 6.9 ps, slow 11.0 (WIDTH unlearned) / 6.0 / 4.9 / 4.9 / 4.4 / 4.9 ps, fast 5.6 / 6.7 / 6.3 / 6.8 / 6.8 ps; WIDTH learned before LOCK 12.94 codes at tt (law 12.97), 9.50 at fast (9.37), 9.38 for fast's mid-band target (temp_ramp_msb_fast); cold_lock 45.8 / 52.9 / 43.7 us (pll_model on the same laws)
     - handled
   * - N19
     - The CPU ledger does not survive the extracted banks
     - About 14,000 s against 10,800 with the banks extracted
     - serious
     - Re-based on the 127-cell bank before drawing (architecture, "Sign-off and CI": 9,300 s with
       the banks extracted): the buf bench drives outbuf from a source with the tank's swing,
       common mode and impedance (no banks); the pfd bench searches its flip points on the
       bisection's lattice from the StrongARM's decision time, each step stopped at the rails;
       the model bench's recovery pair and anchors shorter; the two-run form at every corner, tt's
       whole loop a make target; ``make signoff`` runs seven bench runs at once and each bench one
       ngspice process at a time, where over eight processes on eight cores had the kernel count
       ~1.5 times the CPU (docs/notes/ci-time.md)
     - Clean-clone CI of commit 117c3f2 (schematic): green, 33.5 min, 7,306 s (d54b46f: 13,321 s);
       loop 3,705 (line 2,800), model and its fault 1,615 (1,700), pfd 898 (1,200), dco 622
       (1,000), buf 21 (100), the rest 80 (250). The extracted banks are not drawn yet
     - partly shown: every line but the loop's (N26; ``ci:budget``); with the banks extracted,
       open (``extracted_banks``)
   * - N20
     - A point-by-point comparison through the limit cycle can fail a correct model
     - Two limit cycles a few cycles out of step differ by up to 42 % of the step
     - serious
     - Point by point only the slew, the first crossing and the first overshoot (against the step
       it answers); the limit cycle by its mean, rms, peak-to-peak and decision period, each within
       20 % (model/compare.h; README, "The model against the transistors")
     - The model against itself with its flip points moved stays near zero
     - shown: 0.00 % with either flip point moved by +-0.1 ps from +18 ps, while the gain x2
       and the lag a period longer fail (model_tests, CI run of commit d2b7898). ``make
       model-compare-sweep`` (121 starts from 15 to 21 ps): the overshoot at most 14.2 %; the
       limit cycle's peak-to-peak over three or four periods still passes 20 % in 39 of 3,025
       comparisons (23.5 % at most)
   * - N21
     - The transistor decks start away from their own steady state
     - At fixed codes the DCO drifted -1.6 / -2.35 / +3.1 MHz/us at the first decision (CI of
       9fb4ea4), decaying over 60 to 120 ns; on the 127-cell bank with the fit's window as presets
       -4.5 / -6.9 / -2.6 MHz/us
     - serious
     - Three causes, each taken off (docs/notes/dco-cbank-cells-start-drift.md): the tank started
       at its peak put ten times the steady current in the coil (its first cycle swung to 2.9 V),
       so the decks start it at the phase psi = atan(w Ls / Rs) past the peak, where the operating
       point's coil current is the oscillation's (pllsim.coil_phase); the bank's plates start from
       its steady state under the swing (pllsim.bank_steady, N27) less the start's kick that the
       pre-runs show (pllsim.bank_kick); VBN from the preset at which its own slope is zero,
       interpolated between two pre-runs in both forms (loop.vbn_preruns). The held-code run prints
       the drift at fixed codes from 20 to 45 ns as loop.start_drift_khz_us, a project row within
       +-300 kHz/us
     - ``signoff sim signoff/pll.toml loop`` (LOOP_FORM=two-run, tt / slow / fast, schematic): start
       drift +53 / -12 / -218 kHz/us; the CI form: see the README ("The closed loop at every
       corner")
     - shown
   * - N22
     - The extracted coarse bank is four times the DCO level's devices
     - 127 cells of eight PSP devices are 1,016 against the merged schematic's 57
     - serious
     - One switch a unit (dco_cbank_unit: two cap_cmim and the NMOS switch); each bit's pull-down,
       two transmission gates and CB inverter once at its group's end (dco_cbank_bias, the kit's
       m = 2^k of the unit's sizes), on two plate lines a bit whose wire load (0.4 fF a unit and a
       2 um stub) is counted; 16 dummy cells; VM from 2 x 7.1 kOhm and 1 pF of cap_cmim. 176 PSP
       devices in the bank. The dco bench takes 50 steps a 3 GHz cycle (known-here's rule for
       frequency, as the loop decks), against 65
     - dco bench at tt, slow and fast (schematic), beside the merged bank's on the same machine at
       the same time: 695 against 595 s of CPU (1.17 times); fmin 2.840 / 2.829 / 2.844 GHz, fmax
       3.178 / 3.248 / 3.125 GHz, overlap 17.6 / 12.8 / 22.1 codes (merged 17.9 / 13.2 / 22.4),
       bank_stress 1.238 / 1.183 / 1.289 V, junction_fwd 0.028 / 0.024 / 0.029 V, unit Q on 57.7 /
       31.5 / 92.2 and off 52.8 / 86.2 / 32.7 (architecture: >= 30)
     - shown
   * - N24
     - The die's saving leaves out the bias
     - The banks moved under the coil are ~19,000 um2; outside it the bias mirror carries ~11,000
       um2 of MOS capacitance and the DCO's tail ~8,000 um2 of gate
     - serious for the product's claim
     - The area counted whole in the README ("Area, counted whole"): the banks' drawn cells on
       their pitch outside the coil against every block's device area outside it
       (tools/ip_area, from the schematics); the VBN capacitance named as the next block for
       under the coil by the same rules
     - README table (commit 2911b61): the same cells outside the coil about 19,400 um2 (drawn);
       bias_mirror 10,945, dco_core 8,452, div2_cml 1,670, the rest 179 um2 of device area: the
       banks under the coil save about half of the analog area
     - shown
   * - N28
     - The checker's direction rule, as first planned, fails the plan's own floorplan
     - VM, the bit lines and plate trees must run along the ring, parallel to the coil current
     - minor
     - The checker holds the specification's rules as N28 words them: wide metal (the opening by
       2.0 um) within 7 x 7 um, runs of TP and TN inside the footprint perpendicular to the
       nearest side's current, every net a tree (a via cluster one joint); thin trunks may run
       along the ring (docs/notes/layout-checker.md)
     - ``make checker-test``: 23 cases, among them ring_vm (a VM trunk along the ring beside its
       VSS return) passing, bent_finger, tangential_finger and closed_vss failing; ``make
       layout-check`` passes the drawn banks; the layout fault (a spine closed into a ring,
       ``signoff/banks.toml``) is caught by it
     - shown
   * - N26
     - The ledger's loop and model lines can't hold as first re-based
     - The loop ~4,300 s against 2,200 and the model's six runs ~2,900 against 1,900 on the
       127-cell bank
     - serious
     - Model line 1,700: the recovery pair 40 ns at tmax 8 ps and the anchors 10.5 ns; no honest
       slip in bias_mirror moved a row held at tt alone (jitter), so the fault stays on cold_lock
       and reruns all three corners (docs/notes/model-bench-cpu.md). Loop line 2,800: three
       attempts (docs/notes/loop-corners-ci.md): a 45 ns held-code run with FB's edges past it from
       the DCO's phase (within 0.08 ps over ten cycles, ~160 s a corner less) moved the settling
       run's start frequency by kHz and slow's model_agreement onto a 25.4 % spike of the limit
       cycle's window (10.0 and 13.0 % at -1 and +1 kHz), so it was taken back; looser Newton
       tolerances gave no fewer iterations; a restart of the ten-cycle runs at the first decision
       would save at most 6 % (ngspice's snapshot holds neither the logic's registers nor, with
       the kit's OSDI devices, a working resume)
     - Clean-clone CI of commit 117c3f2 (schematic): model and its fault's rerun 1,615 s in 6
       runs, the loop 3,705 s in 3 runs (20.9 min the longest), the two-run form's figures the same
       to the last digit as before the cuts (hold_err 9.19 / 5.69 / 7.38 ps, model_err 16.71 /
       12.92 / 10.34 %)
     - partly shown: the model's line met, the loop's missed (``ci:budget``,
       ``finding:lc_mean_window``)
   * - N27
     - The start-state rule can't be reached by presets
     - With the plates preset at the oscillation's mean the tt deck still drifted -2 MHz/us;
       0.3 MHz/us needs them within ~1 mV
     - serious
     - A plate's settling through its transmission gates and its off Q are one trade: Q_off is
       about w tau C_p / C_m for a plate of parasitic C_p behind C_m, so the ~4 ns a 20 ns lead-in
       needs would take the off Q from 53 (tau ~16 ns) to ~13 at tt by that relation (gates three
       times stronger measured 7.9 against 46), under the architecture's 30. So the bias settles as fast as the off Q allows (VM stiff and linear:
       2 x 7.1 kOhm and 1 pF of cap_cmim, 0.1 mW; the plates ~15 to 17 ns), and the decks start at
       the bank's steady state, found once a fit by one off unit under the fit's swing
       (bank_steady, 400 ns, ~10 s of CPU), less the start's kick measured by bit in the pre-runs
       (bank_kick, no extra run)
     - The held-code run at tt (two-run form, schematic): VM and bit 6's plates within 0.5 / 0.5 /
       1.1 mV of their settled values over the first 10 ns and 0.06 mV from 40 ns on; from the fit's
       window as presets (the dco level, VBN held) the plates were still 7 to 12 mV off at 17.5 ns.
       The start drift printed at every corner (N21)
     - shown
   * - N29
     - A bit's shared bias of unit size would slow the plates' recovery 64 times
     - One unit-sized device on bit 6's 64 plates stretches the recovery to ~0.6 us
     - serious
     - Each bit's bias devices are the kit's m = 2^k of the unit's, so every plate sees the unit's
       bias; the plate lines' load is counted in the off capacitance and the range (N22)
     - Model bench (dco_cbrec, CB 64 to 63, schematic, ``make model-cases``): A -0.96 / -3.09 /
       -0.20 MHz and tau 42.6 / 30.0 / 59.1 ns on the 127-cell bank against -1.02 / -2.80 / -0.53
       MHz and 187 / 98 / 164 ns on the merged one: the recovery is three to four times faster
     - shown
   * - I47
     - The drawn coarse bank's carries left gaps
     - ss_lv_cold, carry 31/32: -0.56 codes (extracted)
     - serious
     - Each bit's plate lines drawn for equal load a unit
     - Banks bench: every carry, four corners
     - shown: least 10.8 codes (CI of 0949b5e, extracted)
   * - I48
     - The documents gave the drawn product's range and lock as met
     - The DCO level on the drawn banks at CB 0, FT 0: 2.922 / 2.956 / 2.889 GHz at tt / slow /
       fast, no code at 3.0 GHz (by hand on commit 8a339b6's drawing, extracted)
     - serious
     - The README (summary, Results, "The banks under the coil") and
       ``finding:banks_extracted_range`` say that dco_fmax fails on the drawn banks and that the
       PLL does not reach 3.0 GHz or lock on them; the range's re-centring is not built
     - The DCO-level deck on the extracted banks (by hand, not committed); the loop on the
       extraction, not built
     - open (``finding:banks_extracted_range``)
   * - I52
     - The coarse bank's bias blocks broke the kit's rule LU.b
     - Two parts of N+ Activ over 20 um from a substrate tie: the far ends of bits 6 and 5's NMOS
       rows, 22.6 and 20.6 um (by hand on commit 3db6059's drawing)
     - serious
     - A second p+ tie at the far end of every bias block's NMOS row
     - The kit's deck in the banks configuration's DRC, which judges each piece of N+ Activ as a
       whole; every part of it by a KLayout measurement by hand (not committed)
     - partly shown: the kit's deck passes; every part within 11.87 um of a tie (by hand)
