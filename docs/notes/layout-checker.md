# Layout checker of the banks under the coil (coilcheck)

`build/checker/coilcheck FILE.gds [TOPCELL]` holds the rules of the specification for the
circuit-in-the-coil (architecture, section "Layout"; design review, finding N28) on the GDS of
the banks. `make checker` builds it, `make checker-test` runs it on the cases that
tests/cases/layout/make_cases.py writes into build/checker/cases/.

## What it reads

| marker or label | meaning |
|---|---|
| 230/0 | the coil's inner footprint: one convex octagon |
| 230/1 | the outer edge of the innermost turn: one larger octagon around 230/0 |
| text on datatype 25 of a metal | a net's name; its point picks the piece of that metal under it |

Every rule applies to what lies inside 230/1, taken as the Manhattan staircase inscribed in it
(0.05 um steps): metal within 0.05 um of a diagonal side of 230/1 counts as outside. Nets end at
Metal1 (contacts and the substrate are not part of the check). The conductors are Metal1 to
TopMetal2 and MIM; the vias Via1 to TopVia2 and Vmim (MIM to TopMetal1).

## Rules

| rule | holds | threshold | why |
|---|---|---|---|
| size | every connected piece of the wide part of each metal and of MIM fits a box of 7 x 7 um | opening by 2.0 um (shrink by 1.0 um and one grid step, bloat back); box at most 7.000 um in x and y | the specification's unit cells of at most 7 x 7 um of continuous low-resistivity metal keep eddy-current loops local; a strip of 2.0 um or less is a trunk (a spine, VM, a bit line, a plate tree), which may run along the ring |
| direction | every run of the nets TP and TN whose centre lies inside 230/0 is perpendicular to the coil current | run: a maximal axis-parallel rectangle in the net's metal, long side at least 3 times the short one and at least 4 um; perpendicular: within 1 degree of the normal of the nearest side of 230/0 | the rake's fingers cross the current; the current at a point follows the nearest side of the footprint, so a Manhattan run by a diagonal side fails; runs under the innermost turn (centre between 230/0 and 230/1) are the spines and are exempt |
| tree | every net through metal and vias is a tree | nodes: merged pieces of each layer; edges: via-joined pairs; the cuts joining the same two pieces count once when they form one cluster (gaps of at most 2.0 um, a via array); a piece with a hole is a ring | a closed loop catches the coil's flux and carries eddy current; a via array is one joint, while cuts far apart on the same two pieces close a loop |

## Output

| line | exit |
|---|---|
| `coilcheck: BREACH <rule> at (x, y) um ...` one a breach, then `coilcheck: FAIL <file>: <n> breaches` | 1 |
| `coilcheck: PASS <file>: <n> size pieces, <n> runs, <n> nets checked` (runs: those inside 230/0) | 0 |
| `coilcheck: ERROR <file>: <reason>` | 2 |

ERROR covers: a file missing, empty, truncated or not GDSII; a record libgdsii can't read (BOX,
TEXTNODE); a missing cell or a recursive hierarchy; several top cells with none named; a
reference with an angle other than a multiple of 90 degrees, a magnification other than 1 or an
absolute angle or magnification on a cell holding conductors; a shape off the axes on a conductor near the coil; marker 230/0 or
230/1 missing, doubled, not a convex octagon, or 230/0 not inside 230/1; a label TP or TN
missing or on no metal inside 230/1.

## Finds in reading the GDS through libgdsii

- libgdsii (Debian's libgdsii-dev 0.2) cuts cell names and text strings at 32 characters: two
  cells whose names share their first 32 characters become one name, and a reference finds the
  wrong cell. Cause: its string reader. Fix: coilcheck walks the record stream once itself
  (gdsread.cpp, checkRecords) and takes every name and text whole from there, by position; the
  case long_names fails the size rule only when the right cell is read.
- libgdsii segfaults on a bit array record with no payload (an empty STRANS) and aborts on a
  record shorter than its header. Fix: the same walk checks every record's length, type and
  payload before libgdsii reads the file; the case empty_strans gives ERROR.
- libgdsii loses every reflection: it reads the STRANS bit array as a word in the host's byte
  order and numbers its bits from the least significant end, so on x86 its Refl is the
  reserved bit 7 (always 0) and its AbsMag and AbsAngle are the reserved bits 10 and 9. A mirror
  cell (the unit at (7, 0), rotated 180 degrees and reflected) was read as the unit turned by
  180 degrees: on the drawn banks (banks_coil) this gave 181 false tree breaches, Metal1 rings
  and via loops where the unit and its mirror meet, while KLayout's flattening of the same file
  passed. Fix: coilcheck takes STRANS (bit 0 the word's most significant: reflection; bits 13
  and 14: absolute magnification and angle), MAG and ANGLE from its own walk and reflects about
  x before it rotates. The case mirror_units (a Metal1 C and its mirror cell, the pair placed at
  0, 90 and -90 degrees) fails the tree rule when the reflection is lost; the case ref_absangle
  gives ERROR only when the absolute-angle bit is read.
- libgdsii does not read BOX elements (it stops at the BOX's LAYER record) nor a path's end
  extensions (BGNEXTN, ENDEXTN). coilcheck reports a BOX as ERROR and takes the extensions of
  path type 4 from its own walk; gdstk writes neither.

## Limits

- Round path ends (path type 1) are taken as square.
- The maximal rectangles of a piece are enumerated on its grid of edges (rows squared times
  columns): a TP or TN piece of thousands of edges a side would be slow.
- A label on a via layer or on MIM names no net.
