* refbuf: reference buffer, 100 MHz clock in, crossing-aligned REF/REFB out
* Ports: REFIN REF REFB VDD VSS
* Two input inverters sharpen the source's edges; node X feeds an inverter (REF path) and an
* always-on transmission gate of about one inverter's delay (REFB path); weak cross-coupled
* inverters between A1 and B1 align the two crossings; equal final drivers give REF (REFIN's
* polarity) and REFB. REFB also clocks the logic (two sg13g2_dfrbp_1 and one sg13g2_buf_4), so
* REF carries a replica of that gate load. P:N = 2:1 throughout for equal rise and fall.
* Power: ~0.15 pF switched at 100 MHz, ~20 uW plus the first inverter's crowbar (budget 0.2 mW).

.subckt refbuf REFIN REF REFB VDD VSS
* --- input inverters: N1 is small so the 50 ohm source sees ~1.5 fF; N2 sharpens toward X
XN1 N1 REFIN VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u   $ small input load on the 50 ohm source
XP1 N1 REFIN VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u     $ P:N 2:1, switching point ~VDD/2
XN2 X N1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ fan-out 3 from N1, drives Ia + TG (~9 fF)
XP2 X N1 VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u         $ P:N 2:1
* --- split: inverter to A1 (REF path), transmission gate to B1 (REFB path)
XNA A1 X VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ drives the 12 um final gate at fan-out ~3; same size as the TG
XPA A1 X VDD VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u         $ P:N 2:1
XNT X VDD B1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1 as=0.51p ad=0.51p ps=3.68u pd=3.68u       $ always-on TG, Ron ~ one inverter's, delay-matches XNA/XPA
XPT X VSS B1 VDD sg13_lv_pmos w=3u l=0.13u ng=2 as=1.02p ad=0.57p ps=7.36u pd=3.76u         $ PMOS half of the TG, passes the high level
* --- crossing aligner: weak cross-coupled inverters A1 <-> B1 (1/3 of the path devices)
XNCA B1 A1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ weak: pulls B1 toward not(A1), aligns crossings
XPCA B1 A1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ P:N 2:1
XNCB A1 B1 VSS VSS sg13_lv_nmos w=0.6u l=0.13u ng=1 as=0.204p ad=0.204p ps=1.88u pd=1.88u  $ the mirror half, same size
XPCB A1 B1 VDD VDD sg13_lv_pmos w=1.2u l=0.13u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u  $ P:N 2:1
* --- final drivers: ~35 fF a side (detector's first data inverter 6 fF, logic clock 8 fF or its
*     dummy, wire 3-5 fF, own drain ~10 fF) -> N 4 um (~1.6 mA)
XNF REF A1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u       $ 20-80% edge <= 60 ps at slow into ~35 fF
XPF REF A1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u      $ P:N 2:1
XNFB REFB B1 VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u     $ same as XNF: the pair is symmetric
XPFB REFB B1 VDD VDD sg13_lv_pmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u     $ P:N 2:1, as XPF
* --- dummy gate load on REF: replica of the logic clock load on REFB
*     (2 x dfrbp_1 CLK inverter N 0.74/P 1.12 um + buf_4 A N 0.74/P 1.68 um = N 2.22 / P 3.92 um)
XDUMN VSS REF VSS VSS sg13_lv_nmos w=2.22u l=0.13u ng=2 as=0.7548p ad=0.4218p ps=5.8u pd=2.98u $ replica of the logic's nmos gate load
XDUMP VDD REF VDD VDD sg13_lv_pmos w=3.92u l=0.13u ng=4 as=1.039p ad=0.7448p ps=8u pd=5.44u   $ replica of the logic's pmos gate load
* --- estimated wire loads inside the cell
Cw_X X VSS 1f       $ estimated wire load: 5 um of Metal1
Cw_A1 A1 VSS 1f     $ estimated wire load: 5 um of Metal1
Cw_B1 B1 VSS 1f     $ estimated wire load: 5 um of Metal1
.ends refbuf
