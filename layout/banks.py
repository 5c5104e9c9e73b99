#!/usr/bin/env python3
"""banks.py OUTDIR: draws the DCO's two capacitor banks under the coil (dco_cbank, dco_fbank).

Writes OUTDIR/dco_cbank.gds, OUTDIR/dco_fbank.gds (each its own top cell, the schematic's ports
labelled on metal) and OUTDIR/banks_coil.gds (both banks placed as they sit under the coil, with
the coil's outline as a marker, for the checker and the plot). Run with $PYTHON_EXE (KLayout's
Python, for the kit's PCells) and PDK_ROOT set; gdstk draws everything else.

Floorplan (coil.sp: octagonal, inner flat-to-flat 223 um, innermost turn 14 um wide; centre at the
origin, the leads at the bottom):
- the coil's current follows the octagon's sides, so every rake finger sits in one of the four
  axis sectors (within 22.5 degrees of an axis side) and runs radially there;
- in each axis sector, rows of 7 x 7 um cells at a 10 um pitch, 8 / 8 / 8 / 6 / 6 / 4 / 4 cells
  at radii 105 ... 45 um (R1 ... R7), a TP finger and a TN finger (TopMetal1) over each column;
- the TP and TN spines (Metal4, 2 um) under the innermost turn, a C open at the top, each finger
  dropping onto its own spine; the leads at the bottom centre;
- each coarse row's trunk (Metal1 VSS under Metal2 A, Metal3 CB, Metal4 B, all 0.3 um, stacked so
  that each line runs beside its VSS return) in the gap on the row's inner side; the rows R1..R7
  of the west, north and east sectors form C-shaped rings whose trunks follow the octagon, each
  bit a segment starting at the ring's south-west or ending at its south-east end;
- the south sector: the fine bank (rows R1, R2, two units a cell) with its FT lines radial in the
  column gaps, and coarse bits 1 and 0 with fixed cells in R3;
- the hub (inside R7): each bit's bias at the end of its plate lines, the VM divider and VM's
  capacitor cells; its feeds (CB0..CB6, VDD, VSS) enter from the bottom;
- each bit's plate lines drawn for the same load a unit (RAIL_END below).
"""
import math
import os
import sys

import gdstk

OUT = sys.argv[1] if len(sys.argv) > 1 else "build/layout"
PDK = os.environ.get("PDK_ROOT")
if not PDK:
    sys.exit("banks.py: PDK_ROOT is unset")

# ---- layers (IHP SG13G2 GDS numbers) ----
ACT, GAT, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
M = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}   # 6 = TopMetal1
VIA = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0), 5: (125, 0)}             # 5 = TopVia1
PIN = {1: (8, 25), 2: (10, 25), 3: (30, 25), 4: (50, 25), 5: (67, 25), 6: (126, 25)}
COIL_IN, COIL_TURN = (230, 0), (230, 1)

# ---- coil (ip/coil.sp) and floorplan numbers, um ----
R_IN = 223.0 / 2                 # inner footprint: octagon of inradius 111.5
R_TURN = R_IN + 14.0             # outer edge of the innermost turn
TAN = math.tan(math.pi / 8)
ROWS = [(105, 8), (95, 8), (85, 8), (75, 6), (65, 6), (55, 4), (45, 4)]   # (centre radius, cells)
CELL, GAP = 7.0, 3.0
# the trunk's four tracks below a cell row (cell-local y of each 0.3 um line), side by side so that the
# plate lines couple little to VSS, CB and each other: A (Metal2), VSS (Metal1), B (Metal4), CB (Metal3)
TRKY = {2: -0.55, 1: -1.2, 4: -1.85, 3: -2.5}
R_STACK = -1.5                   # where the four lines meet in a stack at a ring's ends (cell-local y)
FING = {False: ((0.0, 1.64), (5.36, 7.0)), True: ((5.36, 7.0), (0.0, 1.64))}   # (TP, TN) finger x, mirrored or not
SP_TN, SP_TP = (112.5, 114.5), (121.0, 123.0)   # spines: Metal4 bands under the innermost turn
SP_T = 46.0                      # spines' straight half-length on each side
STEP = 3.0                       # staircase step on the diagonals

# ---- kit devices, from the kit's own PCells through KLayout ----
def kit_devices(path):
    """Write the PCell devices the banks use into path (one GDS cell each)."""
    for d in ("python", "python/pycell4klayout-api/source/python"):
        sys.path.insert(0, os.path.join(PDK, "ihp-sg13g2/libs.tech/klayout", d))
    import pya
    import sg13g2_pycell_lib  # noqa: F401  registers SG13_dev
    ly = pya.Layout()
    ly.dbu = 0.001
    want = {
        "d_cunit": ("cmim", {"w": "1.9u", "l": "3.29u"}),    # 9.8 fF: a unit's plate, a side
        "d_cfix": ("cmim", {"w": "1.9u", "l": "5.6u"}),      # 16.6 fF: a fixed cell's capacitor (not a run: 5.6 < 3 x 1.9)
        "d_cvm": ("cmim", {"w": "5.8u", "l": "5.8u"}),       # 51 fF: one of VM's 20 cells
        "d_sw": ("nmos", {"w": "2.5u", "l": "0.13u", "ng": "2"}),   # a unit's switch
        "d_fin": ("nmos", {"w": "0.7u", "l": "0.155u", "ng": "1"}), # a fine unit's MOS capacitor
        "d_ptap": ("ptap1", {"w": "0.5u", "l": "0.5u"}),
        "d_ntap": ("ntap1", {"w": "1.0u", "l": "1.0u"}),        # NBL.a: 1 um wide
        "d_rvm": ("rhigh", {"w": "1u", "l": "5u", "b": "0"}),
    }
    for k in range(7):
        w = 0.15 * 2 ** k
        ng = 1 if k <= 4 else (2 if k == 5 else 4)
        fmt = lambda v: f"{v:.2f}u"
        want[f"d_pd{k}"] = ("nmos", {"w": fmt(w), "l": "0.13u", "ng": str(ng)})
        want[f"d_nl{k}"] = ("nmos", {"w": fmt(w), "l": "6u", "ng": "1"})     # long: one tall finger
        want[f"d_pl{k}"] = ("pmos", {"w": fmt(w), "l": "1.5u", "ng": "1"})
        want[f"d_in{k}"] = ("nmos", {"w": fmt(w), "l": "0.13u", "ng": str(ng)})
        want[f"d_ip{k}"] = ("pmos", {"w": fmt(w), "l": "0.13u", "ng": str(ng)})
    top = ly.create_cell("kit_devices")
    for name, (pc, par) in want.items():
        c = ly.create_cell(pc, "SG13_dev", par)
        if c is None:
            sys.exit(f"banks.py: the kit's PCell {pc} did not draw")
        holder = ly.create_cell(name)
        holder.insert(pya.CellInstArray(c.cell_index(), pya.Trans()))
        top.insert(pya.CellInstArray(holder.cell_index(), pya.Trans()))
    ly.write(path)


# ---- drawing helpers (um) ----
GRID = 0.005


def snap(v):
    return round(v / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    x0, y0, x1, y1 = snap(x0), snap(y0), snap(x1), snap(y1)
    cell.add(gdstk.rectangle((min(x0, x1), min(y0, y1)), (max(x0, x1), max(y0, y1)),
                             layer=layer[0], datatype=layer[1]))


def via(cell, k, x, y):
    """One cut of via k (1..4: Via1..Via4, 0.19 um; 5: TopVia1, 0.42 um) with its metal pads."""
    if k == 5:
        h = 0.21
        rect(cell, VIA[5], x - h, y - h, x + h, y + h)
        rect(cell, M[5], x - 0.31, y - 0.31, x + 0.31, y + 0.31)
        rect(cell, M[6], x - 0.82, y - 0.82, x + 0.82, y + 0.82)
        return
    h = 0.095
    rect(cell, VIA[k], x - h, y - h, x + h, y + h)
    for m in (k, k + 1):
        p = 0.15 if m == 1 else 0.2
        rect(cell, M[m], x - p, y - p, x + p, y + p)


def stack(cell, x, y, a, b):
    for k in range(a, b):
        via(cell, k, x, y)


def label(cell, m, text, x, y):
    cell.add(gdstk.Label(text, (x, y), layer=PIN[m][0], texttype=PIN[m][1]))


def wire(cell, layer, pts, w):
    """A Manhattan polyline as overlapping rectangles of width w."""
    h = w / 2
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        rect(cell, layer, min(x0, x1) - h, min(y0, y1) - h, max(x0, x1) + h, max(y0, y1) + h)


# ---- the frames: each axis sector drawn in the north frame (t along the side, r outward) ----
ROT = {"N": 0.0, "E": -math.pi / 2, "S": math.pi, "W": math.pi / 2}


def to_global(side, t, r):
    return {"N": (t, r), "E": (r, -t), "S": (-t, -r), "W": (-r, t)}[side]


def cols(n):
    return [10.0 * (i - (n - 1) / 2) for i in range(n)]


# ---- cells ----
def unit_cell(lib, dev):
    """Coarse unit (dco_cbank_unit): two 9.8 fF plates (TP side left, TN side right) and the switch
    between their bottom plates; the fingers are the column's, not the cell's."""
    c = gdstk.Cell("cb_unit")
    c.add(gdstk.Reference(dev["d_cunit"], (0.6, 3.11)))     # plate A, under the TP finger
    c.add(gdstk.Reference(dev["d_cunit"], (4.5, 3.11)))     # plate B, under the TN finger
    c.add(gdstk.Reference(dev["d_sw"], (2.84, 0.45)))       # S1 | D | S2 strips at x 2.99, 3.50, 4.01
    c.add(gdstk.Reference(dev["d_ptap"], (0.3, 0.1)))       # the switch's bulk
    # gate: both poly fingers joined above the device, a contact, a stack to Metal3, down to CB
    rect(c, GAT, 3.18, 1.85, 3.82, 2.25)
    rect(c, CONT, 3.42, 2.02, 3.58, 2.18)
    rect(c, M[1], 3.35, 1.97, 3.65, 2.27)
    stack(c, 3.5, 2.12, 1, 3)
    rect(c, M[3], 3.35, TRKY[3] - 0.15, 3.65, 2.12)
    # drain (A): a pad on the middle strip, Metal2 to A's stack, which climbs to plate A
    rect(c, M[1], 3.35, 0.93, 3.65, 1.23)
    via(c, 1, 3.5, 1.08)
    rect(c, M[2], 1.15, 0.93, 3.5, 1.23)
    stack(c, 1.3, 1.08, 2, 5)
    rect(c, M[5], 1.1, 0.88, 1.5, 2.6)
    rect(c, M[2], 1.15, TRKY[2] - 0.15, 1.45, 1.08)         # A's stub to the trunk
    # sources (B): both outer strips joined below the device, to B's stack, which climbs to plate B
    rect(c, M[1], 2.91, 0.05, 3.07, 0.45)
    rect(c, M[1], 3.93, 0.05, 4.09, 0.45)
    rect(c, M[1], 2.91, 0.05, 5.85, 0.25)
    rect(c, M[1], 5.55, 0.05, 5.85, 1.08)
    stack(c, 5.7, 1.08, 1, 5)
    rect(c, M[5], 5.5, 0.88, 5.9, 2.6)
    rect(c, M[4], 5.55, TRKY[4] - 0.15, 5.85, 1.08)         # B's stub to the trunk
    rect(c, M[1], 0.47, TRKY[1] - 0.15, 0.63, 0.48)         # the tap's stub to VSS
    lib.add(c)
    return c


def fix_cell(lib, dev, top_tp):
    """Fixed capacitor cell (dco_cbank_fix): one 17.2 fF plate under one finger, its bottom plate
    reaching the other finger through TopVia1 at the cell's foot."""
    c = gdstk.Cell("cb_fix_p" if top_tp else "cb_fix_n")
    if top_tp:
        c.add(gdstk.Reference(dev["d_cfix"], (0.6, 0.8)))
        rect(c, M[5], 0.0, 0.0, 6.6, 2.3)     # wide, not a run (6.6 < 3 x 2.3)
        via(c, 5, 6.18, 0.6)
    else:
        c.add(gdstk.Reference(dev["d_cfix"], (4.5, 0.8)))
        rect(c, M[5], 0.4, 0.0, 7.0, 2.3)
        via(c, 5, 0.82, 0.6)
    lib.add(c)
    return c


def fine_cell(lib, dev):
    """Two fine units (dco_fbank_unit) in one 7 x 7 um cell: in each, a MOS capacitor under the TP
    finger and one under the TN finger, gates climbing to the fingers, sources and drains on FT."""
    c = gdstk.Cell("fb_pair")
    for yo in (0.0, 3.5):
        for xc in (0.82, 6.18):      # under the TP and TN fingers at the cell's edges
            c.add(gdstk.Reference(dev["d_fin"], (xc - 0.405, yo + 0.5)))
            rect(c, GAT, xc - 0.15, yo + 1.38, xc + 0.15, yo + 1.72)
            rect(c, CONT, xc - 0.08, yo + 1.49, xc + 0.08, yo + 1.65)
            rect(c, M[1], xc - 0.15, yo + 1.44, xc + 0.15, yo + 2.35)
            stack(c, xc, yo + 2.2, 1, 5)
            via(c, 5, xc, yo + 2.2)
            rect(c, M[1], xc - 0.335, yo + 0.05, xc + 0.36, yo + 0.35)    # S and D joined: FT
            rect(c, M[1], xc - 0.335, yo + 0.05, xc - 0.175, yo + 0.5)
            rect(c, M[1], xc + 0.2, yo + 0.05, xc + 0.36, yo + 0.5)
            via(c, 1, xc, yo + 0.2)
        rect(c, M[2], 0.62, yo + 0.05, 6.38, yo + 0.35)              # FT across the unit
        c.add(gdstk.Reference(dev["d_ptap"], (3.25, yo + 0.6)))
    rect(c, M[1], 3.42, TRKY[1] - 0.15, 3.58, 3.5 + 0.98)    # both taps to VSS
    lib.add(c)
    return c



# ---- a bit's bias (dco_cbank_bias, n = 2^k units' worth) ----
# A bit's plate lines (its block's A and B rails, its trunk) load its units' plates; a unit with
# more load switches less, and a carry into bit k steps by every lower bit's shortfall on top of
# one unit. So each bit's lines are drawn for the load a unit that bit 6's lines give, within 1 %
# for bits 2 to 6 (bits 0 and 1, one and two units, carry the least a block can: docs/notes/
# banks-carry-overlap.md). The knobs, all in the drawing alone (the schematic's units stay equal):
# where the A and B rails end (RAIL_END: None at their last tap, a number that far past the
# block's devices), the rails' spacing (rails), the NMOS order (bias_block), the blocks' places (YCOL)
# and how far a bit's trunk runs in its ring (coarse_plan).
RAIL_END = {0: None, 1: None, 2: None, 3: -8.0, 4: None, 5: 20.0, 6: 0.0}
RAIL_P = 0.6
RAILS = {"A": 0.0, "CB": -RAIL_P, "B": -2 * RAIL_P, "VSS": -3 * RAIL_P, "CBN": -4 * RAIL_P,
         "VM": -5 * RAIL_P, "VDD": -6 * RAIL_P}
# bits 0 to 4, whose few units bear their block's plate rails: A and B 0.6 um from their
# neighbours, not 0.3
RAILS_WIDE = {"A": 0.0, "CB": -0.9, "B": -1.8, "VSS": -2.7, "CBN": -3.3, "VM": -3.9, "VDD": -4.5}


def rails(k):
    """Bit k's rails in its bias block: net -> y (um)."""
    return RAILS_WIDE if k <= 4 else RAILS


def dev_geom(c):
    """A kit device's Metal1 strips (x0, x1, y0, y1) left to right, its gates' x and its poly's y span."""
    strips = sorted({(round(p.bounding_box()[0][0], 3), round(p.bounding_box()[1][0], 3),
                      round(p.bounding_box()[0][1], 3), round(p.bounding_box()[1][1], 3))
                     for p in c.get_polygons(layer=8, datatype=0)})
    gates = [p.bounding_box() for p in c.get_polygons(layer=5, datatype=0)]
    gxs = sorted({(round(b[0][0], 3), round(b[1][0], 3)) for b in gates})
    py0 = min(b[0][1] for b in gates)
    py1 = max(b[1][1] for b in gates)
    return strips, gxs, py0, py1


def bias_block(lib, dev, k):
    """One bit's off-state bias, pull-down and CB inverter: NMOS below seven Metal2 rails, PMOS
    above; the bit's trunk (Metal1 VSS, Metal2 A, Metal3 CB, Metal4 B) arrives at the A rail's
    left end, at (0, 0); CB, VSS, VM and VDD leave at the right end for the hub's bus."""
    c = gdstk.Cell(f"cb_bias{k}")
    RL = rails(k)
    top_x = [0.0]
    reach = {}          # a plate rail's last tap: the A and B rails end there (each um is the bit's plate load)

    def tie(x, y_from, net):
        """A Metal1 stub from a device terminal at (x, y_from) to its rail."""
        y = RL[net]
        reach[net] = max(reach.get(net, -1e9), x)
        rect(c, M[1], x - 0.08, min(y_from, y), x + 0.08, max(y_from, y))
        rect(c, M[1], x - 0.15, y - 0.15, x + 0.15, y + 0.15)
        rect(c, VIA[1], x - 0.095, y - 0.095, x + 0.095, y + 0.095)

    def tie3(x, y_from, net):
        """A PMOS terminal to its rail on Metal3 (over the NMOS stubs on Metal1)."""
        y = RL[net]
        reach[net] = max(reach.get(net, -1e9), x)
        stack(c, x, y_from, 1, 3)
        rect(c, M[3], x - 0.1, y, x + 0.1, y_from)
        via(c, 2, x, y)

    def place(name, x, nets, gate_net, below):
        d = dev[name]
        strips, gxs, py0, py1 = dev_geom(d)
        # the gates' bar, 0.03 um past the poly's end (Gat.d: clear of the contacts' diffusion)
        if below:        # NMOS under the rails: poly's top 0.7 um under the VDD rail, its bar above the device
            yd = RL["VDD"] - 0.7 - py1
            bar = (yd + py1 + 0.03, yd + py1 + 0.37)
            for g0, g1 in gxs:
                rect(c, GAT, x + g0, yd + py1 - 0.01, x + g1, bar[0] + 0.01)
        else:            # PMOS over the rails: poly's bottom at y 1.5, its bar below the device
            yd = 1.5 - py0
            bar = (yd + py0 - 0.37, yd + py0 - 0.03)
            for g0, g1 in gxs:
                rect(c, GAT, x + g0, bar[1] - 0.01, x + g1, yd + py0 + 0.01)
        c.add(gdstk.Reference(d, (x, yd)))
        xr = x + max(s_[1] for s_ in strips)
        xc = xr + (0.43 if below else 0.6)      # the gate's contact, beyond the last strip
        rect(c, GAT, x + gxs[0][0], bar[0], xc + 0.15, bar[1])
        yc = (bar[0] + bar[1]) / 2
        rect(c, CONT, xc - 0.08, yc - 0.08, xc + 0.08, yc + 0.08)
        rect(c, M[1], xc - 0.15, yc - 0.15, xc + 0.15, yc + 0.15)
        if below:
            tie(xc, yc, gate_net)
        else:
            tie3(xc, yc, gate_net)
        for i, (x0, x1, y0, y1) in enumerate(strips):
            if below:
                tie(x + (x0 + x1) / 2, yd + y1, nets[i % 2])
            else:        # cuts staggered along the strips, so that their Metal2 pads keep apart
                ys = yd + y0 + 0.15 + (0.65 if i % 2 else 0.0)
                rect(c, M[1], x + x0, yd + y0, x + x1, ys + 0.15)
                tie3(x + (x0 + x1) / 2, ys, nets[i % 2])
        top_x[0] = max(top_x[0], xc + 0.15)
        return xc + 0.15 + 0.6

    x = 3.0
    nmos = [(f"d_pd{k}", ("A", "VSS"), "CB"), (f"d_in{k}", ("CBN", "VSS"), "CB"),
            (f"d_nl{k}", ("A", "VM"), "CBN"), (f"d_nl{k}", ("B", "VM"), "CBN")]
    if k <= 4:      # the plate lines' devices first, beside the trunk's arrival: shorter A and B rails
        nmos = [nmos[0], nmos[2], nmos[3], nmos[1]]
    for name, nets, g in nmos:
        x = place(name, x, nets, g, True)
    x_tie = x
    x = 4.0
    for name, nets, g in ((f"d_pl{k}", ("A", "VM"), "CB"), (f"d_pl{k}", ("B", "VM"), "CB"),
                          (f"d_ip{k}", ("CBN", "VDD"), "CB")):
        x = place(name, x, nets, g, False)
    xe_plate = top_x[0] + 0.4          # the A and B rails' ends count from the devices' end (RAIL_END)
    # NMOS bulk at the row's far end too, so that no part of the row is over 20 um from a tie (the
    # kit's rule LU.b); a Metal1 stub up to the VSS rail
    c.add(gdstk.Reference(dev["d_ptap"], (x_tie, RL["VDD"] - 2.9)))
    rect(c, M[1], x_tie + 0.1, RL["VDD"] - 2.8, x_tie + 0.4, RL["VSS"])
    via(c, 1, x_tie + 0.25, RL["VSS"])
    top_x[0] = max(top_x[0], x_tie + 0.5)
    xe = top_x[0] + 0.4
    start = {"A": -0.6, "CB": 0.1, "B": 0.7, "VSS": 1.3, "CBN": 2.0, "VM": 2.0, "VDD": 2.0}
    for net, y in RL.items():
        end = xe
        if net in ("A", "B"):
            end = reach[net] + 0.2 if RAIL_END[k] is None else xe_plate + RAIL_END[k]
        rect(c, M[2], start[net], y - 0.15, end, y + 0.15)
    # the trunk's arrival: A goes on as its rail; CB, B and VSS step down to theirs
    rect(c, M[3], -0.6, -0.15, 0.45, 0.15)
    rect(c, M[3], 0.15, RL["CB"], 0.45, 0.0)
    via(c, 2, 0.3, RL["CB"])
    rect(c, M[4], -0.6, -0.15, 1.05, 0.15)
    rect(c, M[4], 0.75, RL["B"], 1.05, 0.0)
    stack(c, 0.9, RL["B"], 2, 4)
    rect(c, M[1], -0.6, -0.15, 1.65, 0.15)
    rect(c, M[1], 1.35, RL["VDD"] - 2.8, 1.65, 0.0)
    via(c, 1, 1.5, RL["VSS"])
    c.add(gdstk.Reference(dev["d_ptap"], (1.25, RL["VDD"] - 2.9)))     # NMOS bulk: its Metal1 meets the VSS stub
    # PMOS bulk: an n-tap, a Metal3 drop to the VDD rail
    c.add(gdstk.Reference(dev["d_ntap"], (2.1, 2.0)))
    stack(c, 2.6, 2.5, 1, 3)
    rect(c, M[3], 2.45, RL["VDD"], 2.75, 2.5)
    via(c, 2, 2.6, RL["VDD"])
    ptop = max(p.bounding_box()[1][1] for p in c.get_polygons(layer=1, datatype=0))
    rect(c, NWELL, 1.6, 1.0, xe, ptop + 0.5)
    lib.add(c)
    return c, xe


# ---- paths that follow the octagon ----
def stair(p, q):
    """Staircase from p to q, starting and ending with half steps along p's side."""
    (x0, y0), (x1, y1) = p, q
    dx, dy = x1 - x0, y1 - y0
    n = max(1, int(math.ceil(max(abs(dx), abs(dy)) / STEP)))
    sx, sy = dx / n, dy / n
    pts = [(x0, y0)]
    x, y = x0, y0
    vertical_first = abs(x0) > abs(y0)       # leaving a west/east side: go along it first
    for i in range(n):
        if vertical_first:
            y += sy / 2 if i == 0 else sy
            pts.append((x, y))
            x += sx
            pts.append((x, y))
        else:
            x += sx / 2 if i == 0 else sx
            pts.append((x, y))
            y += sy
            pts.append((x, y))
    # finish on q
    if vertical_first:
        pts.append((x1, y1))
    else:
        pts.append((x1, y1))
    return pts


def ring_path(r, t_s, sides="WNE"):
    """The C of radius r over the sides W, N, E (from the south-west to the south-east end)."""
    pts = []
    order = list(sides)
    for i, s in enumerate(order):
        a = to_global(s, -t_s, r)
        b = to_global(s, t_s, r)
        if pts:
            pts += stair(pts[-1], a)[1:]
        else:
            pts.append(a)
        pts.append(b)
    return pts


def arc_lengths(pts):
    s = [0.0]
    for (x0, y0), (x1, y1) in zip(pts, pts[1:]):
        s.append(s[-1] + abs(x1 - x0) + abs(y1 - y0))
    return s


def cut(pts, s0, s1):
    """The part of a polyline between arc positions s0 < s1."""
    s = arc_lengths(pts)
    out = []
    for i in range(len(pts) - 1):
        a, b = s[i], s[i + 1]
        if b < s0 or a > s1 or b == a:
            continue
        (x0, y0), (x1, y1) = pts[i], pts[i + 1]
        f0 = max(0.0, (s0 - a) / (b - a))
        f1 = min(1.0, (s1 - a) / (b - a))
        p = (x0 + (x1 - x0) * f0, y0 + (y1 - y0) * f0)
        q = (x0 + (x1 - x0) * f1, y0 + (y1 - y0) * f1)
        if not out:
            out.append(p)
        out.append(q)
    return out


def trunk(cell, pts, layers=(1, 2, 3, 4)):
    for m in layers:
        wire(cell, M[m], pts, 0.3)


# ---- the coarse bank's plan: (row, side) -> list of what each position holds ----
def coarse_plan():
    """Each ring's cells in order from its south-west end (W side from the south, N from the
    west, E from the north) and the south sector's row R3; entries: bit number, 'fp'/'fn' (a
    fixed cell, its plate under the TP or TN finger) or None."""
    ring = {}
    def fill(k, items):
        n = ROWS[k][1] * 3
        assert len(items) == n, (k, len(items), n)
        ring[k] = items
    fill(0, [6] * 24)
    fill(1, [6] * 24)
    fill(2, [6] * 16 + [5] * 8)
    fill(3, [4] * 6 + [5] * 12)
    fill(4, [4] * 6 + [5] * 12)
    fill(5, [4, "fp", 4, 4, "fn", 4, "fp", "fn"] + [2] * 4)   # bit 4's run round the corner: its trunk's load
    fill(6, [3] * 8 + [None] * 4)
    south_r3 = [0, "fp", "fn", "fp", "fn", "fp", 1, 1]     # S frame t = -35 ... 35 (global x 35 ... -35)
    return ring, south_r3


def main():
    os.makedirs(OUT, exist_ok=True)
    devpath = os.path.join(OUT, "kit_devices.gds")
    kit_devices(devpath)
    kit = gdstk.read_gds(devpath)
    lib = gdstk.Library("kurrin_coil_banks", unit=1e-6, precision=1e-9)
    dev = {}
    for c in kit.cells:
        if c.name == "kit_devices":
            continue
        lib.add(c)
        dev[c.name] = c
    u = unit_cell(lib, dev)
    fxp, fxn = fix_cell(lib, dev, True), fix_cell(lib, dev, False)
    fp = fine_cell(lib, dev)

    def mirror(c):
        """The cell mirrored within its 7 um: its TP finger on the right, TN on the left."""
        m = gdstk.Cell(c.name + "_m")
        m.add(gdstk.Reference(c, (CELL, 0.0), rotation=math.pi, x_reflection=True))
        lib.add(m)
        return m

    mir_of = {u.name: mirror(u), fxp.name: mirror(fxp), fxn.name: mirror(fxn)}

    def mir(s, t):
        """Every other column of the west, north and east sectors is mirrored, so that a finger's
        neighbour across the column gap is of its own net (TP beside TP, TN beside TN)."""
        return s != "S" and int(round((t + 35.0) / 10.0)) % 2 == 1

    cb = gdstk.Cell("dco_cbank")
    fb = gdstk.Cell("dco_fbank")
    ring, south_r3 = coarse_plan()

    # -- coarse rings: cells, trunks --
    deepest = {}        # (side, t) -> innermost r0 of a cell whose fingers must reach it
    ring_ends = []      # (bit, row k, (end, point)): where each bit's trunk segment meets its stack
    for k, (rc, n) in enumerate(ROWS):
        r0 = rc - CELL / 2
        t_s = max(cols(n)) + CELL / 2 + 0.8
        items = ring[k]
        pos = [(s, t) for s in "WNE" for t in cols(n)]
        runs = []       # (bit, first index, last index); fixed cells inside a bit's run don't end it
        for i, it in enumerate(items):
            if isinstance(it, int) and (not runs or runs[-1][0] != it):
                runs.append([it, i, i])
            elif isinstance(it, int):
                runs[-1][2] = i
        for i, ((s, t), it) in enumerate(zip(pos, items)):
            if it is None:
                continue
            cellref = u if isinstance(it, int) else (fxp if it == "fp" else fxn)
            if mir(s, t):
                cellref = mir_of[cellref.name]
            x, y = to_global(s, t - CELL / 2, r0)
            cb.add(gdstk.Reference(cellref, (x, y), rotation=ROT[s]))
            deepest[(s, t)] = min(deepest.get((s, t), 1e9), r0)
        for bit, a, b in runs:
            sa, ta = pos[a]
            sb, tb = pos[b]
            for m in (1, 2, 3, 4):       # each line of the trunk on its own track
                r_m = r0 + TRKY[m]
                path = ring_path(r_m, t_s)
                s_len = arc_lengths(path)
                seg_len = {"W": 0.0, "N": s_len[path.index(to_global("N", -t_s, r_m))],
                           "E": s_len[path.index(to_global("E", -t_s, r_m))]}
                if a == 0:
                    piece = cut(path, 0.0, seg_len[sb] + (tb + CELL / 2 + 0.3 + t_s))
                else:
                    piece = cut(path, seg_len[sa] + (ta - CELL / 2 - 0.3 + t_s), s_len[-1])
                wire(cb, M[m], piece, 0.3)
            # at the ring's end the four lines step into one stack, which runs on to the bit's bias
            side, tt = ("W", -t_s) if a == 0 else ("E", t_s)
            for m in (1, 2, 3, 4):
                wire(cb, M[m], [to_global(side, tt, r0 + TRKY[m]), to_global(side, tt, r0 + R_STACK)], 0.3)
            ring_ends.append((bit, k, ("SW" if a == 0 else "SE", to_global(side, tt, r0 + R_STACK))))

    # -- south sector, row R3: bits 1 and 0 and fixed cells --
    rc = ROWS[2][0]
    r0 = rc - CELL / 2
    for t, it in zip(cols(8), south_r3):
        x, y = to_global("S", t - CELL / 2, r0)
        cellref = u if isinstance(it, int) else (fxp if it == "fp" else fxn)
        cb.add(gdstk.Reference(cellref, (x, y), rotation=ROT["S"]))
        deepest[("S", t)] = min(deepest.get(("S", t), 1e9), r0)

    # -- fine bank: south rows R1, R2, two units a cell --
    fdeep = {}
    ft = 0
    ft_ends = []
    for k in (0, 1):
        rc = ROWS[k][0]
        r0 = rc - CELL / 2
        for t in cols(8):
            x, y = to_global("S", t - CELL / 2, r0)
            fb.add(gdstk.Reference(fp, (x, y), rotation=ROT["S"]))
            fdeep[("S", t)] = min(fdeep.get(("S", t), 1e9), r0)
            # the two FT lines: Metal2 from each unit's FT wire to its track in the gap on the cell's left
            trk = [-0.9, -1.5] if k == 0 else [-2.1, -2.7]
            for yo, tr in ((3.5, trk[0]), (0.0, trk[1])):
                t0 = t - CELL / 2
                seg = [(t0 + 0.82, r0 + yo + 0.2), (t0 + tr, r0 + yo + 0.2), (t0 + tr, R_TURN + 1.0)]
                wire(fb, M[2], [to_global("S", a, b) for a, b in seg], 0.3)
                ft_ends.append((ft, to_global("S", t0 + tr, R_TURN + 0.5)))
                ft += 1
        # the row's VSS trunk (Metal1) to the south-east corner, joined there for both rows
        t_s = 41.0
        r_tr = r0 + TRKY[1]
        wire(fb, M[1], [to_global("S", -t_s, r_tr), to_global("S", t_s, r_tr)], 0.3)
    for n, p in ft_ends:
        label(fb, 2, f"FT{n}", *p)

    # -- south row R3's trunk pieces: bit 0 at its east end, bit 1 at its west end --
    r03 = ROWS[2][0] - CELL / 2
    r_tr3 = r03 + R_STACK
    for m in (1, 2, 3, 4):
        for ta, tb, te in ((-39.3, -35 + CELL / 2 + 0.3, -39.3), (25 - CELL / 2 - 0.3, 39.3, 39.3)):
            wire(cb, M[m], [to_global("S", ta, r03 + TRKY[m]), to_global("S", tb, r03 + TRKY[m])], 0.3)
            wire(cb, M[m], [to_global("S", te, r03 + TRKY[m]), to_global("S", te, r_tr3)], 0.3)

    # -- the hub: each bit's bias where its plate lines end --
    blocks = {k: bias_block(lib, dev, k) for k in range(7)}
    XO = 37.0                              # a block's trunk end (its A rail's y) at x = -+37.6
    YCOL = {6: -44.0, 4: -32.0, 3: -20.0, 5: -44.0, 2: -20.0, 1: -71.0, 0: -71.0}   # 0, 1, 2: nearest their units
    left = {3, 4, 6, 1}
    YC = {}
    for order in ((3, 4, 6, 1), (2, 5, 0)):     # stacked down each side, 0.4 um apart
        floor = 1e9
        for k in order:
            bb = blocks[k][0].bounding_box()
            YC[k] = min(YCOL[k], floor - 0.4 - bb[1][1])
            floor = YC[k] + bb[0][1]
        if floor < -79.3:
            sys.exit(f"banks.py: the hub's blocks reach y {floor:.2f}, into row R3's trunk")
    boxes = []
    for k, (blk, xe) in blocks.items():
        if k in left:
            cb.add(gdstk.Reference(blk, (-XO, YC[k])))
            bb = blk.bounding_box()
            boxes.append((k, -XO + bb[0][0], YC[k] + bb[0][1], -XO + bb[1][0], YC[k] + bb[1][1]))
        else:              # mirrored: the trunk arrives from the east
            cb.add(gdstk.Reference(blk, (XO, YC[k]), rotation=math.pi, x_reflection=True))
            bb = blk.bounding_box()
            boxes.append((k, XO - bb[1][0], YC[k] + bb[0][1], XO - bb[0][0], YC[k] + bb[1][1]))
    for i, a in enumerate(boxes):
        for b in boxes[i + 1:]:
            if a[1] < b[3] and b[1] < a[3] and a[2] < b[4] and b[2] < a[4]:
                sys.exit(f"banks.py: bias blocks {a[0]} and {b[0]} overlap: {a} {b}")
    # the rings' ends to the blocks: down to the bit's collector, along it, a jog, into the block
    ends = {}
    for bit, k, (side, p) in ring_ends:
        ends.setdefault(bit, []).append(p)
    for bit, pts in ends.items():
        sx = -1 if bit in left else 1
        for (x, y) in pts:
            trunk(cb, [(x, y), (x, YCOL[bit])])
        xs = [x for x, _ in pts]
        far = max(xs, key=abs)
        jog = sx * (XO + 1.3)
        trunk(cb, [(far, YCOL[bit]), (jog, YCOL[bit]), (jog, YC[bit]), (sx * (XO + 0.6), YC[bit])])
    for bit, x in ((1, -39.3), (0, 39.3)):
        trunk(cb, [(x, -r_tr3), (x, YC[bit]), (math.copysign(XO + 0.6, x), YC[bit])])

    # -- feeds from the core: Metal3 up the column gaps at x -10 and +10, the hub's bus --
    FEED_L = {"VSS": -11.2, "CB4": -10.6, "CB3": -10.0, "CB1": -9.4, "CB6": -8.8}
    FEED_R = {"VDD": 8.8, "CB0": 9.4, "CB2": 10.0, "CB5": 10.6}
    BUS_L = dict(FEED_L, VDD=-8.2, VM=-7.6)
    BUS_R = dict(FEED_R, VSS=8.2, VM=7.6)
    Y_OUT = -R_TURN - 1.0
    y_hi = {}
    for k, (blk, xe) in blocks.items():
        bus = BUS_L if k in left else BUS_R
        sx = -1 if k in left else 1
        for net in ("CB", "VSS", "VDD", "VM"):
            name = f"CB{k}" if net == "CB" else net
            y = YC[k] + rails(k)[net]
            x_end = sx * (XO - xe)
            xt = bus[name]
            rect(cb, M[2], x_end, y - 0.15, xt - sx * 0.2, y + 0.15)
            via(cb, 2, xt, y)
            y_hi[(sx, name)] = max(y_hi.get((sx, name), -1e9), y)
    # divider and VM capacitor cells at the hub's top
    Y_DIV = -18.0                          # the upper resistor's origin
    Y_CAPS = -9.5
    y_hi[(-1, "VDD")] = max(y_hi[(-1, "VDD")], Y_DIV + 5.28)
    y_hi[(-1, "VM")] = max(y_hi[(-1, "VM")], -10.8)
    y_hi[(1, "VM")] = max(y_hi[(1, "VM")], -10.8)
    y_hi[(-1, "VSS")] = max(y_hi[(-1, "VSS")], -11.5)
    y_hi[(1, "VSS")] = max(y_hi.get((1, "VSS"), -1e9), Y_DIV - 7.28)
    for name, x in FEED_L.items():
        rect(cb, M[3], x - 0.15, Y_OUT, x + 0.15, y_hi[(-1, name)] + 0.15)
        label(cb, 3, name, x, Y_OUT + 0.5)
    for name, x in FEED_R.items():
        rect(cb, M[3], x - 0.15, Y_OUT, x + 0.15, y_hi[(1, name)] + 0.15)
        label(cb, 3, name, x, Y_OUT + 0.5)
    Y_BR = -78.0
    for (name, xa, xb, yb) in (("VDD", FEED_R["VDD"], BUS_L["VDD"], Y_BR), ("VSS", FEED_L["VSS"], BUS_R["VSS"], Y_BR + 0.7)):
        rect(cb, M[4], min(xa, xb) - 0.15, yb - 0.15, max(xa, xb) + 0.15, yb + 0.15)
        via(cb, 3, xa, yb)
        via(cb, 3, xb, yb)
        sx = -1 if xb < 0 else 1
        rect(cb, M[3], xb - 0.15, yb, xb + 0.15, y_hi[(sx, name)] + 0.15)
    for sx, key in ((-1, "VM"), (1, "VM")):
        x = BUS_L["VM"] if sx < 0 else BUS_R["VM"]
        ylo = min(YC[k] + rails(k)["VM"] for k in blocks if (k in left) == (sx < 0))
        rect(cb, M[3], x - 0.15, ylo - 0.15, x + 0.15, -10.8)
    label(cb, 3, "VM", BUS_L["VM"], -12.0)
    # the divider: two rhigh in a column, VDD - VM above VM - VSS
    XR = -2.2
    for yr in (Y_DIV, Y_DIV - 7.0):
        cb.add(gdstk.Reference(dev["d_rvm"], (XR, yr)))
    xm = XR + 0.5
    rect(cb, M[1], xm - 0.15, Y_DIV - 7.0 + 5.15, xm + 0.15, Y_DIV - 0.15)      # the two VM ends joined
    for yy, xt in ((Y_DIV + 5.28, BUS_L["VDD"]), (Y_DIV - 0.28, BUS_L["VM"]), (Y_DIV - 7.28, BUS_R["VSS"])):
        via(cb, 1, xm, yy)
        rect(cb, M[2], min(xm, xt) - 0.2, yy - 0.15, max(xm, xt) + 0.2, yy + 0.15)
        via(cb, 2, xt, yy)
    # VM's 20 capacitor cells (5.8 um MIM, 7 x 7 um of Metal5): tops (TopMetal1) a comb to VM,
    # bottoms (Metal5) a comb to VSS
    xs_c = [-15.5, -7.5, 0.5, 8.5]
    for i, x0 in enumerate(xs_c):
        for j in range(5):
            cb.add(gdstk.Reference(dev["d_cvm"], (x0 + 0.6, Y_CAPS + 8.0 * j + 0.6)))
        rect(cb, M[6], x0 + 2.68, Y_CAPS - 2.3, x0 + 4.32, Y_CAPS + 8.0 * 4 + 6.5)
        rect(cb, M[5], x0 + 3.0, Y_CAPS, x0 + 4.0, Y_CAPS + 8.0 * 4 + 9.0)
    rect(cb, M[6], xs_c[0] + 2.68, Y_CAPS - 2.3, xs_c[-1] + 4.32, Y_CAPS - 0.66)
    rect(cb, M[5], xs_c[0] + 3.0, Y_CAPS + 8.0 * 4 + 8.0, xs_c[-1] + 4.0, Y_CAPS + 8.0 * 4 + 9.0)
    for xv in (BUS_L["VM"], BUS_R["VM"]):
        via(cb, 5, xv, -11.1)
        rect(cb, M[5], xv - 0.31, -11.41, xv + 0.31, -10.79)
        stack(cb, xv, -11.1, 3, 5)
        rect(cb, M[6], xv - 0.82, -11.92, xv + 0.82, Y_CAPS - 0.66)
    rect(cb, M[5], BUS_L["VSS"] - 0.3, -11.8, BUS_L["VSS"] + 0.3, Y_CAPS + 0.5)
    stack(cb, BUS_L["VSS"], -11.5, 3, 5)

    # the fine bank's own VSS (its rows' Metal1 trunks up to the VSS feed) and its VDD pin, each on
    # the coarse bank's feed line where the two banks sit together
    xv = FEED_L["VSS"]
    ys = [-(ROWS[k][0] - CELL / 2 + TRKY[1]) for k in (0, 1)]
    rect(fb, M[3], xv - 0.15, Y_OUT, xv + 0.15, max(ys) + 0.2)
    for y in ys:
        stack(fb, xv, y, 1, 3)
    label(fb, 3, "VSS", xv, Y_OUT + 0.5)
    rect(fb, M[3], FEED_R["VDD"] - 0.15, Y_OUT, FEED_R["VDD"] + 0.15, Y_OUT + 2.0)
    label(fb, 3, "VDD", FEED_R["VDD"], Y_OUT + 0.5)

    # -- the rake: fingers over every column with a cell, spines, leads --
    def fingers(cell, deep):
        for (s, t), r_bot in deep.items():
            t0 = t - CELL / 2
            (p0, p1), (n0, n1) = FING[mir(s, t)]
            for x0, x1, r_top, sp in ((p0, p1, SP_TP[1], SP_TP), (n0, n1, SP_TN[1], SP_TN)):
                a = to_global(s, t0 + x0, r_bot)
                b = to_global(s, t0 + x1, r_top)
                rect(cell, M[6], a[0], a[1], b[0], b[1])
                xc = t0 + (x0 + x1) / 2
                rc_ = (sp[0] + sp[1]) / 2
                a5 = to_global(s, xc - 0.31, rc_ - 0.81)
                b5 = to_global(s, xc + 0.31, rc_ + 0.81)
                rect(cell, M[5], a5[0], a5[1], b5[0], b5[1])     # one Metal5 landing for both cuts
                for dy in (-0.5, 0.5):
                    gx, gy = to_global(s, xc, rc_ + dy)
                    via(cell, 5, gx, gy)
                    for dx in (-0.45, 0.0, 0.45):
                        hx, hy = to_global(s, xc + dx, rc_ + dy)
                        via(cell, 4, hx, hy)

    fingers(cb, deepest)
    fingers(fb, fdeep)

    def spine_c(rmid):
        """A spine's C: two halves from the gap at the top centre round to the bottom centre."""
        left = [to_global("N", -2.0, rmid), to_global("N", -SP_T, rmid)]
        left += stair(left[-1], to_global("W", SP_T, rmid))[1:]
        left.append(to_global("W", -SP_T, rmid))
        left += stair(left[-1], to_global("S", SP_T, rmid))[1:]
        left.append(to_global("S", 0.0, rmid))
        right = [to_global("N", 2.0, rmid), to_global("N", SP_T, rmid)]
        right += stair(right[-1], to_global("E", -SP_T, rmid))[1:]
        right.append(to_global("E", SP_T, rmid))
        right += stair(right[-1], to_global("S", -SP_T, rmid))[1:]
        right.append(to_global("S", 0.0, rmid))
        return left, right

    for sp in (SP_TN, SP_TP):
        rmid = (sp[0] + sp[1]) / 2
        for half in spine_c(rmid):
            wire(cb, M[4], half, 2.0)
        # the fine bank's own stretch of each spine (the same metal in the south sector)
        wire(fb, M[4], [to_global("S", -SP_T, rmid), to_global("S", SP_T, rmid)], 2.0)
    # leads at the bottom centre: TP on Metal4 from its spine to the turn's outer edge, TN climbing
    # to Metal3 at its spine and passing under the TP spine
    for cell in (cb, fb):
        rect(cell, M[4], -0.15 - 0.0, -SP_TP[0], 0.15, -R_TURN)
        label(cell, 4, "TP", 0.0, -R_TURN + 0.5)
        tn_y = -(SP_TN[0] + SP_TN[1]) / 2
        via(cell, 3, 1.0, tn_y)
        rect(cell, M[3], 0.85, tn_y, 1.15, -R_TURN)
        label(cell, 3, "TN", 1.0, -R_TURN + 0.5)

    lib.add(cb)
    lib.add(fb)
    # the coil's outline as a marker (never drawn: it stays a pi model)
    top = gdstk.Cell("banks_coil")
    top.add(gdstk.Reference(cb))
    top.add(gdstk.Reference(fb))
    for rr, layer in ((R_IN, COIL_IN), (R_TURN, COIL_TURN)):
        a = rr * TAN
        pts = [(a, rr), (rr, a), (rr, -a), (a, -rr), (-a, -rr), (-rr, -a), (-rr, a), (-a, rr)]
        top.add(gdstk.Polygon(pts, layer=layer[0], datatype=layer[1]))
    lib.add(top)
    for name in ("dco_cbank", "dco_fbank", "banks_coil"):
        sub = gdstk.Library("kurrin_coil_banks", unit=1e-6, precision=1e-9)
        c = lib[name]
        sub.add(c, *c.dependencies(True))
        sub.write_gds(os.path.join(OUT, f"{name}.gds"))
    print(f"banks.py: wrote {OUT}/dco_cbank.gds, dco_fbank.gds, banks_coil.gds")


if __name__ == "__main__":
    main()
