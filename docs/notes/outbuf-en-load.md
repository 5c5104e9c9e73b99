# outbuf: EN moved the tank load by 37 aF at slow with the EN gates on S2

Symptom: cin_step_af (change of the fundamental input capacitance at TP/TN between EN = 1
and EN = 0) was 36.8 aF at slow, 2.6 aF at tt (schematic, buf bench with the 3 GHz stand-in source, a deck not kept), with the
NAND2/NOR2 EN gates loading S2's outputs directly.

Cause: the gates' input capacitance depends on EN (series stack node floating or not); the
change reaches the tank through S2's and S1's Miller capacitance, more at slow where S1's
swing is smaller (less saturated).

Fix: an always-on S3 inverter per phase between S2 and the EN gates. cin_step_af 1.1 aF tt,
2.0 aF slow, 0.8 aF fast (the same bench), at the floor of the measurement: the same deck with EN = 1 in both runs but a 6.1 ps instead of 6.667 ps step
in the second gives 1.9 aF. That is < 0.02 fine code (0.155 fF).
