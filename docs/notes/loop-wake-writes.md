# The loop decks' register writes were lost

With the whole logic in d_cosim the loop decks set the manual start through the register bus:
the reference gives a burst of seven 1 ns pulses at the start, whose REFB edges release the
reset synchroniser and take five writes (CTRL, MAN_CB, MAN_FT, SETTLE, LOCK_CNT).

First cut: the pre-runs ended with no FB edge at all ("FB edges 0 and 0"); the divider was
never released, and CB and FT kept their reset values. Two causes:

- The bus changed at the wrong moment. It was timed from REF's falling edge, but REFB rises
  ~0.27 ns after it (refbuf behind the 50 ohm source; tt, schematic). Each write was put on
  the bus 20 ps before one REFB edge and taken off before the next, so each was taken one
  edge early: the first while the logic was still in reset, the others at the wrong address.
  The behavioural loop, with an ideal REFB, did not show it.
- The reset never acted. rst_n was low at the DC point and rose at 0.2 ns: the RTL's
  asynchronous reset acts on rst_n's falling edge, which never came. The flops kept
  Verilator's zero start instead of their reset values (EN 0, gains 0).

Fix (benches/pllsim.py): rst_n is high at the DC point, low from 0.05 to 0.2 ns; each write is
held from 0.5 ns before to 0.4 ns after its REFB edge, expected REFB_LAG_NS (0.3 ns) after REF's
fall. Read from a pre-run's deck with RSTB, the retimed RSTB, CB0 and FB saved (tt,
schematic, deck not kept): RSTB rises at 4.10 ns, after the CTRL write's edge; the retimed RSTB at 4.62 ns;
CB0 at 5.10 ns; FB's first rise at 9.98 ns.
