# lna_core layout: cg_pair + ng_mirror + cs_pair of dilnac, drawn with the
# kit's PCells (SG13_dev) and straight wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py -rd out=build/layout/lna_core.gds
#
# Floorplan, bottom to top (rows of devices, each with a band of horizontal
# Metal3 buses above it; Metal2 jumpers rise from each device to its bus;
# Metal4 trunks at the left (p half) and right (n half) join the rows):
#   R0  Rb+- (rppd 1 x 150 um, laid flat, a matched pair)
#   R1  M1+- (16 instances in pairs p n n p ..., dummies at the ends)
#   R2  M5+- (48 instances in fours p n n p ..., dummies at the ends)
#   R3  M6+- (six slices p n n p p n), M3c+-, R_L+- (a matched rppd pair)
#   R4, R5  the PMOS mirror units M2, M3, M4 of both halves in one
#       common-centroid array (row R5 is row R4 turned by 180 degrees with
#       p and n exchanged), one dummy at each end of each row; each unit's
#       rppd source resistor beside it and its bypass MIM (11 x 44 um) over it.
# C5+-, C_cm and C_N+- are MIM over rows R0-R3 and reach their buses by via
# stacks. The input pins (trunks inp/inn) run straight down the sides to
# M1's sources in R1 and to C5.
import os
import pya

OUT = globals().get("out") or os.environ.get("LAYOUT_OUT", "build/layout/lna_core.gds")

ly = pya.Layout()
ly.technology_name = "sg13g2"
ly.dbu = 0.001
top = ly.create_cell("lna_core")

LAYERS = {
    "Activ": (1, 0), "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "pSD": (14, 0),
    "Via1": (19, 0), "Metal2": (10, 0), "Via2": (29, 0), "Metal3": (30, 0), "Via3": (49, 0),
    "Metal4": (50, 0), "Via4": (66, 0), "Metal5": (67, 0), "TopVia1": (125, 0), "TopMetal1": (126, 0),
    "NWell": (31, 0),
}
L = {name: ly.layer(*spec) for name, spec in LAYERS.items()}
TEXT = {"Metal1": (8, 25), "Metal2": (10, 25), "Metal3": (30, 25), "Metal4": (50, 25), "Metal5": (67, 25), "TopMetal1": (126, 25)}
PIN = {"Metal3": (30, 2), "Metal4": (50, 2)}

_pcells = {}


def pcell(name, **params):
    """One PCell variant, made once; each placement is its own instance."""
    key = (name, tuple(sorted(params.items())))
    if key not in _pcells:
        _pcells[key] = ly.create_cell(name, "SG13_dev", params)
    return _pcells[key]


def place(cell, x, y, rot=0):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(rot, False, x, y)))
    return pya.DTrans(rot, False, x, y)


def shapes_of(cell, layer, trans):
    """The merged shapes of a PCell on one layer, as boxes in the top cell, sorted by x then y."""
    region = pya.Region(cell.begin_shapes_rec(ly.layer(*LAYERS[layer]))).merged()
    boxes = [trans * b.bbox().to_dtype(ly.dbu) for b in region.each()]
    return sorted(boxes, key=lambda b: (round(b.left, 3), round(b.bottom, 3)))


def snap(v):
    """The kit's drawing grid is 5 nm."""
    return round(round(v / 0.005) * 0.005, 3)


def rect(layer, x1, y1, x2, y2):
    x1, y1, x2, y2 = map(snap, (x1, y1, x2, y2))
    top.shapes(L[layer]).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


# Cuts: size, space, the enclosure drawn on both layers around them, and the
# wider space of a large array (Cnt.b1, V1.b1, Vn.b1: more than 3 or 4 rows and columns).
CUTS = {"Cont": (0.16, 0.18, 0.07, 0.20, 4), "Via1": (0.19, 0.22, 0.06, 0.29, 3), "Via2": (0.19, 0.22, 0.06, 0.29, 3),
        "Via3": (0.19, 0.22, 0.06, 0.29, 3), "Via4": (0.19, 0.22, 0.06, 0.29, 3), "TopVia1": (0.42, 0.42, 0.1, 0.42, 99)}
STACK = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
VIA_ABOVE = {"Metal1": "Via1", "Metal2": "Via2", "Metal3": "Via3", "Metal4": "Via4", "Metal5": "TopVia1"}


def cuts(cut, x1, y1, x2, y2):
    """Fill a box with cuts, centred, as many as fit."""
    size, space, enc, wide, most = CUTS[cut]

    def count(span, gap):
        return max(1, int((span - 2 * enc + gap) // (size + gap)))

    nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    if nx > most and ny > most:
        space = wide
        nx, ny = count(x2 - x1, space), count(y2 - y1, space)
    wx, wy = nx * size + (nx - 1) * space, ny * size + (ny - 1) * space
    x0, y0 = (x1 + x2 - wx) / 2, (y1 + y2 - wy) / 2
    for i in range(nx):
        for j in range(ny):
            a = snap(x0 + i * (size + space))
            b = snap(y0 + j * (size + space))
            rect(cut, a, b, a + size, b + size)


def via(lo, hi, x1, y1, x2, y2):
    """A stack of vias from metal lo to metal hi over one box, with a pad on every metal between."""
    i, j = STACK.index(lo), STACK.index(hi)
    for k in range(i, j + 1):
        rect(STACK[k], x1, y1, x2, y2)
    for k in range(i, j):
        cuts(VIA_ABOVE[STACK[k]], x1, y1, x2, y2)


def topvia(x1, y1, x2, y2):
    """TopVia1 cuts inside a box, 0.42 um in from its edges (TopMetal1's enclosure), with both metals over it."""
    rect("Metal5", x1, y1, x2, y2)
    rect("TopMetal1", x1, y1, x2, y2)
    cuts("TopVia1", x1 + 0.32, y1 + 0.32, x2 - 0.32, y2 - 0.32)


def label(layer, text, x, y):
    top.shapes(ly.layer(*TEXT[layer])).insert(pya.DText(text, x, y))


# ----------------------------------------------------------------------------
# Rows and their buses

BUS_SPACE = 0.6
XL, XR = 0.0, 312.0          # every bus runs the full width, over both trunk zones
TRUNK_W = 1.6


class Row:
    """A band of Metal3 buses above a row of devices. Jumpers (Metal2) end on their bus with a via.
    A rail may stand in the band more than once; jumpers and drops take its first bus."""

    def __init__(self, y0, nets):
        self.bus, self.all = {}, []
        self.y0 = y = y0
        for net, width in nets:
            self.bus.setdefault(net, (y, y + width))
            self.all.append((net, y, y + width))
            rect("Metal3", XL, y, XR, y + width)
            y += width + BUS_SPACE
        self.top = y

    def jumper(self, net, x1, x2, y_from):
        """Metal2 from y_from up to the bus of net, with a via onto it."""
        b1, b2 = self.bus[net]
        rect("Metal2", x1, y_from, x2, b2)
        via("Metal2", "Metal3", x1, b1, x2, b2)

    def drop(self, net, x1, x2, top_metal="Metal5"):
        """A via stack from a cap's plate down onto the bus of net."""
        b1, b2 = self.bus[net]
        via("Metal3", top_metal, x1, b1, x2, b2)


def shielded(signals, rails, first=1.6, width=0.6):
    """Every signal bus between two rails, the rails' kinds taken in turn. So no two signals run side by
    side, and each p net has rails of the same kinds beside it as its n net: the halves' couplings match
    (a p net beside an n net of another kind gave the extracted core a nominal IIP2 of +42 dBm)."""
    band = [(rails[0], first)]
    for k, (net, w) in enumerate(signals):
        band += [(net, w), (rails[(k + 1) % len(rails)], width)]
    return band


def trunk(net, x1, rows):
    """A Metal4 trunk from the lowest to the highest bus of net, with vias onto each."""
    x2 = x1 + TRUNK_W
    ys = [(b1, b2) for r in rows for name, b1, b2 in r.all if name == net]
    lo, hi = min(b[0] for b in ys), max(b[1] for b in ys)
    rect("Metal4", x1, lo, x2, hi)
    for b1, b2 in ys:
        cuts("Via3", x1, b1, x2, b2)


# ----------------------------------------------------------------------------
# MOS groups: instances of one PCell side by side, gates joined by a poly bar
# below them, sources (even strips) by a Metal1 bar above, drains (odd strips)
# by a Metal2 bar across the middle. Left of the group: its well or substrate
# tap; then the gate contact. Jumpers: tap (left), gate, source (middle),
# drain (right).

GAP = 0.5                   # between instances of a group (Activ space 0.21)
JW = 0.7                    # jumper width


def gate(x, fingers, row, net):
    """A poly bar under the fingers, its contact pad at the left of x, a jumper up to the bus. Returns the bar's top."""
    pb = min(f.bottom for f in fingers)
    rect("GatPoly", x - 1.3, pb - 0.4, fingers[-1].right, pb)
    rect("GatPoly", x - 1.3, pb - 0.75, x - 0.6, pb)
    cuts("Cont", x - 1.3, pb - 0.75, x - 0.6, pb)
    rect("Metal1", x - 1.3, pb - 0.75, x - 0.6, pb)
    cuts("Via1", x - 1.3, pb - 0.75, x - 0.6, pb)
    row.jumper(net, x - 1.3, x - 0.6, pb - 0.75)
    return pb


def drain(odds, ym, xr, row, net):
    """A via on each drain strip at height ym, a Metal2 bar across them, a jumper at the right of xr."""
    ym = snap(ym)
    for st in odds:
        c = snap(st.center().x)
        rect("Metal1", c - 0.15, ym - 0.2, c + 0.15, ym + 0.2)
        rect("Via1", c - 0.095, ym - 0.095, c + 0.095, ym + 0.095)
    rect("Metal2", odds[0].left - 0.1, ym - 0.3, xr + 1.3, ym + 0.3)
    row.jumper(net, xr + 0.6, xr + 1.3, ym - 0.3)


def mos_group(kind, x, y, w, l, ng, count, row, g, s, d, body):
    cell = pcell(kind, w=w, l=l, ng=str(ng))
    act = shapes_of(cell, "Activ", pya.DTrans())[0]
    aw, fw = act.width(), act.height()
    xs = [x + k * (aw + GAP) for k in range(count)]
    strips, fingers = [], []
    for xi in xs:
        t = place(cell, xi, y)
        strips.append(shapes_of(cell, "Metal1", t))
        fingers += shapes_of(cell, "GatPoly", t)
    xr = xs[-1] + aw
    pb = gate(x, fingers, row, g)
    # sources: even strips up to a Metal1 bar over the group
    sb1, sb2 = y + fw + 0.35, y + fw + 0.85
    evens = [st for one in strips for k, st in enumerate(one) if k % 2 == 0]
    odds = [st for one in strips for k, st in enumerate(one) if k % 2 == 1]
    for st in evens:
        rect("Metal1", st.left, st.top, st.right, sb1)
    rect("Metal1", evens[0].left, sb1, max(st.right for st in evens), sb2)
    # drains: a via on each odd strip, Metal2 bar across, jumper at the right
    drain(odds, y + fw / 2, xr, row, d)
    xc = round((x + xr) / 2, 2)
    cuts("Via1", xc - JW / 2, sb1, xc + JW / 2, sb2)
    rect("Metal1", xc - JW / 2, sb1 - 0.05, xc + JW / 2, sb2 + 0.05)
    row.jumper(s, xc - JW / 2, xc + JW / 2, sb1 - 0.05)
    # tap at the left: ntap in an NWell for PMOS, ptap for NMOS
    tx, ty = x - 3.0, y + 0.3
    place(pcell("ntap1" if kind == "pmos" else "ptap1", w="1u", l="1u"), tx, ty)
    rect("Metal1", tx + 0.08, ty + 0.03, tx + 0.92, ty + 0.97)
    cuts("Via1", tx + 0.08, ty + 0.1, tx + 0.92, ty + 0.9)
    row.jumper(body, tx + 0.15, tx + 0.85, ty + 0.1)
    if kind == "pmos":
        rect("NWell", tx - 0.31, y - 0.31, xr + 0.31, y + fw + 0.31)
    return {"x": x, "xr": xr, "sb": (sb1, sb2), "strips": strips, "fw": fw}


def resistor(w, l, x, y, rot, ends, row, jx):
    """An rppd with a jumper from each head to its bus; jx gives each jumper's x offset along the head."""
    cell = pcell("rppd", w=w, l=l)
    t = place(cell, x, y, rot)
    heads = shapes_of(cell, "Metal1", t)
    for head, net, off in zip(heads, ends, jx):
        cx = (head.left + head.right) / 2 if off is None else head.left + off
        cy = head.center().y
        x1, x2 = cx - JW / 2, cx + JW / 2
        rect("Metal1", x1, min(cy - 0.35, head.bottom), x2, max(cy + 0.35, head.top))
        cuts("Via1", x1, cy - 0.35, x2, cy + 0.35)
        row.jumper(net, x1, x2, cy - 0.35)
    return heads


# ----------------------------------------------------------------------------
# Mirror unit: PMOS 28/0.13 ng=10 (one instance), rppd 2 x 2.2 source
# resistor to its right, ntap under the gate bar, bypass MIM over the tile.

TILE_X, TILE_Y = 12.6, 45.8


def mirror_unit(x0, y0, row, unit):
    """unit: (kind, gate net, drain net, has a cap, source net), or None for a dummy (every terminal on vdd).
    The source net's label carries the schematic's name, so that the extraction keeps it (DR14)."""
    x, y = x0 + 2.0, y0 + 4.0
    cell = pcell("pmos", w="28u", l="0.13u", ng="10")
    t = place(cell, x, y)
    strips = shapes_of(cell, "Metal1", t)
    fingers = shapes_of(cell, "GatPoly", t)
    fw = 2.8
    xr = max(st.right for st in strips) + 0.07
    g, d, cap = (unit[1], unit[2], unit[3]) if unit else ("vdd", "vdd", False)
    pb = gate(x, fingers, row, g)
    sb1, sb2 = y + fw + 0.35, y + fw + 0.85
    evens = [st for k, st in enumerate(strips) if k % 2 == 0]
    odds = [st for k, st in enumerate(strips) if k % 2 == 1]
    for st in (strips if unit is None else evens):
        rect("Metal1", st.left, st.top, st.right, sb1)
    # ntap under the gate bar
    tx, ty = x + 1.0, pb - 2.3
    place(pcell("ntap1", w="1u", l="1u"), tx, ty)
    rect("Metal1", tx + 0.08, ty + 0.03, tx + 0.92, ty + 0.97)
    rect("NWell", x - 0.31, ty - 0.31, xr + 0.31, y + fw + 0.31)
    if unit is None:
        # dummy: sources, drains and well on vdd through one jumper at the right
        rect("Metal1", evens[0].left, sb1, xr + 1.3, sb2)
        rect("Metal1", tx + 0.08, ty + 0.2, xr + 1.3, ty + 0.7)
        rect("Metal1", xr + 0.6, ty + 0.2, xr + 1.3, sb2)
        cuts("Via1", xr + 0.6, sb1, xr + 1.3, sb2)
        row.jumper("vdd", xr + 0.6, xr + 1.3, sb1)
        return
    drain(odds, y + fw / 2, xr, row, d)
    # source resistor: top head on the source bar, bottom head to vdd
    rx = xr + 2.2
    rcell = pcell("rppd", w="2u", l="2.2u")
    rt = place(rcell, rx, y + 1.0)
    low, high = shapes_of(rcell, "Metal1", rt)
    rect("Metal1", evens[0].left, sb1, high.right, sb2)
    rect("Metal1", high.left, high.bottom, high.right, sb2)
    vx = rx + 0.65
    rect("Metal1", vx, low.bottom - 0.1, vx + JW, low.top + 0.1)
    cuts("Via1", vx, low.bottom - 0.1, vx + JW, low.top + 0.1)
    row.jumper("vdd", vx, vx + JW, low.bottom - 0.1)
    # the well's tap to the resistor's vdd head
    rect("Metal1", tx + 0.08, ty + 0.2, vx + JW, ty + 0.7)
    rect("Metal1", vx, ty + 0.2, vx + JW, low.top + 0.1)
    label("Metal1", unit[4], high.center().x, (sb1 + sb2) / 2)
    if cap:
        # bypass MIM over the tile: bottom plate (Metal5) on the source node, top plate (TopMetal1) on vdd
        xc = x + 1.6
        via("Metal1", "Metal5", xc, sb1 - 0.05, xc + 0.8, sb2 + 0.05)
        place(pcell("cmim", w="11u", l="44u"), x0 + 0.8, y0 + 0.8)


# ----------------------------------------------------------------------------
# The rows

# Rows from the bottom; each row's devices sit 2.6 um above the band below
# (the gate contacts reach 0.93 um under a device), its band 2.5 um above them.
# R0: Rb+- laid flat (turned by 90 degrees, body along x), a matched pair.
R0 = Row(12.0, shielded([("g5p", 0.8), ("vb5", 0.8), ("g5n", 0.8)], ["vss"]))
resistor("1u", "150u", 232.0, 4.0, 1, ["g5p", "vb5"], R0, [None, None])
resistor("1u", "150u", 235.0, 8.0, 1, ["g5n", "vb5"], R0, [None, None])

# R1: M1+- as pairs of instances, p n n p p n n p, dummies at the ends.
Y1 = R0.top + 2.6
R1 = Row(Y1 + 4.805 + 3.4, shielded([("gp", 1.2), ("vbcg", 0.8), ("gn", 1.2), ("inp", 2.0), ("inn", 2.0)], ["vss"]))
x = 40.0
mos_group("nmos", x, Y1, "62.5u", "0.2u", 13, 1, R1, "vss", "vss", "vss", "vss")
x += 7.84 + 6.0
for half in "pnnppnnp":
    mos_group("nmos", x, Y1, "62.5u", "0.2u", 13, 2, R1, "vbcg", "in" + half, "g" + half, "vss")
    x += 2 * 7.84 + GAP + 6.0
mos_group("nmos", x, Y1, "62.5u", "0.2u", 13, 1, R1, "vss", "vss", "vss", "vss")

# R2: M5+- as fours, p n n p p n n p p n n p, dummies at the ends.
Y2 = R1.top + 2.6
R2 = Row(Y2 + 6.75 + 3.4, shielded([("outp", 2.0), ("outn", 2.0), ("g5p", 1.0), ("g5n", 1.0), ("s5p", 1.6),
                                      ("s5n", 1.6), ("inp", 1.0), ("inn", 1.0)], ["vss"]))
x = 44.0
mos_group("nmos", x, Y2, "27u", "0.13u", 4, 1, R2, "vss", "vss", "vss", "vss")
x += 2.34 + 6.0
for half in "pnnppnnppnnp":
    mos_group("nmos", x, Y2, "27u", "0.13u", 4, 4, R2, "g5" + half, "s5" + half, "out" + half, "vss")
    x += 4 * 2.34 + 3 * GAP + 6.0
mos_group("nmos", x, Y2, "27u", "0.13u", 4, 1, R2, "vss", "vss", "vss", "vss")

# R3: M6 slices p n n p p n, M3c+- and R_L+- (a matched pair side by side).
Y3 = R2.top + 2.6
R3 = Row(Y3 + 6.5 + 3.4, shielded([("outp", 2.0), ("outn", 2.0), ("vctl", 0.8), ("s6p", 1.2), ("s6n", 1.2),
                                     ("d3p", 0.8), ("d3n", 0.8), ("inp", 1.0), ("inn", 1.0), ("cmo", 1.0),
                                     ("g5p", 1.0), ("g5n", 1.0)], ["vdd", "vss"]))
x = 44.0
for half in "pnnppn":
    mos_group("pmos", x, Y3, "36u", "0.3u", 6, 1, R3, "vctl", "s6" + half, "out" + half, "vdd")
    x += 4.38 + 7.0
mos_group("pmos", x, Y3, "26u", "0.13u", 4, 1, R3, "vss", "d3p", "inn", "vdd")
x += 2.34 + 7.0
mos_group("pmos", x, Y3, "26u", "0.13u", 4, 1, R3, "vss", "d3n", "inp", "vdd")
x += 2.34 + 6.0
resistor("10u", "2.6u", x, Y3 + 1.0, 0, ["outp", "cmo"], R3, [2.0, 7.0])
resistor("10u", "2.6u", x + 12.0, Y3 + 1.0, 0, ["outn", "cmo"], R3, [2.0, 7.0])

# R4, R5: the mirror array. Units: (name, gate, drain, has a cap).
A = ("m2p", "gp", "gp", False)
B = ("m2n", "gn", "gn", False)
C = ("m3p", "gp", "d3p", True)
D = ("m3n", "gn", "d3n", True)
E = ("m4p", "gp", "outp", True)
F = ("m4n", "gn", "outn", True)
ROW4 = [E, F, A, F, E, B, E, F, C, F, E, B, E, F, A, F, E]
SWAP = {A: B, B: A, C: D, D: C, E: F, F: E}
ROW5 = [SWAP[u] for u in reversed(ROW4)]
MIRROR_NETS = shielded([("outp", 2.0), ("outn", 2.0), ("gp", 1.0), ("gn", 1.0), ("d3p", 0.8), ("d3n", 0.8)], ["vdd"],
                       first=2.0)
ARRAY_X, ARRAY_Y = 36.0, R3.top + 2.0
# The schematic's source net of each unit, in the order the units are met:
# M2 and M3 by half, M4 slice by slice.
SOURCE = {"m2p": ["xcg_s2p_%d" % k for k in range(1, 5)], "m2n": ["xcg_s2n_%d" % k for k in range(1, 5)],
          "m3p": ["xcg_s3p"], "m3n": ["xcg_s3n"],
          "m4p": ["xng_s4p_s%d_%d" % (s, k) for s in range(1, 4) for k in range(1, 5)],
          "m4n": ["xng_s4n_s%d_%d" % (s, k) for s in range(1, 4) for k in range(1, 5)]}
mirror_rows = []
for r, units in enumerate([ROW4, ROW5]):
    y0 = ARRAY_Y + r * TILE_Y
    row = Row(y0 + 12.0, MIRROR_NETS)
    mirror_rows.append(row)
    for c, unit in enumerate([None] + units + [None]):
        mirror_unit(ARRAY_X + c * TILE_X, y0, row, unit and unit + (SOURCE[unit[0]].pop(0),))
    # vdd: a TopMetal1 bar across the row, over its vdd bus, joins the caps' top plates
    b1, b2 = row.bus["vdd"]
    rect("TopMetal1", XL + 1.0, b1 - 0.5, XR - 1.0, b2 + 0.5)

ROWS = [R0, R1, R2, R3] + mirror_rows

# Trunks (Metal4): p half at the left, n half at the right; vdd and vss on both.
LEFT = ["vss", "vdd", "outp", "gp", "d3p", "inp", "g5p"]
RIGHT = ["vss", "vdd", "outn", "gn", "d3n", "inn", "g5n"]
TRUNK_X = {}
for k, net in enumerate(LEFT):
    TRUNK_X.setdefault(net, []).append(2.0 + 3.0 * k)
for k, net in enumerate(RIGHT):
    TRUNK_X.setdefault(net, []).append(XR - 3.6 - 3.0 * k)
for net, places in TRUNK_X.items():
    for x1 in places:
        trunk(net, x1, ROWS)

# vdd from the TopMetal1 bars down to both vdd trunks
for row in mirror_rows:
    b1, b2 = row.bus["vdd"]
    for x1 in TRUNK_X["vdd"]:
        via("Metal4", "Metal5", x1, b1, x1 + TRUNK_W, b2)
        topvia(x1 - 0.3, b1 - 0.5, x1 + TRUNK_W + 0.3, b2 + 0.5)

# ----------------------------------------------------------------------------
# MIM capacitors over rows R0-R3, each plate dropped onto a bus beneath.


def mim(w, l, x, y, top_net, bottom_net, top_row, bottom_row, island_x, bottom_x, strip_y):
    """cap_cmim with its MIM at (x, y): the bottom plate (Metal5) drops at bottom_x onto its bus; the top
    plate (TopMetal1) runs at strip_y to a Metal5 island at island_x, which drops onto its bus."""
    place(pcell("cmim", w=w, l=l), x, y)
    bottom_row.drop(bottom_net, bottom_x, bottom_x + 1.2)
    t1, t2 = top_row.bus[top_net]
    wcap = float(w[:-1])
    inside = x + wcap - 4.0 if island_x > x else x + 4.0
    rect("TopMetal1", inside, strip_y, island_x + 0.6, strip_y + 2.0)
    rect("TopMetal1", island_x - 0.6, min(strip_y, t1 - 0.6), island_x + 1.8, max(strip_y + 2.0, t2 + 0.6))
    top_row.drop(top_net, island_x, island_x + 1.2)
    topvia(island_x - 0.2, t1 - 0.4, island_x + 1.4, t2 + 0.4)


# Lower tier, over R0-R2: C5p and C5n (70 x 70 um; top plate on the pin, bottom
# plate on M5's gate) at the sides, next to the pins' trunks; C_cm between them
# as two of 58 x 58 um (the kit's MIM.g allows 5625 um2 a device), top plate
# on cmo, bottom plate on vss.
YC5 = R2.y0 - 8.0
mim("70u", "70u", 4.0, YC5, "inp", "g5p", R2, R2, 77.5, 40.0, YC5 + 30.0)
mim("70u", "70u", 238.0, YC5, "inn", "g5n", R2, R2, 232.0, 270.0, YC5 + 30.0)
YCM = R1.y0 - 6.0
mim("58u", "58u", 84.0, YCM, "cmo", "vss", R3, R1, 145.0, 110.0, YCM + 40.0)
mim("58u", "58u", 150.0, YCM, "cmo", "vss", R3, R1, 211.0, 180.0, YCM + 40.0)
# Upper tier, over R3's buses: C_N, each gate to the other half's output
# (16 x 16 um; top plate on the gate, bottom plate on the output).
YCN = R3.y0 + 1.0
mim("16u", "16u", 84.0, YCN, "g5p", "outn", R3, R3, 103.0, 92.0, YCN + 6.0)
mim("16u", "16u", 190.0, YCN, "g5n", "outp", R3, R3, 186.0, 198.0, YCN + 6.0)

# Port labels on their Metal3 buses
for net, row in [("vdd", R3), ("vss", R1), ("inp", R1), ("inn", R1), ("vbcg", R1), ("vb5", R0), ("vctl", R3),
                 ("outp", R2), ("outn", R2), ("cmo", R3), ("s5p", R2), ("s5n", R2), ("s6p", R3), ("s6n", R3)]:
    b1, b2 = row.bus[net]
    label("Metal3", net, 30.0, (b1 + b2) / 2)
print("written", OUT)
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
