# The relock and ramp cases on the 127-cell bank's law: 3.0 GHz high in its band

## What failed
After the coarse bank was rewritten as its 127 drawn cells ("The coarse bank as its drawn cells,
with a bias that settles fast"), `make model-cases` measured new laws (tests/cases/model/*.params)
and the logic bench on them (`signoff sim signoff/pll.toml logic --corner tt`) failed four cases
that had passed on the merged bank's laws:

| case | merged bank's law | 127-cell bank's law |
|---|---|---|
| lol_relock_tt | hand start band 65, code 18.16; +4 codes relocks in place (18.16 to 22.16) | band 63, code 21.68; the relock walks through RESTART to band 64, code 12.26 |
| lol_relock_slow | band 71, code 16.15; the step past the range (13.9 codes) walks once | band 70, code 7.52; the step is 22.5 codes (4.0 MHz): 5 walks between bands 69 and 70, then a search, LOCK at band 71 |
| lol_relock_fast | band 56, code 11.86; both steps pass | band 53, code 19.94; +4 codes walks to band 54, the band step then lands at band 55 |
| freq_ramp_tt | passes | from code 21.68 the +6-code ramp meets the clamp at 29: one walk, LOCK held, the integral 7.4 codes down |

The case settle_l7, a listed miss on the merged bank's law, passes on the new one and left the
list.

## Cause
The law moved: the plate lines' wire load lowers the LSB (2.70 to 2.62 MHz at tt) and the
range's top (3.190 to 3.178 GHz), so the band whose fine code for 3.0 GHz lies nearest mid-range
(the hand start, as the transistor loop bench places it) now holds it 5.7 codes above mid-range
at tt and 3.9 at fast. That is inside what a band step allows (up to half of 13.4 codes at tt),
so any law can put it there; the merged bank's laws happened not to. From there the cases' +4 and
+6-code moves end 1.3 to 3.3 codes under the integral's clamp at 29, and the acquisition gear's
slew after the loss of lock (or the tracking gear's limit cycle on the ramp) reaches the clamp,
where the pin rule walks (rtl/sequencer.sv, RUN: pin). At slow the larger step (22.5 codes,
against 13.9) slips the phase so far that the walks go both ways before a search ends it.

## State
Listed misses of the logic bench (tests/cases/model/misses) and rows in signoff/pending. Not
mended yet, and no attempt recorded: the logic needs a relock that keeps a target within the
clamps in place whatever its place in the band (for example the pin rule held off while the
acquisition gear's slew after a loss of lock has not yet crossed zero), then the four cases on
these laws and the merged bank's.
