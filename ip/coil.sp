* coil: differential 2.0 nH spiral of the DCO tank, Q = 11 at 3.0 GHz, as a pi model.
* Ports: TP TN (the two leads, folded outside-in so the banks join along the innermost turn)
*        VSS (substrate tie under the coil).
* Model per "Why On-Chip Inductors?" (coil-model slides: Ls by Greenhouse / self and mutual
* segments, Rs with skin depth, Cs from the underpass overlap, Cox/Csi/Rsi split over both ends).
* Plain L/R/C elements: the kit has no inductor model and the coil is never drawn (a model kept
* outside every drawn block, architecture.md "coil").
*
* Geometry (stated, not drawn): symmetric octagonal spiral on TopMetal2 (3.0 um Al), n = 2 turns,
*   width w = 14 um, spacing s = 3 um, outer diameter dout = 285 um, inner diameter
*   din = dout - 2(n w + (n-1) s) = 223 um, davg = 254 um, fill rho = (dout-din)/(dout+din) = 0.122.
*   One crossover per turn pair on TopMetal1 (2.0 um), TopVia2 2.8 um between them.
*   Inner footprint: octagon across flats 223 um, area 0.828 din^2 = 41,200 um^2. The banks
*   need ~160 cells at a 10 um pitch (7 x 7 um cells, 3 um gaps: 127 + dummies = 16,000 um^2)
*   plus the 32 fine units and the rake (~3,000 um^2): under half the footprint, so they sit in
*   a ring under and just inside the innermost turn (Zhang-Kinget, section III: least
*   degradation under the traces), the core at the bottom centre, the centre left empty.
*
* Ls, modified Wheeler (octagon K1 = 2.25, K2 = 3.55; a closed form fitted to Greenhouse sums):
*   L = K1 mu0 n^2 davg / (1 + K2 rho) = 2.25 * 1.257e-6 * 4 * 254e-6 / 1.433 = 2.00 nH.
* Rs: length l = n * 8 tan(22.5 deg) davg = 1683 um, + 60 um of leads and crossovers = 1743 um.
*   TopMetal2 sheet ~11 mOhm/sq (3 um Al, rho ~3.3e-8 Ohm m; approximate figure, to be checked
*   against the kit's process specification) -> Rdc = 11m * 1743/14 = 1.37 Ohm.
*   Skin depth at 3 GHz: delta = sqrt(rho / (pi f mu0)) = 1.67 um; teff = delta (1 - exp(-t/delta))
*   = 1.39 um (slides' one-sided form) -> Rs(3 GHz) = rho l / (w teff) = 2.95 Ohm (Q from Rs alone
*   12.8). Current crowding in the inner turn and the proximity effect add ~10%: Rs = 3.26 Ohm (x1.105), which with
*   the substrate loss below gives the specification's Q = 11 (run dco/coil_q, .ac of the coil alone).
* Cs: 2 overlaps of 14 x 14 um at 2.8 um of oxide (eps_r 4.1): 2 * 196 * 12.96 aF/um^2 = 5.1 fF.
* Cox: 0.5 l w eox/tox with TopMetal2 ~10 um above the substrate: 0.5 * 24,400 um^2 * 3.63 aF/um^2
*   = 44 fF at each end.
* Csi, Rsi: p-substrate taken as 20 Ohm cm with an effective depth of 20 um under each half of the
*   trace area (12,200 um^2): Rsi = 0.2 Ohm m * 20e-6 / 1.22e-8 m^2 = 330 Ohm,
*   Csi = eps_si A / 20 um = 11.7 * 8.854e-12 * 1.22e-8 / 20e-6 = 63 fF (Rsi Csi = rho eps_si).
*   (The rake of the banks acts as a patterned ground shield and lowers this loss; not credited.)
* Result (design run dco/coil_q: .ac of this coil alone, 1 A floating between TP and TN, VSS
*   grounded, Q = Im(Zdiff)/Re(Zdiff), model): Q = 10.98 at 3.0 GHz (10.34 at 2.8, 11.29 at 3.1 GHz),
*   Leff = Im(Zdiff)/w = 2.034 nH at 3.0 GHz (Ls plus Cs/Cox); benches/dco.sp fits with 2.034 nH.
.subckt coil TP TN VSS
Ls TP m 2.0n          $ modified Wheeler, 2 turns, davg 254 um (above)
Rs m TN 3.26          $ skin depth + ~10% crowding/proximity at 3 GHz (above)
Cs TP TN 5.1f         $ underpass overlap, 2 x 14 x 14 um at 2.8 um
CoxP TP sp 44f        $ 0.5 l w eox/tox, TopMetal2 ~10 um above the substrate
CoxN TN sn 44f
RsiP sp VSS 330       $ 20 Ohm cm over 12,200 um^2, 20 um effective depth
RsiN sn VSS 330
CsiP sp VSS 63f       $ eps_si A / 20 um
CsiN sn VSS 63f
.ends coil
