# The DCO's ISF fit broke at slow: its kicks were placed for 3.0 GHz

**Symptom.** The clean-clone CI of commit 76b7fcf (the banks drawn; their schematics without
the estimated wire loads, which LVS refuses, and with the drawn fixed cells) failed: the model
bench at slow printed no model.params, "noise_dco failed: SimError: isf: 66 crossings for 26
kicks" (the fit wants 67), so cold_lock and the noise rows had no value at slow and the circuit
fault's row could not catch anything. With the ISF run's tail after the last kick lengthened from
1.6 to 2.4 ns the count passed, but the fit was broken: the tank's Fourier fit residual 21.7 %
(1.9 to 3.4 % at tt and fast), its DC term 12 % of its rms, and the pair's flicker coefficient
1.66e9 Hz^3 against 7.0e5 before, which the model refuses (over 1e9).

**Cause.** The ISF run places its kicks in time from a guessed period of 1 / 3.0 GHz: each kind's
kicks 4.383 guessed cycles apart, so that their phases step by 0.382 of a cycle (the golden
ratio) and cover the cycle evenly. Without the wire loads slow's CB 64 oscillates at 3.070 GHz
(3.017 GHz before): 4.485 of its own cycles, a step of 0.485, so each kind's eight kicks fell on
two phases and the Fourier fit of the ISF had nothing to stand on. Checked by runs of the model
bench at slow (`signoff sim signoff/pll.toml model --corner slow`, schematic): the former
schematics of both banks gave a sound fit (1.9 %, F 7.1e5 Hz^3) at 3.017 GHz; the new fine bank
with the former coarse bank too (2.6 %, 3.025 GHz); every variant with the new coarse bank failed
(20.9 to 24.5 %), with the fine bank on either model and at either length. Presetting the coarse
bank's off plates at their steady state (the loop decks' presets) did not help: the dco level's
drift at slow is -18 to -27 MHz/us with either coarse bank, so it was not the cause.

**Fix.** A free run of 3 ns with the ISF run's start measures the oscillator's period first
(noise_dco_probe, about 10 s of CPU), and the kicks are placed in that period; the tail after the
last kick stays 2.4 ns for margin on the crossings' count.
