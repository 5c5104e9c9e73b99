* coil: differential 2.0 nH spiral of the DCO tank, Q = 11 at 3.0 GHz, as a pi model
* Ports: TP TN (the two leads, folded outside-in so the banks join along the innermost turn),
*        VSS (substrate tie under the coil).
* Plain L/R/C elements after "Why On-Chip Inductors?" (coil-model slides): the kit has no
* inductor model and the coil is never drawn (architecture, "Blocks, ports and budgets").
*
* Geometry (stated, not drawn): octagonal spiral on TopMetal2 (3.0 um Al), n = 2 turns,
*   w = 14 um, s = 3 um, dout = 285 um, din = 223 um, davg = 254 um, fill rho = 0.122; one
*   crossover on TopMetal1. Inner footprint ~41,200 um^2: the banks (~160 cells of 7 x 7 um at
*   a 10 um pitch, the 32 fine units and the rake, ~19,000 um^2) sit in a ring under and just
*   inside the innermost turn ("Design of Components and Circuits Underneath Integrated
*   Inductors", section III), the core at the bottom centre.
* Trace length l = n 8 tan(22.5 deg) davg + 60 um of leads = 1743 um; TopMetal2 ~11 mOhm/sq
*   (approximate, to be checked against the kit's process specification); skin depth at 3 GHz
*   1.67 um, teff 1.39 um.
* Substrate: 20 Ohm cm, effective depth 20 um under each half of the trace area (12,200 um^2).
* Rs sets Q: with the substrate loss, Q = 10.98 at 3.0 GHz and Leff = Im(Zdiff)/w = 2.034 nH
*   (model: .ac of this subcircuit alone, 1 A between TP and TN, VSS grounded).
.subckt coil TP TN VSS
Ls TP m 2.0n          $ modified Wheeler (octagon K1 2.25, K2 3.55): K1 mu0 n^2 davg / (1 + K2 rho)
Rs m TN 3.26          $ rho l / (w teff) = 2.95 Ohm at 3 GHz, x1.105 for crowding and proximity: Q = 11
Cs TP TN 5.1f         $ underpass overlap, 2 x 14 x 14 um at 2.8 um of oxide (eps_r 4.1)
CoxP TP sp 44f        $ 0.5 l w eox/tox, TopMetal2 ~10 um above the substrate (24,400 um^2)
CoxN TN sn 44f        $ as CoxP
RsiP sp VSS 330       $ 20 Ohm cm x 20 um / 12,200 um^2
RsiN sn VSS 330       $ as RsiP
CsiP sp VSS 63f       $ eps_si A / 20 um (Rsi Csi = rho eps_si)
CsiN sn VSS 63f       $ as CsiP
.ends coil
