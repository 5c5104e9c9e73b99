# outbuf: the duty-balance pair latched at slow

Symptom: at slow CLK1 did not toggle (buf bench, stand-in source): A2 swung 0-0.61 V and B2
0.51-1.14 V, i.e. the cross-coupled pair between the two phases had latched.

Cause: the cross-coupled inverters were 0.6 of S2, and S1's output only swung 0.23-0.89 V at
slow (ss, 125 C, 1.14 V), so S2 could not overturn the pair once extra gates loaded A2/B2.

Fix: cross-coupled pair 0.6/1.0 um (~0.4 of S2) and S1 1.0/1.7 um (was 0.8/1.4). CLK1 duty
49.4% tt, 49.9% slow, 49.2% fast (schematic, buf bench with the 3 GHz stand-in source, a deck not kept); the input
capacitance rose from 5.66 to 6.07 fF a side at tt.
