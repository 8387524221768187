# ==============================================================================
# rx_frontend.py                   layout of the receiver front end, SG13G2
# ==============================================================================

import os
import sys

import pya

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from footprint import footprint_error

OUT = "build/gds/rx_frontend.gds"

ACTIV, POLY, CONT, PSD, NWELL = (1, 0), (5, 0), (6, 0), (14, 0), (31, 0)
METAL = {1: (8, 0), 2: (10, 0), 3: (30, 0), 4: (50, 0), 5: (67, 0), 6: (126, 0)}
VIA   = {1: (19, 0), 2: (29, 0), 3: (49, 0), 4: (66, 0)}
TOPVIA = (125, 0)
PORTS = ["inp", "inn", "sgn", "c0", "c1", "c2", "c3", "c4", "c5", "out", "vdd", "vss", "sp", "sn", "vbp"]

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("rx_frontend")
labels = {}


# ------------------------------------------------------------------------------
# Drawing primitives
# ------------------------------------------------------------------------------
# Tracks on Metal2 and Metal4 are as wide as a via pad, so pads leave no notch.
# Metal3 lines stay at the minimum width and enclose their vias themselves.

def box(layer, x1, y1, x2, y2):
    top.shapes(layout.layer(*layer)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def horizontal(metal, x1, x2, y, width=0.29):
    x1, x2 = min(x1, x2) - 0.145, max(x1, x2) + 0.145
    grow = max(0.0, 0.5 - (x2 - x1)) / 2                       # area rule
    box(METAL[metal], x1 - grow, y - width / 2, x2 + grow, y + width / 2)


def vertical(metal, x, y1, y2, width=0.2, record=True):
    box(METAL[metal], x - width / 2, min(y1, y2) - 0.145, x + width / 2, max(y1, y2) + 0.145)
    if metal == 3 and record:
        wiring.obstacle(x, y1, y2, width)


def cut(level, x, y):
    box(VIA[level], x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def via(level, x, y):
    cut(level, x, y)
    for metal in (level, level + 1):
        box(METAL[metal], x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def stack(x, y, low, high):
    """Vias from metal low up to the wire on metal high."""
    box(METAL[low], x - 0.145, y - 0.145, x + 0.145, y + 0.145)
    for level in range(low, high):
        cut(level, x, y)
        if level > low:
            box(METAL[level], x - 0.145, y - 0.26, x + 0.145, y + 0.26)


def lift(x, y):
    """Via1 from a lone contact, with enough Metal1 for the area rule."""
    cut(1, x, y)
    box(METAL[1], x - 0.18, y - 0.145, x + 0.18, y + 0.145)
    box(METAL[2], x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def label(text, metal, x, y):
    labels[text] = (metal, x, y)


def tap(x1, x2, y1, y2, well, margin=0.0):
    """Well (n+) or substrate (p+) tie. Margin keeps the contacts clear of ends that abut other ties."""
    box(ACTIV, x1, y1, x2, y2)
    box(METAL[1], x1, y1, x2, y2)
    if not well:
        box(PSD, x1 - 0.03, y1 - 0.03, x2 + 0.03, y2 + 0.03)
    upright = y2 - y1 > x2 - x1
    a1, a2 = (y1 + margin, y2 - margin) if upright else (x1 + margin, x2 - margin)
    count = int((a2 - a1 - 0.3) / 0.36) + 1
    start = round(((a1 + a2) / 2 - 0.18 * (count - 1)) / 0.005) * 0.005
    middle = (x1 + x2) / 2 if upright else (y1 + y2) / 2
    for n in range(count):
        x, y = (middle, start + 0.36 * n) if upright else (start + 0.36 * n, middle)
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


class Fet:
    """A kit MOS PCell with the lower left corner of its active area at x, y."""

    def __init__(self, kind, x, y, w, l, ng=1):
        cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                  {"w": f"{w:g}u", "l": f"{l:g}u", "ng": ng})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))
        self.x, self.bottom, self.top, self.l = x, y, y + w / ng, l

    def strip(self, j):
        return self.x + 0.15 + j * (self.l + 0.38)

    def gate(self, i):
        return self.x + 0.34 + self.l / 2 + i * (self.l + 0.38)

    def head(self, i, up, level=0.0):
        """Gate contact beyond the active area, raised by level to clear a lower bar. Returns its y."""
        x, sign = self.gate(i), 1 if up else -1
        edge = self.top if up else self.bottom
        half = max(self.l, 0.3) / 2
        box(POLY, x - self.l / 2, edge, x + self.l / 2, edge + sign * (0.18 + level))
        box(POLY, x - half, edge + sign * (0.18 + level), x + half, edge + sign * (0.48 + level))
        box(CONT, x - 0.08, edge + sign * (0.25 + level), x + 0.08, edge + sign * (0.41 + level))
        box(METAL[1], x - 0.08, edge + sign * (0.185 + level), x + 0.08, edge + sign * (0.475 + level))
        return edge + sign * (0.33 + level)

    def bar(self, first, last, y):
        box(METAL[1], self.gate(first) - 0.08, y - 0.145, self.gate(last) + 0.08, y + 0.145)

    def via(self, j, y):
        via(1, self.strip(j), y)

    def extend(self, j, y):
        x = self.strip(j)
        box(METAL[1], x - 0.08, self.bottom if y < self.bottom else self.top, x + 0.08, y)

    def tie(self, i, strips, rail, up=False):
        """Dummy gate i on the given strips, all carried out to a rail."""
        pad = self.head(i, up)
        xs = [self.gate(i)] + [self.strip(j) for j in strips]
        box(METAL[1], min(xs) - 0.08, pad - 0.145, max(xs) + 0.08, pad + 0.145)
        for j in strips:
            self.extend(j, pad)
            self.extend(j, rail)


def fingers(kind, x, y, l, gates, wf=2.0):
    return Fet(kind, x, y, wf * gates, l, gates)


class Turned:
    """A kit MOS PCell turned by 90 degrees: source strip below, drain strip above."""

    def __init__(self, kind, x, y, w, l=0.13):
        cell = layout.create_cell("nmos" if kind == "n" else "pmos", "SG13_dev",
                                  {"w": f"{w:g}u", "l": f"{l:g}u", "ng": 1})
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(1, False, x + w, y)))
        self.x, self.right = x, x + w
        self.source, self.drain, self.gate = y + 0.15, y + l + 0.53, y + 0.34 + l / 2

    def head(self, left):
        edge, sign = (self.x, -1) if left else (self.right, 1)
        box(POLY, edge + sign * 0.18, self.gate - 0.15, edge + sign * 0.48, self.gate + 0.15)
        box(CONT, edge + sign * 0.25, self.gate - 0.08, edge + sign * 0.41, self.gate + 0.08)
        box(METAL[1], edge + sign * 0.185, self.gate - 0.08, edge + sign * 0.475, self.gate + 0.08)
        return edge + sign * 0.33


# ------------------------------------------------------------------------------
# Metal3 columns and Metal4 buses
# ------------------------------------------------------------------------------
# Every Metal3 line is entered here before the DAC's own lines are chosen, so
# that a line from the logic or a switch pair takes a free column, or a Metal4
# jog below the buses to one. Lines of one net in one column become one line.

class Wiring:
    SPACE = 0.21

    def __init__(self):
        self.lines = []                        # [net, x, low, high, half width, via2 ys, via3 ys]
        self.jogs = []                         # (y, x1, x2)

    def obstacle(self, x, y1, y2, width):
        self.lines.append([None, x, min(y1, y2), max(y1, y2), width / 2, set(), set()])

    def add(self, net, x, y1, y2, via2=(), via3=()):
        low, high = min(y1, y2), max(y1, y2)
        for line in self.lines:
            if line[0] == net and abs(line[1] - x) < 1e-6 and low < line[3] + 0.6 and line[2] < high + 0.6:
                line[2], line[3] = min(line[2], low), max(line[3], high)
                line[5].update(via2)
                line[6].update(via3)
                return
        self.lines.append([net, x, low, high, 0.1, set(via2), set(via3)])

    def clash(self, net, x, y1, y2):
        low, high = min(y1, y2), max(y1, y2)
        for other, ox, olow, ohigh, half, _, _ in self.lines:
            if other == net and abs(ox - x) < 1e-6:
                continue
            if abs(ox - x) < 0.1 + half + self.SPACE - 1e-6 and olow < high + 0.5 and low < ohigh + 0.5:
                return True
        return False

    def jog_clash(self, y, x1, x2):
        x1, x2 = min(x1, x2), max(x1, x2)
        return any(abs(y - oy) < 0.5 - 1e-6 and ox1 < x2 + 0.5 and x1 < ox2 + 0.5 for oy, ox1, ox2 in self.jogs)

    def route(self, net, starts, top, levels):
        """Metal3 from the first free start up to top, with a Metal4 jog where no start's column is free."""
        for x in starts:
            if not self.clash(net, x, starts[x], top):
                self.add(net, x, starts[x], top, via3=[top])
                return x
        x0 = next(iter(starts))
        y0 = starts[x0]
        own = sorted({line[1] for line in self.lines if line[0] == net}, key=lambda x: abs(x - x0))
        grid = sorted((round(3.8 + 0.02 * n, 3) for n in range(1860)), key=lambda x: abs(x - x0))
        for level in levels:
            if self.clash(net, x0, y0, level):
                continue
            for x in own + grid:
                if abs(x - x0) < 1e-6 or self.jog_clash(level, x0, x) or self.clash(net, x, level, top):
                    continue
                self.add(net, x0, y0, level, via3=[level])
                self.add(net, x, level, top, via3=[level, top])
                self.jogs.append((level, min(x0, x), max(x0, x)))
                horizontal(4, x0, x, level)
                return x0
        raise RuntimeError(f"rx_frontend: no Metal3 column for {net} from {x0:.2f}")

    def draw(self, buses):
        """Every line and its cuts, and a bus for each net that reaches it from two columns or more."""
        columns = {net: sorted({line[1] for line in self.lines if line[0] == net and y in line[6]})
                   for net, y in buses.items()}
        for net, x, low, high, _, via2, via3 in self.lines:
            if net is None:
                continue
            vertical(3, x, low, high, record=False)
            for y in via2:
                cut(2, x, y)
            for y in via3:
                if buses.get(net) != y or len(columns[net]) > 1:
                    cut(3, x, y)
        for net, y in buses.items():
            if len(columns[net]) > 1:
                horizontal(4, columns[net][0], columns[net][-1], y)


wiring = Wiring()


# ------------------------------------------------------------------------------
# Floorplan
# ------------------------------------------------------------------------------
# From the bottom: DAC logic, DAC switches, the PMOS source array, the
# amplifier's PMOS load, its three NMOS rows, then the coupling capacitors.
# The block is mirrored about XC. The sp and sn trunks come down from the
# capacitors on Metal3 at XC - 1.2 and XC + 1.2, with vbp between them. Each
# NMOS gate is kept 0.3 um from the pSD of its substrate tie (pSD.j). The
# gate bars of the input pair (sp above, sn below) and of the sense loads
# keep 0.5 um or more from the ties beside them, since the pulse on sp and
# sn develops across 500 ohm and their capacitance slows it. xn1 of the DAC
# reference lies right of the lower tail row, and xn2 and the rhigh stand in
# the column right of the n-well, opposite the bias rppd.

XC          = 22.3
X0          = 4.21                             # active area of source unit 0
PITCH       = 1.4
CAP_W       = 20.6                             # 3.04 pF a side, under the 30 um slit limit
CAP_L       = 98.2
CAP_GAP     = 1.29                             # axis to each MIM edge, as wide as the strip allows

RING        = (0.35, 2 * XC - 0.35)            # substrate ring sides
WELL        = (3.0, 2 * XC - 3.0)              # n-well sides
RING_BOTTOM = 0.30
LOGIC_N     = 1.80                             # top of the DAC's NMOS
WELL_BOTTOM = 2.61
LOGIC_P     = 3.15                             # bottom of the DAC's PMOS
WELL_TIE    = 4.32
SWITCH      = 6.00
TRACK       = {"sgn": 5.0, "sgnb": 5.5, "sp": 6.85, "sn": 7.9}
T0, T1, T2  = 8.05, 14.80, 21.55               # well ties of the source array
ROWS        = [8.72, 12.47, 15.47, 19.22]
LOAD        = 22.22
WELL_TOP    = 25.00
TIE3        = 25.40                            # substrate ties under each NMOS row
N3          = TIE3 + 0.67
TIE2        = N3 + 2 + 0.7
N2          = TIE2 + 0.67
TIE1        = N2 + 2.5 + 1.275 + 0.5
N1          = TIE1 + 0.34 + 1.2
TIE0        = N1 + 2 + 1.2
CAP_Y       = TIE0 + 0.34 + 1.2

TRUNK       = {"sp": XC - 1.2, "vbp": XC, "sn": XC + 1.2}
EDGE_TRACK  = {"sn": 0.25, "sp": 1.75}         # sp and sn over array rows 0 and 3, from the row's bottom
RISER       = {"sp": 7.0, "sn": 11.8}          # DAC's sp and sn tracks up to row 0
LINES       = {"tail": (XC - 9, XC + 9), "a": (XC - 6, XC + 6), "out": (XC - 4, XC + 4)}
ST          = 12.72                            # start-up node, from xs1 up to xs2 and xs3

# DAC: a logic slice and a switch pair for each bit, and the Metal4 buses that
# join the array's two halves to them. A slice whose g line lands on a column
# of its own bit's units in the array needs no bus on that side.
SLICE       = {0: 15.90, 3: 20.30, 2: 24.70, 1: 28.90, 4: 33.54, 5: 37.74}
SIGN        = 14.30
PAIR        = {5: 4.5, 0: 16.0, 4: 19.3, 3: 26.0, 1: 30.2, 2: 34.0}
WIDTH       = {0: 0.5, 1: 0.5, 2: 0.5, 3: 1.0, 4: 2.0, 5: 4.0}
BUS         = ({f"d{k}": 8.25 + 0.5 * (5 - k) for k in range(6)}
               | {f"g{k}": 11.25 + 0.5 * (5 - k) for k in range(6)} | {"vbd": 14.25})
JOGS        = [3.0 + 0.5 * n for n in range(10)]   # Metal4 levels under the buses

# DAC reference
XN1         = 35.02                            # gate contact over xn2's source
XN2         = (42.20, 19.30)
RHIGH       = (42.25, 3.40)
VBD_X       = 41.30                            # vbd riser from the pass gates' bus to xn2
A_X, A_Y    = 41.80, 24.60                     # xpa's drain to xn1 and xn2


def origin(slot):
    return X0 + PITCH * slot


# ------------------------------------------------------------------------------
# Coupling capacitors
# ------------------------------------------------------------------------------
# The TopMetal1 top plates carry sp and sn, and the Metal5 bottom plates the
# winding. A bottom plate puts about 20 fF on the substrate, which the
# secondary drives at a few ohms but which would slow the 500 ohm sense node.
# Each top plate leaves through a TopMetal1 tab at its inner corner, below
# the bottom plate, and reaches its trunk on Metal5.

def capacitors():
    cell = layout.create_cell("cmim", "SG13_dev", {"w": f"{CAP_W:g}u", "l": f"{CAP_L:g}u"})
    for port, plate, x in (("inp", "sp", XC - CAP_GAP - CAP_W), ("inn", "sn", XC + CAP_GAP)):
        top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, CAP_Y)))
        label(port, 5, x + CAP_W / 2, CAP_Y - 0.3)

        side = -1 if plate == "sp" else 1
        tab, drop, trunk = XC + side * (CAP_GAP + 1.04), CAP_Y - 1.21, TRUNK[plate]
        box(METAL[6], tab - 0.82, CAP_Y - 1.84, tab + 0.82, CAP_Y + 0.5)
        box(TOPVIA, tab - 0.21, drop - 0.21, tab + 0.21, drop + 0.21)
        box(METAL[5], min(tab, trunk) - 0.31, drop - 0.31, max(tab, trunk) + 0.31, drop + 0.31)
        stack(trunk, drop, 3, 5)
        vertical(3, trunk, drop, ROWS[0] + EDGE_TRACK[plate])
        label(plate, 3, trunk, drop)


# ------------------------------------------------------------------------------
# Sense loads: xnp and xnn in P P N N N N P P, in the middle of row N2
# ------------------------------------------------------------------------------

def sense_loads():
    loads = fingers("n", XC - 2.7, N2, 0.13, 10, wf=2.5)
    drains = {2: "sp", 8: "sp", 4: "sn", 6: "sn"}
    track = {"sp": N2 + 0.45, "sn": N2 + 1.25}
    for j in range(1, 10):
        if j in drains:
            loads.via(j, track[drains[j]])
        else:
            loads.extend(j, TIE2 + 0.17)
    loads.tie(0, [0], TIE2 + 0.17, up=True)
    loads.tie(9, [10], TIE2 + 0.17, up=True)
    for i in (1, 2, 7, 8):
        p_bar = loads.head(i, True)
    for i in (3, 4, 5, 6):
        n_bar = loads.head(i, True, level=0.8)         # sn's bar 0.5 um above sp's
    loads.bar(1, 8, p_bar)
    box(METAL[1], loads.gate(3) - 0.08, n_bar - 0.145, TRUNK["sn"] + 0.145, n_bar + 0.145)
    for net, bar in (("sp", p_bar), ("sn", n_bar)):
        xs = [loads.strip(j) for j, name in drains.items() if name == net] + [TRUNK[net]]
        horizontal(2, min(xs), max(xs), track[net])
        cut(2, TRUNK[net], track[net])
        stack(TRUNK[net], bar, 1, 3)


# ------------------------------------------------------------------------------
# Amplifier: input pair in row N1, tail in rows N2 and N3, PMOS load
# ------------------------------------------------------------------------------

def tail_block(x, y, gates, rail, tail_y):
    block = fingers("n", x, y, 0.13, gates)
    for j in range(1, gates):
        if j % 2:
            block.extend(j, rail)
        else:
            block.via(j, tail_y)
    block.tie(0, [0], rail, up=True)
    block.tie(gates - 1, [gates], rail, up=True)
    for i in range(1, gates - 1):
        bar = block.head(i, True)
    block.bar(1, gates - 2, bar)
    horizontal(2, block.strip(2), block.strip(gates - 2), tail_y)
    return bar


def amplifier():
    # input pair: finger pairs in A B B A order, then a tail finger and a dummy at each end
    pair = fingers("n", XC - 17.49, N1, 0.13, 68)
    track = {"out": N1 + 0.45, "tail": N1 + 1.0, "a": N1 + 1.55}
    side = lambda i: "AB"[(i - 2) // 2 % 4 in (1, 2)]
    for j in range(2, 67):
        pair.via(j, track["tail" if j % 2 == 0 else {"A": "a", "B": "out"}[side(j)]])
    pair.tie(0, [0, 1], TIE1 + 0.17)
    pair.tie(67, [67, 68], TIE1 + 0.17)
    bars = {}
    for i in range(2, 66):
        bars[side(i)] = pair.head(i, side(i) == "A")
    pair.bar(2, 65, bars["A"])
    pair.bar(4, 63, bars["B"])
    for i in (1, 66):
        y = pair.head(i, True)
        lift(pair.gate(i), y)
        vertical(2, pair.gate(i), y, track["a"], 0.29)
    horizontal(2, pair.gate(1), pair.gate(66), track["a"])
    for net in ("out", "tail"):
        horizontal(2, pair.strip(2), pair.strip(66), track[net])
    stack(TRUNK["sp"], bars["A"], 1, 3)
    stack(TRUNK["sn"], bars["B"], 1, 3)

    # tail: two blocks beside the sense loads, one centred block below
    n2_tail, n3_tail = N2 + 1.0, N3 + 1.05
    a_bars = {"left": tail_block(XC - 16.86, N2, 26, TIE2 + 0.17, n2_tail),
              "right": tail_block(XC + 3.3, N2, 26, TIE2 + 0.17, n2_tail),
              "lower": tail_block(XC - 12.39, N3, 48, TIE3 + 0.17, n3_tail)}

    # PMOS load: finger pairs in 1 2 2 1 order between dummies, every gate on a
    load = fingers("p", XC - 12.9, LOAD, 0.13, 50)
    load_track = {"out": LOAD + 0.45, "a": LOAD + 1.55}
    for j in range(1, 50):
        if j % 2:
            load.extend(j, T2 + 0.17)
        else:
            load.via(j, load_track["a" if "1221"[(j - 2) // 2 % 4] == "1" else "out"])
    load.tie(0, [0], T2 + 0.17, up=True)
    load.tie(49, [50], T2 + 0.17, up=True)
    for i in range(1, 49):
        load_bar = load.head(i, True)
    load.bar(1, 48, load_bar)
    for y in load_track.values():
        horizontal(2, load.strip(2), load.strip(48), y)

    # lines between the rows
    for x in LINES["tail"]:
        vertical(3, x, n3_tail, track["tail"])
        for y in (n3_tail, n2_tail, track["tail"]):
            cut(2, x, y)
    for x in LINES["a"]:
        vertical(3, x, load_track["a"], track["a"])
        for y in (load_track["a"], track["a"]):
            cut(2, x, y)
        for y in (load_bar, a_bars["lower"], a_bars["left" if x < XC else "right"]):
            stack(x, y, 1, 3)
    for x in LINES["out"]:
        vertical(3, x, load_track["out"], track["out"])
        for y in (load_track["out"], track["out"]):
            cut(2, x, y)
    label("out", 3, LINES["out"][1], track["out"])


# ------------------------------------------------------------------------------
# PMOS source array: sense sources, DAC units and their references
# ------------------------------------------------------------------------------
# P: xpp (drain sp)   N: xpn (sn)   M: xm3 (vbp)   Q: xm4 (n1)   R: xpd (vbd)
# A: xpa (a)   1-5: DAC bit   0, H: xs0 and xh0 in series (bit 0)   D: dummy
# Every unit is w=2u l=0.5u on its own active area. Rows 1 and 3 are
# flipped, so that rows 0 and 1 share the gate channel C1 and rows 2 and 3
# share C2. In each channel the track of the DAC gates is next to the row
# that has them. Rows 0 and 3 hold sense sources only, so sp and sn run
# 1.5 um apart at the row's edges there, each facing one vbp track. sp at the
# top of row 3 faces the amplifier's out track, as sn's gate bar does in the
# input pair, so that out couples about equally into both.
#
# The 100 units take 100 of the 104 sites, which leaves a dummy at each end
# of rows 0 and 3 only. The sense sources there set the offset, and an end
# unit without its neighbour's poly would pull sp or sn alone. Rows 1 and 2
# end in bit 5 units, where such an end moves a 16-unit bit by a small part
# of a step. xpa need not match the array, and is drawn as a unit beside
# xm3 because it sits on the vbp track there. xpd's two units stand either
# side of the axis in row 1, so that their centroid is on the axis with the
# DAC units'.

ARRAY = ["D" + "PNNP" * 6 + "D",
         "5555443" "2R" "MQPNNPQM" "R2" "3445555",
         "5555443" "0H" "MQNPPNQM" "A1" "3445555",
         "D" + "NPPN" * 6 + "D"]


def runs(pattern):
    """(unit, first, last) of each group of equal units, with the half unit's pair as one group."""
    slot = 0
    while slot < len(pattern):
        unit, last = pattern[slot], slot
        while last + 1 < len(pattern) and (pattern[last + 1] == unit or unit + pattern[last + 1] == "0H"):
            last += 1
        yield unit, slot, last
        slot = last + 1


def source_array():
    rails = [T0 + 0.17, T1 + 0.17, T1 + 0.17, T2 + 0.17]
    channel = [ROWS[0] + 2, ROWS[2] + 2]
    gate_track = {(0, "vbp"): channel[0] + 0.65, (0, "dac"): channel[0] + 1.15,
                  (1, "dac"): channel[1] + 0.65, (1, "vbp"): channel[1] + 1.15}
    slice_columns = {f"g{k}": s + 0.66 for k, s in SLICE.items()}
    vbd_gates = []
    wiring.add("vbp", XC, gate_track[0, "vbp"], N3 + 1.6)

    for r, pattern in enumerate(ARRAY):
        flipped, c, y = r in (1, 3), r // 2, ROWS[r]
        at = (lambda d: y + 2 - d) if flipped else (lambda d: y + d)
        track = {"sp": at(0.45), "dac": at(1.0), "sn": at(1.55)}
        if set(pattern) <= set("PND"):
            track = {net: y + offset for net, offset in EDGE_TRACK.items()}
        spans = {}
        for slot, unit in enumerate(pattern):
            fet = Fet("p", origin(slot), y, 2, 0.5)
            if unit == "D":
                fet.extend(0, rails[r])
                fet.tie(0, [1], rails[r], up=not flipped)
                continue
            if unit == "H":
                fet.via(0, track["sp"])             # xh0's source is xs0's drain, m0
            else:
                fet.extend(0, rails[r])
            drain = {"P": "sp", "N": "sn"}.get(unit, "dac")
            fet.via(1, track["sp"] if unit == "0" else track[drain])
            gate = "vbp" if unit in "PNMQA" else "dac"
            pad = fet.head(0, not flipped)
            vertical(1, fet.gate(0), pad, gate_track[c, gate], 0.16)
            via(1, fet.gate(0), gate_track[c, gate])
            spans.setdefault(drain, []).append(fet.strip(1))
            spans.setdefault("gate " + gate, []).append(fet.gate(0))
        for net in ("sp", "sn"):
            horizontal(2, min(spans[net] + [TRUNK[net]]), max(spans[net] + [TRUNK[net]]), track[net])
            cut(2, TRUNK[net], track[net])
        horizontal(2, min(spans["gate vbp"] + [XC]), max(spans["gate vbp"] + [XC]), gate_track[c, "vbp"])
        wiring.add("vbp", XC, gate_track[c, "vbp"], gate_track[c, "vbp"], via2=[gate_track[c, "vbp"]])

        # a drain segment over the row and a gate segment in the channel for each group
        for unit, first, last in runs(pattern):
            d_x = origin(last) + 1.03
            g_track, d_track = gate_track[c, "dac"], track.get("dac")
            if unit in "012345":
                gates = [origin(slot) + 0.59 for slot in range(first, last + 1)]
                g_x = next((x for x in gates if abs(x - slice_columns[f"g{unit}"]) < 1e-6), gates[0])
                d_first = origin(last if unit == "0" else first) + 1.03     # xs0's drain is m0
                if unit in "01":                    # clear of the lines of bit 2 in row 1
                    g_x, d_x = origin(first) + 0.15, origin(last) + 1.47
                horizontal(2, min(g_x, gates[0]), max(g_x, gates[-1]), g_track)
                horizontal(2, d_first, d_x, d_track)
                if unit == "0":                     # m0, xs0's drain to xh0's source
                    horizontal(2, origin(first) + 1.03, origin(last) + 0.15, track["sp"])
                wiring.add(f"g{unit}", g_x, g_track, BUS[f"g{unit}"], via2=[g_track], via3=[BUS[f"g{unit}"]])
                wiring.add(f"d{unit}", d_x, d_track, BUS[f"d{unit}"], via2=[d_track], via3=[BUS[f"d{unit}"]])
            elif unit == "R":                       # gate and drain on vbd, joined in the channel
                horizontal(2, d_x, d_x, d_track)
                vbd_gates += [origin(first) + 0.59, d_x]
                wiring.add("vbd", d_x, g_track, d_track, via2=[g_track, d_track])
            elif unit == "A":
                horizontal(2, d_x, d_x, d_track)
                wiring.add("a", d_x, d_track, A_Y, via2=[d_track], via3=[A_Y])
            elif unit == "M":
                horizontal(2, d_x, d_x, d_track)
                wiring.add("vbp", d_x, d_track, gate_track[c, "vbp"], via2=[d_track, gate_track[c, "vbp"]])
            elif unit == "Q":
                horizontal(2, d_x, d_x, d_track)
                wiring.add("n1", d_x, d_track, T2 + 0.17, via2=[d_track], via3=[T2 + 0.17])

    # vbd across the axis in C1, up to its bus at the right unit of xpd
    horizontal(2, min(vbd_gates), max(vbd_gates), gate_track[0, "dac"])
    wiring.add("vbd", max(vbd_gates), gate_track[0, "dac"], BUS["vbd"], via3=[BUS["vbd"]])
    label("vbp", 3, XC, channel[0] + 0.65)
    return min(line[1] for line in wiring.lines if line[0] == "n1")


# ------------------------------------------------------------------------------
# DAC switches and logic
# ------------------------------------------------------------------------------
# Each bit has a pair of turned switches under the array (xa to sp, xb to sn)
# and a logic slice: xtp, xo and xi above xtn and xj, the four c_k gates on
# one bar between them. The switches' sp and sn tracks run 1.05 um apart, sn
# above, so that it faces its own track at the bottom of row 0 of the array.
# Both rise to that row at RISER, left of the logic's lines.

def dac():
    xs = {net: [] for net in TRACK}
    drops = {}
    for k, x in PAIR.items():
        a = Turned("p", x + 0.46, SWITCH, WIDTH[k])
        b = Turned("p", a.right + 0.6, SWITCH, WIDTH[k])
        box(METAL[1], a.x, a.source - 0.08, b.right, a.source + 0.08)
        for fet, gate, drain, left in ((a, "sgn", "sp", True), (b, "sgnb", "sn", False)):
            head_x, mid = fet.head(left), (fet.x + fet.right) / 2
            vertical(1, head_x, fet.gate, TRACK[gate], 0.16)
            via(1, head_x, TRACK[gate])
            landing = min(TRACK[drain], T0 - 0.6)         # via1 clear of the well tie
            vertical(1, mid, fet.drain, landing, 0.16)
            via(1, mid, landing)
            vertical(2, mid, landing, TRACK[drain], 0.29)
            xs[gate].append(head_x)
            xs[drain].append(mid)
        drops[k] = (a, b)
    for net, x in RISER.items():
        vertical(3, x, TRACK[net], ROWS[0] + EDGE_TRACK[net])
        cut(2, x, TRACK[net])
        cut(2, x, ROWS[0] + EDGE_TRACK[net])

    # sign inverter
    n, p = Fet("n", SIGN, LOGIC_N - 0.3, 0.3, 0.13), Fet("p", SIGN, LOGIC_P, 0.6, 0.13)
    n.extend(0, RING_BOTTOM + 0.17)
    p.extend(0, WELL_TIE + 0.17)
    lift(n.strip(1), LOGIC_N - 0.15)
    p.via(1, LOGIC_P + 0.3)
    vertical(2, n.strip(1), LOGIC_N - 0.15, LOGIC_P + 0.3, 0.29)
    cut(2, n.strip(1), LOGIC_P + 0.3)
    vertical(3, n.strip(1), LOGIC_P + 0.3, TRACK["sgnb"])
    cut(2, n.strip(1), TRACK["sgnb"])
    y_n, y_p = n.head(0, True), p.head(0, False)
    box(METAL[1], n.gate(0) - 0.08, y_n - 0.145, SIGN + 1.345, y_n + 0.145)
    box(METAL[1], n.gate(0) - 0.08, y_n, n.gate(0) + 0.08, y_p)
    stack(SIGN + 1.2, y_n, 1, 3)
    vertical(3, SIGN + 1.2, 0.145, TRACK["sgn"])
    cut(2, SIGN + 1.2, TRACK["sgn"])
    label("sgn", 3, SIGN + 1.2, 0.2)
    xs["sgn"].append(SIGN + 1.2)
    xs["sgnb"].append(n.strip(1))
    for net, y in TRACK.items():
        ends = xs[net] + ([RISER[net]] if net in RISER else [])
        horizontal(2, min(ends), max(ends), y)

    # bit slices
    bus = LOGIC_N - 0.8
    for k, s in SLICE.items():
        xtn, xj = Fet("n", s, LOGIC_N - 0.5, 0.5, 0.13), Fet("n", s + 2.4, LOGIC_N - 0.3, 0.3, 0.13)
        xtp, xo = Fet("p", s, LOGIC_P, 0.5, 0.13), Fet("p", s + 1.2, LOGIC_P, 0.5, 0.13)
        xi = Fet("p", s + 2.4, LOGIC_P, 0.6, 0.13)
        box(PSD, s - 0.18, LOGIC_P - 0.3, s + 3.39, LOGIC_P + 0.9)
        xj.extend(0, RING_BOTTOM + 0.17)
        xo.extend(1, WELL_TIE + 0.17)
        xi.extend(0, WELL_TIE + 0.17)
        # vbd
        xtn.extend(0, bus)
        via(1, xtn.strip(0), bus)
        xtp.via(0, LOGIC_P + 0.25)
        vertical(2, s + 0.15, bus, LOGIC_P + 0.25, 0.29)
        # g_k
        xtn.via(1, LOGIC_N - 0.25)
        xtp.via(1, LOGIC_P + 0.25)
        box(METAL[1], xtp.strip(1) - 0.08, LOGIC_P + 0.17, xo.strip(0) + 0.08, LOGIC_P + 0.33)
        vertical(2, s + 0.66, LOGIC_N - 0.25, LOGIC_P + 0.25, 0.29)
        cut(2, s + 0.66, LOGIC_N + 0.7)
        # c_k
        bar = xtn.head(0, True)
        xj.head(0, True)
        box(METAL[1], xtn.gate(0) - 0.08, bar - 0.145, xj.gate(0) + 0.08, bar + 0.145)
        for fet in (xo, xi):
            box(METAL[1], fet.gate(0) - 0.08, bar, fet.gate(0) + 0.08, fet.head(0, False))
        stack(s + 1.6, bar, 1, 3)
        vertical(3, s + 1.6, 0.145, bar)
        label(f"c{k}", 3, s + 1.6, 0.2)
        # c_k inverted, to the gate of xtp
        lift(xj.strip(1), LOGIC_N - 0.15)
        xi.via(1, LOGIC_P + 0.3)
        y = xtp.head(0, True)
        lift(xtp.gate(0), y)
        vertical(2, s + 3.06, LOGIC_N - 0.15, y, 0.29)
        horizontal(2, xtp.gate(0), s + 3.06, y)
    horizontal(2, min(SLICE.values()) + 0.15, VBD_X, bus)

    # lines to the buses: the slices' gates first, then each pair's drain
    # drop, which may sit anywhere on the pair's source strip
    for k, s in SLICE.items():
        wiring.route(f"g{k}", {s + 0.66: LOGIC_N + 0.7}, BUS[f"g{k}"], JOGS)
    for k, (a, b) in drops.items():
        net, middle = f"d{k}", (a.x + b.right) / 2
        span = [round(a.x + 0.15 + 0.02 * n, 3) for n in range(int((b.right - a.x - 0.3) / 0.02) + 1)]
        own = [line[1] for line in wiring.lines if line[0] == net and a.x + 0.15 <= line[1] <= b.right - 0.15]
        starts = {x: a.source for x in own + sorted(span, key=lambda x: abs(x - middle))}
        x = wiring.route(net, starts, BUS[net], [6.75, 7.25, 7.75])
        stack(x, a.source, 1, 3)
    wiring.draw(BUS | {"n1": T2 + 0.17, "a": A_Y})


# ------------------------------------------------------------------------------
# Bias: beta multiplier and start-up, with xm3 and xm4 in the source array
# ------------------------------------------------------------------------------

def bias(n1_line):
    xm2 = Fet("n", 1.5, N3, 4, 0.5, 2)
    xm1, xs2, xs3 = Fet("n", 4.1, N3, 1, 0.5), Fet("n", 5.8, N3, 1, 0.5), Fet("n", 7.5, N3, 0.5, 0.5)
    for fet in (xm1, xs2, xs3):
        fet.extend(0, TIE3 + 0.17)

    # nr, through the resistor in the left column to vss
    resistor = layout.create_cell("rppd", "SG13_dev", {"w": "1u", "l": "20u"})
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(1.35, 3.4)))
    for j in (0, 2):
        xm2.via(j, N3 + 0.45)
    horizontal(2, xm2.strip(0), xm2.strip(2), N3 + 0.45)
    vertical(2, xm2.strip(0), N3 + 0.45, 3.4 + 20.28)
    via(1, xm2.strip(0), 3.4 + 20.28)
    box(METAL[1], 1.55, RING_BOTTOM + 0.17, 2.15, 3.1)

    # vbp
    xm2.via(1, N3 + 1.6)
    xs3.extend(1, N3 + 1.6)
    via(1, xs3.strip(1), N3 + 1.6)
    horizontal(2, xm2.strip(1), XC, N3 + 1.6)
    cut(2, XC, N3 + 1.6)

    # st
    xs2.via(1, N3 + 0.45)
    y = xs3.head(0, True)
    lift(xs3.gate(0), y)
    vertical(2, xs3.gate(0), y, N3 + 0.45, 0.29)
    horizontal(2, xs2.strip(1), ST, N3 + 0.45)
    cut(2, ST, N3 + 0.45)

    # n1
    bar = xm2.head(0, True)
    xm2.head(1, True)
    xm1.head(0, True, level=1.0)
    xs2.head(0, True, level=1.0)
    xm1.extend(1, bar)
    box(METAL[1], xm2.gate(0) - 0.08, bar - 0.145, xs2.gate(0) + 0.08, bar + 0.145)
    stack(4.5, bar, 1, 4)
    horizontal(4, 4.5, n1_line, bar)
    cut(3, n1_line, bar)
    vertical(3, n1_line, T2 + 0.17, bar)

    # start-up pull-up in the logic row, gate on vss
    xs1 = Fet("p", 4.3, LOGIC_P, 0.15, 8)
    xs1.extend(0, WELL_TIE + 0.17)
    drain = xs1.x + 8.59                            # off the finger pitch for so narrow a device
    lift(drain, LOGIC_P + 0.15)
    horizontal(2, drain, ST, LOGIC_P + 0.15)
    cut(2, ST, LOGIC_P + 0.15)
    vertical(3, ST, LOGIC_P + 0.15, N3 + 0.45)
    box(POLY, 5.0, LOGIC_P - 0.105, 5.3, LOGIC_P - 0.44)
    box(CONT, 5.07, LOGIC_P - 0.37, 5.23, LOGIC_P - 0.21)
    box(METAL[1], 5.07, RING_BOTTOM + 0.17, 5.23, LOGIC_P - 0.145)


# ------------------------------------------------------------------------------
# DAC reference: Vgs over rhigh, xpd and xpa in the source array
# ------------------------------------------------------------------------------
# xn1 and xn2 are drawn as the single fingers of the schematic: xn1's Vgs
# sets the unit, and four 1.75 um fingers of it raised the step by 7 %. xn1
# lies turned along row N3 with its gate contact at the right end, over xn2
# and the rhigh, which stand in the column right of the n-well. vbd rises at
# VBD_X from the pass gates' bus to xn2's drain, past the Metal4 bus from
# xpd, and a comes from xpa over the PMOS load on Metal4.

def dac_reference():
    xn1 = Turned("n", XN1, N3, 7, 1)
    xn2 = Fet("n", *XN2, 4, 0.5)
    # The kit's PCell draws the rhigh's EXTBlock and nSD, which a GDS from Magic lacks.
    resistor = layout.create_cell("rhigh", "SG13_dev", {"w": "1u", "l": "14u"})
    top.insert(pya.DCellInstArray(resistor.cell_index(), pya.DTrans(*RHIGH)))

    # vss: xn1's source strip onto the tie under it, the rhigh's foot onto the ring
    box(METAL[1], xn1.x + 0.07, TIE3 + 0.34, xn1.right - 0.07, xn1.source + 0.08)
    box(METAL[1], xn2.strip(0), RHIGH[1] - 0.41, RING[1], RHIGH[1] - 0.15)

    # b: the rhigh's top, xn2's source, xn1's gate
    b_x = xn2.strip(0)
    gate_head = xn1.head(False)
    xn2.extend(0, RHIGH[1] + 14.15)
    via(1, b_x, xn2.top - 0.3)
    lift(gate_head, xn1.gate)
    vertical(2, b_x, xn2.top - 0.3, xn1.gate, 0.29)

    # a: xpa's drain, xn1's drain, xn2's gate
    stack(A_X, xn1.drain, 1, 3)
    bar = xn2.head(0, True)
    box(METAL[1], A_X - 0.145, bar - 0.145, xn2.gate(0) + 0.08, bar + 0.145)
    stack(A_X, bar, 1, 3)
    wiring.add("a", A_X, bar, xn1.drain, via3=[A_Y])

    # vbd: pass gates' bus, xpd's Metal4 bus, xn2's drain
    xn2.via(1, XN2[1] + 0.4)
    horizontal(2, VBD_X, xn2.strip(1), XN2[1] + 0.4)
    wiring.add("vbd", VBD_X, LOGIC_N - 0.8, XN2[1] + 0.4, via2=[LOGIC_N - 0.8, XN2[1] + 0.4], via3=[BUS["vbd"]])


# ------------------------------------------------------------------------------
# Well, ties and rings
# ------------------------------------------------------------------------------

def rings():
    box(NWELL, WELL[0], WELL_BOTTOM, WELL[1], WELL_TOP)
    rails = [WELL_TIE, T0, T1, T2]
    for y in rails:
        tap(WELL[0] + 0.24, WELL[1] - 0.24, y, y + 0.34, True)
    for low, high in zip(rails, rails[1:]):
        for x in (WELL[0] + 0.24, WELL[1] - 0.58):
            tap(x, x + 0.34, low + 0.34, high, True, margin=0.2)
    ties = [RING_BOTTOM, TIE3, TIE2, TIE1, TIE0]
    for y in ties:
        tap(RING[0], RING[1], y, y + 0.34, False)
    for low, high in zip(ties, ties[1:]):
        for x in (RING[0], RING[1] - 0.34):
            tap(x, x + 0.34, low + 0.34, high, False, margin=0.2)
    label("vdd", 1, WELL[0] + 0.41, T1 + 0.17)
    label("vss", 1, RING[0] + 0.17, TIE3 + 0.17)


capacitors()
sense_loads()
amplifier()
bias(source_array())
dac_reference()
dac()
rings()

# ports in the schematic's order, then the nets that benches probe
for name in PORTS:
    metal, x, y = labels[name]
    top.shapes(layout.layer(METAL[metal][0], 25)).insert(pya.DText(name, x, y))
# ---- footprint ---------------------------------------------------------------
# signoff prints only the block's area, so the strip's width and height are
# held here. KLayout exits 0 on SystemExit with a message, so this raises.
extent = top.dbbox()
fault = footprint_error(extent.width(), extent.height())
if fault:
    raise RuntimeError(f"rx_frontend does not fit its strip: {fault}")
print(f"rx_frontend: {extent.width():.3f} um by {extent.height():.3f} um")

os.makedirs(os.path.dirname(OUT), exist_ok=True)
layout.write(OUT)
