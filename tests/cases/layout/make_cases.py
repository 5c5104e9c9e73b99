#!/usr/bin/env python3
"""Writes the GDS cases of coilcheck (the layout checker of the banks under the coil) into OUTDIR.

    make_cases.py OUTDIR

Every file it writes is generated here, by tests/cases/layout/make_cases.py; the expected exit
code of each case stands in tests/cases/layout/expected. GDS is never committed: make
checker-test writes the cases into build/checker/cases/ at test time.
"""
import math
import os
import random
import struct
import sys

import gdstk

# IHP SG13G2 layers (datatype 0 drawing, 25 labels)
M1, M2, M3, M5, TM1, TM2, MIM = 8, 10, 30, 67, 126, 134, 36
VIA1, VIA2, TV2, VMIM = 19, 29, 133, 129
LBL = 25
MARK = 230


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer))


def label(cell, text, layer, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=layer, texttype=LBL))


def octagon(apothem):
    """Regular octagon, sides along x, y and the diagonals."""
    t = apothem * math.tan(math.pi / 8)
    return [(apothem, -t), (apothem, t), (t, apothem), (-t, apothem),
            (-apothem, t), (-apothem, -t), (-t, -apothem), (t, -apothem)]


def markers(cell, inner=50.0, outer=65.0, skip=None):
    """230/0: the coil's inner footprint (flat-to-flat 2*inner um); 230/1: the innermost turn's outer edge."""
    if skip != 0:
        cell.add(gdstk.Polygon(octagon(inner), layer=MARK, datatype=0))
    if skip != 1:
        cell.add(gdstk.Polygon(octagon(outer), layer=MARK, datatype=1))


def unit(cell, tp=True, tn=True, vias=2):
    """One unit in local coordinates: radial outward is +x, the unit sits at radius 44 um of a
    coil of inner apothem 50 um. Two 2.5 um MIM plates, each under a TopMetal1 piece on a
    Metal5 bottom plate; the TP finger on TopMetal1 and the TN finger on TopMetal2 run radially
    to x = 10 and 14 (the spines of the band, drawn by the caller)."""
    for y0 in (0.5, -3.0):                      # plate A (TP) above, plate B (TN) below
        rect(cell, MIM, 0, y0, 2.5, y0 + 2.5)
        rect(cell, M5, -0.3, y0 - 0.3, 2.8, y0 + 2.8)
        rect(cell, TM1, -0.2, y0 - 0.2, 2.7, y0 + 2.7)
        for i in range(vias):                   # a Vmim array: one edge of the graph
            for j in range(vias):
                x, y = 0.4 + i * 0.9, y0 + 0.4 + j * 0.9
                rect(cell, VMIM, x, y, x + 0.42, y + 0.42)
    if tp:
        rect(cell, TM1, 2.7, 1.5, 10.0, 2.0)
    if tn:
        rect(cell, TM2, -0.2, -2.0, 14.0, -1.5)
        for x in (0.0, 0.6, 1.2):               # TopVia2 row: plate B's piece to the TN finger
            rect(cell, TV2, x, -1.95, x + 0.42, -1.55)


def place(top, lib, name, origin, rotation=0.0, x_reflection=False, **kw):
    c = lib.new_cell(name)
    unit(c, **kw)
    top.add(gdstk.Reference(c, origin, rotation=rotation, x_reflection=x_reflection))
    return c


def spines(cell, y0=1.0, y1=10.0, n0=-10.0, n1=-1.0, labels=True):
    """TP spine (TopMetal1) and TN spine (TopMetal2) in the band, along the ring."""
    rect(cell, TM1, 53, y0, 54, y1)
    rect(cell, TM2, 57, n0, 58, n1)
    if labels:
        label(cell, "TP", TM1, 53.5, (y0 + y1) / 2)
        label(cell, "TN", TM2, 57.5, (n0 + n1) / 2)


def clean_top(lib, name="top", tn_label=True, skip_marker=None):
    top = lib.new_cell(name)
    markers(top, skip=skip_marker)
    u = lib.new_cell("unit")
    unit(u)
    top.add(gdstk.Reference(u, (44, 0)))
    rect(top, TM1, 53, 1, 54, 10)
    rect(top, TM2, 57, -10, 58, -1)
    label(top, "TP", TM1, 53.5, 5)
    if tn_label:
        label(top, "TN", TM2, 57.5, -5)
    rect(top, M2, 42.5, -3.5, 43.0, 3.5)        # a thin Metal2 line, tangential
    return top


def write(lib, path):
    lib.write_gds(path)


def case_clean(d):
    lib = gdstk.Library()
    clean_top(lib)
    write(lib, d)


def case_ring_vm(d):
    """Five units along the right side; VM (0.5 um Metal2) and its VSS return beside it, along the ring."""
    lib = gdstk.Library()
    top = lib.new_cell("top")
    markers(top)
    ys = [-14, -7, 0, 7, 14]
    for k, y in enumerate(ys):
        place(top, lib, "unit_%d" % k, (44, y))
        rect(top, M1, 42.0, y - 0.25, 44.5, y + 0.25)          # VM to the unit's switch
        rect(top, VIA1, 42.05, y - 0.15, 42.35, y + 0.15)
        rect(top, M1, 41.2, y + 0.5, 44.5, y + 1.0)            # VSS to the unit's switch
        rect(top, VIA1, 41.25, y + 0.6, 41.55, y + 0.9)
    rect(top, M2, 42.0, -18, 42.5, 18)                          # VM trunk
    rect(top, M2, 41.2, -18, 41.7, 18)                          # VSS return beside it
    label(top, "VM", M2, 42.25, 16)
    label(top, "VSS", M2, 41.45, 16)
    rect(top, TM1, 53, -18, 54, 18)
    rect(top, TM2, 57, -18, 58, 18)
    label(top, "TP", TM1, 53.5, 16)
    label(top, "TN", TM2, 57.5, 16)
    write(lib, d)


def case_plate_8um(d):
    lib = gdstk.Library()
    top = clean_top(lib)
    rect(top, M5, -20, -4, -12, 4)
    write(lib, d)


def case_closed_vss(d):
    """Two thin lines (Metal1 under Metal2) joined by Via1 at both ends, 20 um apart: a loop."""
    lib = gdstk.Library()
    top = clean_top(lib)
    rect(top, M1, -10, -10, -9.5, 10)
    rect(top, M2, -10, -10, -9.5, 10)
    rect(top, VIA1, -9.9, -9.9, -9.6, -9.6)
    rect(top, VIA1, -9.9, 9.6, -9.6, 9.9)
    label(top, "VSS", M1, -9.75, 0)
    write(lib, d)


def case_vss_jumpers(d):
    """Two parallel Metal1 lines 5 um apart joined by Metal2 jumpers at both ends: a loop of four pieces."""
    lib = gdstk.Library()
    top = clean_top(lib)
    for x in (-10, -5):
        rect(top, M1, x, -10, x + 0.5, 10)
    for y in (-10, 9.5):
        rect(top, M2, -10, y, -4.5, y + 0.5)
        for x in (-10, -5):
            rect(top, VIA1, x + 0.1, y + 0.1, x + 0.4, y + 0.4)
    label(top, "VSS", M1, -9.75, 0)
    write(lib, d)


def case_vss_ring(d):
    """A closed ring of thin Metal3, drawn as four strips: a polygon with a hole."""
    lib = gdstk.Library()
    top = clean_top(lib)
    rect(top, M3, -30, -30, -20, -29.5)
    rect(top, M3, -30, -20.5, -20, -20)
    rect(top, M3, -30, -30, -29.5, -20)
    rect(top, M3, -20.5, -30, -20, -20)
    label(top, "VSS", M3, -25, -29.75)
    write(lib, d)


def case_bent_finger(d):
    """The TP finger bends: its tangential leg (0.5 x 7 um along y) is a run along the current."""
    lib = gdstk.Library()
    top = lib.new_cell("top")
    markers(top)
    u = lib.new_cell("unit")
    unit(u, tp=False)
    top.add(gdstk.Reference(u, (44, 0)))
    rect(top, TM1, 46.7, 1.5, 48.0, 2.0)
    rect(top, TM1, 47.5, 1.5, 48.0, 8.5)
    rect(top, TM1, 47.5, 8.0, 54.0, 8.5)
    spines(top)
    write(lib, d)


def case_tangential_finger(d):
    """The TN finger runs 10 um along the coil current (y, by the right side) inside the footprint."""
    lib = gdstk.Library()
    top = lib.new_cell("top")
    markers(top)
    u = lib.new_cell("unit")
    unit(u, tn=False)
    top.add(gdstk.Reference(u, (44, 0)))
    for x in (44.0, 44.6):
        rect(top, TV2, x, -1.95, x + 0.42, -1.55)
    rect(top, TM2, 43.8, -2.0, 45.2, -1.5)
    rect(top, TM2, 44.0, -12.0, 44.5, -1.5)
    rect(top, TM2, 44.0, -12.0, 58.0, -11.5)
    spines(top, n0=-13, n1=-1)
    write(lib, d)


def case_diagonal_finger(d):
    """A TP finger along x by the upper right diagonal side: the current there runs at 135 deg."""
    lib = gdstk.Library()
    top = clean_top(lib)
    rect(top, TM1, 25, 30, 37, 30.5)
    label(top, "TP", TM1, 31, 30.25)
    write(lib, d)


def case_via_array(d):
    """Four Via2 cuts (an array reference) join the same Metal2 and Metal3 pieces: one edge, a tree."""
    lib = gdstk.Library()
    top = clean_top(lib)
    rect(top, M2, -20, -2, -17, 1)
    rect(top, M3, -20, -2, -17, 1)
    cut = lib.new_cell("via2_cut")
    rect(cut, VIA2, 0, 0, 0.19, 0.19)
    top.add(gdstk.Reference(cut, (-19.5, -1.5), columns=2, rows=2, spacing=(0.5, 0.5)))
    label(top, "VB", M2, -18.5, -0.5)
    write(lib, d)


def case_hier_units(d):
    """One unit (with its spine stubs) a side, placed by references: rotated 90, 180 mirrored, 270."""
    lib = gdstk.Library()
    top = lib.new_cell("top")
    markers(top)
    u = lib.new_cell("unit_with_spines")
    unit(u)
    rect(u, TM1, 9, 1, 10, 10)
    rect(u, TM2, 13, -10, 14, -1)
    label(u, "TP", TM1, 9.5, 5)
    label(u, "TN", TM2, 13.5, -5)
    top.add(gdstk.Reference(u, (44, 0)))
    top.add(gdstk.Reference(u, (0, 44), rotation=math.pi / 2))
    top.add(gdstk.Reference(u, (-44, 0), rotation=math.pi, x_reflection=True))
    top.add(gdstk.Reference(u, (0, -44), rotation=3 * math.pi / 2))
    write(lib, d)


def case_mirror_units(d):
    """A Metal1 C (left strip, top bar 5 um, bottom bar 2.5 um) and its mirror cell (the unit at
    (7, 0), rotated 180 deg and reflected: x -> 7 - x) drawn over it, the pair placed at 0, 90 and
    -90 deg: a C open at the bottom, a tree. Read without the reflection (x -> 7 - x, y -> -y)
    the bars swap and close into a ring."""
    lib = gdstk.Library()
    top = clean_top(lib)
    u = lib.new_cell("c_unit")
    rect(u, M1, 0, -3, 0.5, 3)
    rect(u, M1, 0, 2.5, 5, 3)
    rect(u, M1, 0, -3, 2.5, -2.5)
    m = lib.new_cell("c_unit_m")
    m.add(gdstk.Reference(u, (7, 0), rotation=math.pi, x_reflection=True))
    bank = lib.new_cell("c_bank")
    for origin, rot in (((-30, 10), 0), ((-10, 20), math.pi / 2), ((10, -20), -math.pi / 2)):
        bank.add(gdstk.Reference(u, origin, rotation=rot))
        bank.add(gdstk.Reference(m, origin, rotation=rot))
    top.add(gdstk.Reference(bank, (0, 0)))
    write(lib, d)


def case_ref_absangle(d):
    """A reference to a cell holding metal with the absolute-angle bit of STRANS set (0x0002),
    patched into the file gdstk writes."""
    lib = gdstk.Library()
    top = clean_top(lib)
    c = lib.new_cell("turned")
    rect(c, M2, 0, 0, 1, 5)
    top.add(gdstk.Reference(c, (-20, 0), rotation=math.pi / 2))
    write(lib, d)
    with open(d, "rb") as f:
        data = f.read()
    strans = rec(0x1a, 1, b"\0\0")
    assert data.count(strans) == 1
    with open(d, "wb") as f:
        f.write(data.replace(strans, rec(0x1a, 1, b"\0\2")))


def case_ref_angle30(d):
    lib = gdstk.Library()
    top = clean_top(lib)
    c = lib.new_cell("tilted")
    rect(c, M2, 0, 0, 1, 5)
    top.add(gdstk.Reference(c, (-20, 0), rotation=math.pi / 6))
    write(lib, d)


def case_ref_mag2(d):
    lib = gdstk.Library()
    top = clean_top(lib)
    c = lib.new_cell("scaled")
    rect(c, M2, 0, 0, 1, 2)
    top.add(gdstk.Reference(c, (-20, 0), magnification=2))
    write(lib, d)


def case_long_names(d):
    """Two cells whose names share their first 32 characters (libgdsii cuts names there); the
    reference to the one with an 8 x 8 um Metal5 plate must find that one."""
    lib = gdstk.Library()
    top = clean_top(lib)
    stem = "dco_cbank_unit_cell_coarse_bit_6_"
    a = lib.new_cell(stem + "index_000_empty")
    label(a, "note", M5, 0, 0)
    b = lib.new_cell(stem + "index_001_plate")
    rect(b, M5, 0, 0, 8, 8)
    top.add(gdstk.Reference(a, (-30, -30)))
    top.add(gdstk.Reference(b, (-20, -4)))
    write(lib, d)


def case_no_marker(d):
    lib = gdstk.Library()
    clean_top(lib, skip_marker=1)
    write(lib, d)


def case_two_markers(d):
    lib = gdstk.Library()
    top = clean_top(lib)
    top.add(gdstk.Polygon(octagon(20), layer=MARK, datatype=0))
    write(lib, d)


def case_no_label(d):
    lib = gdstk.Library()
    clean_top(lib, tn_label=False)
    write(lib, d)


def case_garbled(d):
    rng = random.Random(28)
    with open(d, "wb") as f:
        f.write(bytes(rng.randrange(256) for _ in range(4096)))


def case_truncated(d):
    lib = gdstk.Library()
    clean_top(lib)
    write(lib, d)
    with open(d, "rb") as f:
        data = f.read()
    with open(d, "wb") as f:
        f.write(data[: len(data) // 2])


def real8(x):
    """GDSII 8-byte real (excess-64, base 16)."""
    if x == 0:
        return bytes(8)
    s = 0x80 if x < 0 else 0
    x = abs(x)
    e = 0
    while x >= 1:
        x /= 16
        e += 1
    while x < 1 / 16:
        x *= 16
        e -= 1
    m = int(round(x * (1 << 56)))
    return bytes([s | (e + 64)]) + m.to_bytes(7, "big")


def rec(rtype, dtype, payload=b""):
    return struct.pack(">HBB", 4 + len(payload), rtype, dtype) + payload


def gstr(s):
    b = s.encode()
    return b + (b"\0" if len(b) % 2 else b"")


def case_empty_strans(d):
    """A hand-written file whose SREF has an empty STRANS record (libgdsii alone crashes on it)."""
    date = struct.pack(">12h", *([2025, 1, 1, 0, 0, 0] * 2))
    out = rec(0x00, 2, struct.pack(">h", 600)) + rec(0x01, 2, date) + rec(0x02, 6, gstr("LIB"))
    out += rec(0x03, 5, real8(1e-3) + real8(1e-9))
    out += rec(0x05, 2, date) + rec(0x06, 6, gstr("leaf")) + rec(0x07, 0)
    out += rec(0x05, 2, date) + rec(0x06, 6, gstr("top"))
    out += rec(0x0a, 0) + rec(0x12, 6, gstr("leaf")) + rec(0x1a, 1) + rec(0x10, 3, struct.pack(">2i", 0, 0))
    out += rec(0x11, 0) + rec(0x07, 0) + rec(0x04, 0)
    with open(d, "wb") as f:
        f.write(out)


def case_large_ring(d):
    """The run-time case: 180 unit cells, each its own cell, along the four straight sides of a
    coil of inner apothem 400 um, with their spines, VM and VSS trunks (~10,000 shapes)."""
    lib = gdstk.Library()
    top = lib.new_cell("top")
    markers(top, inner=400.0, outer=415.0)
    r, k = 394.0, 0
    for side in range(4):
        rot = side * math.pi / 2
        c, s = round(math.cos(rot)), round(math.sin(rot))
        for j in range(45):
            t = -154 + 7 * j
            u = lib.new_cell("dco_cbank_coarse_unit_cell_side%d_%03d" % (side, j))
            unit(u, vias=4)
            rect(u, M1, -1.2, -0.25, 0.5, 0.25)
            rect(u, VIA1, -1.15, -0.15, -0.85, 0.15)
            rect(u, M1, -2.0, 0.5, 0.5, 1.0)
            rect(u, VIA1, -1.95, 0.6, -1.65, 0.9)
            top.add(gdstk.Reference(u, (r * c - t * s, r * s + t * c), rotation=rot))
            k += 1
        sp = lib.new_cell("spines_side%d" % side)
        rect(sp, TM1, 403, -158, 404, 158)
        rect(sp, TM2, 407, -158, 408, 158)
        rect(sp, M2, 392.6, -158, 393.1, 158)
        rect(sp, M2, 391.8, -158, 392.3, 158)
        label(sp, "TP", TM1, 403.5, 0)
        label(sp, "TN", TM2, 407.5, 0)
        label(sp, "VM", M2, 392.85, 0)
        label(sp, "VSS", M2, 392.05, 0)
        top.add(gdstk.Reference(sp, (0, 0), rotation=rot))
    write(lib, d)


CASES = {n[5:]: f for n, f in sorted(globals().items()) if n.startswith("case_")}


def main():
    if len(sys.argv) != 2:
        sys.exit("usage: make_cases.py OUTDIR")
    out = sys.argv[1]
    os.makedirs(out, exist_ok=True)
    for name, f in CASES.items():
        f(os.path.join(out, name + ".gds"))
    print("make_cases.py: %d cases in %s" % (len(CASES), out))


if __name__ == "__main__":
    main()
