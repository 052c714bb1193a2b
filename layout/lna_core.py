# lna_core layout: cg_pair + ng_mirror + cs_pair of dilnac with the gain-mode
# switches and their decoders, drawn with the kit's PCells (SG13_dev) and straight wires. Run by `make layout`:
#   KLAYOUT_PATH=$PDK_ROOT/ihp-sg13g2/libs.tech/klayout klayout -zz -r layout/lna_core.py -rd out=build/layout/lna_core.gds
#
# Floorplan, bottom to top (rows of devices, each with a band of horizontal
# Metal3 buses above it; Metal2 jumpers rise from each device to its bus;
# Metal4 trunks at the left (p half, slice 2's decoder) and right (n half,
# slice 3's) join the rows):
#   RD  the decoders of slices 2 (left) and 3 (right): single-finger gates
#       (en's and chg's inverters, a NAND to h4d, a NOR to h6d) and two rhigh
#       (0.5 x 16.7 um, laid flat) to the headers' gates h4g and h6g
#   R0  the six slices of M5's gate bias, each its Rb (rppd 0.5 x 37.4 um,
#       five bends, laid flat) with its two switches at Rb's DC end (the
#       pass switch a PMOS in a well of its own, the pull-down a 0.15 x 10 um
#       NMOS), p slices 3 2 1 at the left and n slices 1 2 3 at the right as
#       their mirror image
#   R1  M1+- (16 instances in pairs p n n p ..., dummies at the ends)
#   R2  M5+- (48 instances in fours p n n p ..., dummies at the ends; each
#       four on one slice's gate, every slice's p and n fours side by side
#       and centred on the row)
#   R3  M6 slices p n n p p n, each with its header to its right; M3c+-,
#       R_L+- (a matched rppd pair), the dummy loads of slices 2 and 3
#   R4, R5  the PMOS mirror units M2, M3, M4 of both halves in one
#       common-centroid array (row R5 is row R4 turned by 180 degrees with
#       p and n exchanged, its band too), one dummy at each end of each row. Each unit is
#       a tile: its PMOS and its rppd source resistor under the row's band,
#       its bypass MIM (10.7 x 45.25 um) over it, its header (300 um PMOS) above
#       the band, the resistor's foot hN rising through the band to it.
#       Each M4 slice's four units (and so its p and n halves) have the
#       array's centre as centroid.
# C5 (six, one a slice) is MIM over R2's band, C_N over R0's, C_cm over R3;
# each reaches its buses by via stacks. The input pins (trunks inp/inn) run
# straight down the sides to M1's sources in R1 and to C5.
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
    x1, x2 = min(x1, x2), max(x1, x2)
    y1, y2 = min(y1, y2), max(y1, y2)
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
XL, XR = 0.0, 320.0          # every bus runs the full width, over both trunk zones
XC = (XL + XR) / 2           # the axis of the halves' mirror-image parts (R0, the MIM tiers)
TRUNK_W = 1.6


class Row:
    """A band of Metal3 buses above a row of devices. Jumpers (Metal2) end on their bus with a via.
    A rail may stand in the band more than once; jumpers and drops take its first bus."""

    def __init__(self, y0, nets, spans=None):
        """spans: the x extent of a net's bus where it need not run the full width (M5's gates, whose
        wiring capacitance C5 puts on the pin); a p net's from the left edge, an n net's to the right.
        A tuple of nets shares one track, each net on its own span (the decoders' local nets)."""
        self.bus, self.all = {}, []
        self.y0 = y = y0
        for names, width in nets:
            for net in (names if isinstance(names, tuple) else (names,)):
                self.bus.setdefault(net, (y, y + width))
                self.all.append((net, y, y + width))
                x1, x2 = (spans or {}).get(net, (XL, XR))
                rect("Metal3", x1, y, x2, y + width)
            y += width + BUS_SPACE
        self.top = y

    def jumper(self, net, x1, x2, y_from):
        """Metal2 from y_from (below or above the band) to the bus of net, with a via onto it."""
        b1, b2 = self.bus[net]
        rect("Metal2", x1, y_from, x2, b2 if y_from < b1 else b1)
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
    """s None: the sources' bar is left for the caller to wire (a net of no bus)."""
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
    if s is not None:
        cuts("Via1", xc - JW / 2, sb1, xc + JW / 2, sb2)
        rect("Metal1", xc - JW / 2, sb1, xc + JW / 2, sb2 + 0.05)
        row.jumper(s, xc - JW / 2, xc + JW / 2, sb1 - 0.05)
    # tap at the left: ntap in an NWell for PMOS, ptap for NMOS
    tx, ty = x - 3.0, y + 0.3
    place(pcell("ntap1" if kind == "pmos" else "ptap1", w="1u", l="1u"), tx, ty)
    rect("Metal1", tx + 0.08, ty + 0.03, tx + 0.92, ty + 0.97)
    cuts("Via1", tx + 0.08, ty + 0.1, tx + 0.92, ty + 0.9)
    row.jumper(body, tx + 0.15, tx + 0.85, ty + 0.1)
    if kind == "pmos":
        rect("NWell", tx - 0.31, y - 0.31, xr + 0.31, y + fw + 0.31)
    return {"x": x, "xr": xr, "xc": xc, "sb": (sb1, sb2), "strips": strips, "fw": fw, "evens": evens, "odds": odds}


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


def rhigh(b, x, y, ends, row):
    """An rhigh 0.5 x 16.7 um with b bends laid flat from x, its body's top at y, heads at its left (b
    odd, one over the other) or one at each end (b even), each with a Metal1 pad out from the body, a
    via and a jumper to its bus: ends[0] the upper left head, ends[1] the other. The lower left head's
    pad reaches farther, so that both jumpers stand side by side."""
    cell = pcell("rhigh", w="0.5u", l="16.7u", b=str(b))
    t = place(cell, x, y, 3)
    heads = sorted(shapes_of(cell, "Metal1", t), key=lambda h: (h.left, -h.bottom))
    for k, (head, net) in enumerate(zip(heads, ends)):
        if head.left > x:
            x1, x2 = head.left, head.right + 1.4
            vx = x2 - JW
        else:
            x1, x2 = head.left - (1.1 if k == 0 else 2.5), head.right
            vx = x1
        rect("Metal1", x1, head.bottom, x2, head.top)
        cuts("Via1", vx, head.bottom, vx + JW, head.top)
        row.jumper(net, vx, vx + JW, head.bottom)


# ----------------------------------------------------------------------------
# The header: the 300 um PMOS series switch of every PMOS unit (cells:
# cg_pair, ng_mirror, cs_pair). 20 fingers of 15 um, so that it fits a mirror
# tile's 12.6 um width above the band (60 fingers of 5 um were 31 um wide).

HEADER = {"w": "300u", "l": "0.13u", "ng": "20"}
HEADER_FW = 15.0


def header(hx, hy, row, g):
    """A header above a band, turned towards it: its sources (even strips, vdd) by a Metal1 bar under it
    with its ntap and a jumper down to the band's top rail (vdd), its gate by a poly bar over it with a
    jumper down the left side to the bus of g, its drains (odd strips) by a Metal2 bar at mid-height,
    which the unit's hN column meets from below. g None: a dummy, every terminal on vdd.
    Returns the drain bar's height."""
    cell = pcell("pmos", **HEADER)
    t = place(cell, hx, hy)
    strips = shapes_of(cell, "Metal1", t)
    fingers = shapes_of(cell, "GatPoly", t)
    xr = max(st.right for st in strips) + 0.07
    evens = [st for k, st in enumerate(strips) if k % 2 == 0]
    odds = [st for k, st in enumerate(strips) if k % 2 == 1]
    # gate: a poly bar over the fingers, its pad at the top left
    pt = max(f.top for f in fingers)
    rect("GatPoly", hx - 1.3, pt, fingers[-1].right, pt + 0.4)
    rect("GatPoly", hx - 1.3, pt, hx - 0.6, pt + 0.75)
    cuts("Cont", hx - 1.3, pt, hx - 0.6, pt + 0.75)
    rect("Metal1", hx - 1.3, pt, hx - 0.6, pt + 0.75)
    # sources (and, in a dummy, every strip) down to a Metal1 bar under the header
    sb1, sb2 = hy - 0.85, hy - 0.35
    for st in (strips if g is None else evens):
        rect("Metal1", st.left, sb2, st.right, st.bottom)
    rect("Metal1", evens[0].left, sb1, evens[-1].right, sb2)
    # the ntap under the source bar, and the jumper from both down to the band's top rail (vdd)
    tx, ty = round((hx + xr) / 2 - 0.5, 2), hy - 2.15
    place(pcell("ntap1", w="1u", l="1u"), tx, ty)
    rect("Metal1", tx + 0.08, ty + 0.03, tx + 0.92, sb2)
    cuts("Via1", tx + 0.15, ty + 0.1, tx + 0.85, ty + 0.8)
    net, b1, b2 = row.all[-1]
    assert net == "vdd"
    rect("Metal2", tx + 0.15, b1, tx + 0.85, ty + 0.8)
    via("Metal2", "Metal3", tx + 0.15, b1, tx + 0.85, b2)
    rect("NWell", hx - 0.31, ty - 0.24, xr + 0.31, hy + HEADER_FW + 0.31)
    if g is None:
        # dummy: the gate's pad down the left side to the source bar
        rect("Metal1", hx - 1.3, sb1, hx - 0.6, pt + 0.75)
        rect("Metal1", hx - 1.3, sb1, evens[0].left, sb2)
        return None
    cuts("Via1", hx - 1.3, pt, hx - 0.6, pt + 0.75)
    row.jumper(g, hx - 1.3, hx - 0.6, pt + 0.75)
    # drains: a via on each odd strip, a Metal2 bar across them
    ym = snap(hy + HEADER_FW / 2)
    for st in odds:
        c = snap(st.center().x)
        rect("Metal1", c - 0.15, ym - 0.2, c + 0.15, ym + 0.2)
        rect("Via1", c - 0.095, ym - 0.095, c + 0.095, ym + 0.095)
    rect("Metal2", odds[0].left - 0.1, ym - 0.3, odds[-1].right + 0.1, ym + 0.3)
    return ym


# ----------------------------------------------------------------------------
# Mirror unit: PMOS 28/0.13 ng=10 (one instance), rppd 2 x 2.2 source
# resistor to its right, ntap under the gate bar, bypass MIM over the tile,
# the header above the band.

TILE_X, TILE_Y = 12.6, 56.0


def mirror_unit(x0, y0, row, unit):
    """unit: (kind, gate net, drain net, has a cap, header's gate net, source net, header's drain net), or
    None for a dummy (every terminal on vdd). The source and the header's drain carry the schematic's
    names as labels, so that the extraction keeps them (DR14)."""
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
    hx, hy = x0 + 1.6, row.top + 2.4
    if unit is None:
        # dummy: sources, drains and well on vdd through one jumper at the right; its header likewise
        rect("Metal1", evens[0].left, sb1, xr + 1.3, sb2)
        rect("Metal1", tx + 0.08, ty + 0.2, xr + 1.3, ty + 0.7)
        rect("Metal1", xr + 0.6, ty + 0.2, xr + 1.3, sb2)
        cuts("Via1", xr + 0.6, sb1, xr + 1.3, sb2)
        row.jumper("vdd", xr + 0.6, xr + 1.3, sb1)
        header(hx, hy, row, None)
        return
    drain(odds, y + fw / 2, xr, row, d)
    # source resistor: top head on the source bar, bottom head (hN) up through the band to the header
    rx = xr + 2.2
    rcell = pcell("rppd", w="2u", l="2.2u")
    rt = place(rcell, rx, y + 1.0)
    low, high = shapes_of(rcell, "Metal1", rt)
    rect("Metal1", evens[0].left, sb1, high.right, sb2)
    rect("Metal1", high.left, high.bottom, high.right, sb2)
    ym = header(hx, hy, row, unit[4])
    vx = rx + 0.65
    rect("Metal1", vx, low.bottom - 0.1, vx + JW, low.top + 0.1)
    cuts("Via1", vx, low.bottom - 0.1, vx + JW, low.top + 0.1)
    rect("Metal2", vx, low.bottom - 0.1, vx + JW, ym + 0.3)
    # the well's tap to vdd: Metal1 to the tile's right edge, a jumper up to the band's first rail
    kx = x0 + 11.6
    rect("Metal1", tx + 0.08, ty + 0.2, kx + 0.6, ty + 0.7)
    cuts("Via1", kx, ty + 0.2, kx + 0.6, ty + 0.7)
    row.jumper("vdd", kx, kx + 0.6, ty + 0.2)
    label("Metal1", unit[5], high.center().x, (sb1 + sb2) / 2)
    label("Metal1", unit[6], low.center().x, low.center().y)
    if cap:
        # bypass MIM over the tile: bottom plate (Metal5) on the source node, top plate (TopMetal1) on vdd.
        # 10.7 um wide: its bottom plate (0.6 um round the MIM, 11.9 um) is wider than 10 um, so it keeps
        # 0.6 um from the next tile's (M5.f); 12.6 - 11.9 = 0.7 um. 45.25 um long for the schematic's area.
        xc = x + 1.6
        via("Metal1", "Metal5", xc, sb1 - 0.05, xc + 0.8, sb2 + 0.05)
        place(pcell("cmim", w="10.7u", l="45.25u"), x0 + 0.8, y0 + 0.8)


# ----------------------------------------------------------------------------
# Mirror-image drawing: a frame whose x runs to the right (p half) or to the
# left (n half) of its origin, so that a half's part is the other's mirror image.

class Frame:
    def __init__(self, ox, oy, flip):
        self.ox, self.oy, self.s = ox, oy, (-1 if flip else 1)

    def x(self, v):
        return self.ox + self.s * v

    def rect(self, layer, x1, y1, x2, y2):
        rect(layer, self.x(x1), self.oy + y1, self.x(x2), self.oy + y2)

    def cuts(self, cut, x1, y1, x2, y2):
        cuts(cut, self.x(x1), self.oy + y1, self.x(x2), self.oy + y2)

    def place(self, cell, x, y, rot=0):
        flip = pya.DTrans(2, True, 0, 0) if self.s < 0 else pya.DTrans()
        t = pya.DTrans(self.ox, self.oy) * flip * pya.DTrans(rot, False, x, y)
        top.insert(pya.DCellInstArray(cell.cell_index(), t))

    def jumper(self, row, net, x1, x2, y_from):
        a, b = sorted((self.x(x1), self.x(x2)))
        row.jumper(net, a, b, self.oy + y_from)

    def label(self, layer, text, x, y):
        label(layer, text, self.x(x), self.oy + y)


def local(cell, layer, rot=0, x=0.0, y=0.0):
    """A PCell's shapes on one layer in its frame's coordinates."""
    return shapes_of(cell, layer, pya.DTrans(rot, False, x, y))


def rb_slice(f, row, half, s):
    """One slice's Rb and switches in frame f. Rb (rppd 0.5 x 37.4 um, five bends) lies flat from x = 0,
    its heads at the left: the upper one is the DC end b5, the lower one the gate g5. Above Rb's left
    end, left to right: xsb (PMOS 8 um, two fingers, b5 to vb5, gate en's complement) with its ntap in
    its well at its right, xsd (NMOS 0.15 / 10 um, b5 to vss, gate en's complement) with the NMOS'
    ptap; slice 1's gates are tied (pass on, pull off). xsd's left strip and xsb's middle strip are b5,
    joined under the switches to Rb's upper head; xsd's right strip, xsb's outer strips (by a bar over
    it), every gate and the ntap have jumpers to the band."""
    g5, b5 = "g5%s_s%d" % (half, s), "xcs_b5%s_s%d" % (half, s)
    gates = {"xsb": "vss", "xsd": "vss"} if s == 1 else {"xsb": "en_s%db" % s, "xsd": "en_s%db" % s}
    rcell = pcell("rppd", w="0.5u", l="37.4u", b="5")
    f.place(rcell, 0.0, 4.1, 3)
    upper, lower = sorted(local(rcell, "Metal1", 3, 0.0, 4.1), key=lambda b: -b.center().y)
    # g5: a pad left of the lower head, a jumper up to the band
    f.rect("Metal1", -1.25, lower.bottom, lower.right, lower.top)
    f.cuts("Via1", -1.2, lower.bottom, -0.5, lower.top)
    f.jumper(row, g5, -1.2, -0.5, lower.bottom)
    ncell = pcell("nmos", w="0.15u", l="10u", ng="1")
    pcell_sb = pcell("pmos", w="8u", l="0.13u", ng="2")
    ys = 6.6
    bar = (4.9, 5.3)
    # xsb at 2 and its ntap at 4.3 (its well 0.31 past the tap), xsd at 7.5: the well 1.9 um from xsd's
    # Activ (NW.d 0.31)
    for name, x, out in [("xsb", 2.0, "vb5"), ("xsd", 7.5, "vss")]:
        cell = pcell_sb if name == "xsb" else ncell
        f.place(cell, x, ys)
        strips = local(cell, "Metal1", 0, x, ys)
        fingers = local(cell, "GatPoly", 0, x, ys)
        pb = min(fg.bottom for fg in fingers)
        # gate: poly bar under the fingers, pad at the left, jumper up
        f.rect("GatPoly", x - 1.3, pb - 0.4, fingers[-1].right, pb)
        f.rect("GatPoly", x - 1.3, pb - 0.75, x - 0.6, pb)
        f.cuts("Cont", x - 1.3, pb - 0.75, x - 0.6, pb)
        f.rect("Metal1", x - 1.3, pb - 0.75, x - 0.6, pb)
        f.cuts("Via1", x - 1.3, pb - 0.75, x - 0.6, pb)
        f.jumper(row, gates[name], x - 1.3, x - 0.6, pb - 0.75)
        if name == "xsb":
            # the drain (middle strip, b5) down to the bar under the switches; the sources (outer strips,
            # vb5) up to a Metal1 bar over the device, a jumper from its middle up to vb5
            left, mid, right = strips
            top = max(st.top for st in strips)
            f.rect("Metal1", mid.left, bar[0], mid.right, mid.bottom)
            for st in (left, right):
                f.rect("Metal1", st.left, st.top, st.right, top + 0.35)
            f.rect("Metal1", left.left, top + 0.35, right.right, top + 0.85)
            xm = snap((left.left + right.right) / 2)
            f.cuts("Via1", xm - JW / 2, top + 0.35, xm + JW / 2, top + 0.85)
            f.jumper(row, out, xm - JW / 2, xm + JW / 2, top + 0.35)
            # the ntap at its right (body vdd), its well around both
            tx, ty = x + 2.3, ys + 1.5
            f.place(pcell("ntap1", w="1u", l="1u"), tx, ty)
            f.rect("Metal1", tx + 0.08, ty + 0.03, tx + 0.92, ty + 0.97)
            f.cuts("Via1", tx + 0.15, ty + 0.1, tx + 0.85, ty + 0.9)
            f.jumper(row, "vdd", tx + 0.15, tx + 0.85, ty + 0.1)
            f.rect("NWell", x - 0.31, ys - 0.31, tx + 1.31, top + 0.31)
            continue
        left, right = strips
        # left strip (b5) down to the bar under the switches
        f.rect("Metal1", left.left, bar[0], left.right, left.bottom)
        # right strip up to a pad, a jumper up to its bus
        px = right.left - 0.13
        f.rect("Metal1", right.left, right.top, right.right, ys + 3.0)
        f.rect("Metal1", px, ys + 2.3, px + 0.7, ys + 3.0)
        f.cuts("Via1", px, ys + 2.3, px + 0.7, ys + 3.0)
        f.jumper(row, out, px, px + 0.7, ys + 2.3)
    # b5: the bar, and Rb's upper head up to it
    f.rect("Metal1", upper.left - 0.02, bar[0], 7.75, bar[1])
    f.rect("Metal1", upper.left - 0.02, upper.bottom, upper.right + 0.02, bar[1])
    f.label("Metal1", b5, 4.0, (bar[0] + bar[1]) / 2)
    # the NMOS' substrate tap, on xsd's vss pad
    f.place(pcell("ptap1", w="1u", l="1u"), px + 1.15, ys + 0.5)
    f.rect("Metal1", px + 1.23, ys + 0.53, px + 2.07, ys + 1.47)
    f.rect("Metal1", px + 0.7, ys + 2.3, px + 2.07, ys + 3.0)
    f.rect("Metal1", px + 1.23, ys + 1.4, px + 2.07, ys + 3.0)


# ----------------------------------------------------------------------------
# The rows

# Rows from the bottom; each row's devices sit 2.6 um above the band below
# (the gate contacts reach 0.93 um under a device), its band 2.5 um above them.
# RD: the decoders of slices 2 (at the left of the axis) and 3 (at its right),
# each a line of single-finger gates and its two rhigh laid flat: en's and
# chg's inverters, the NAND to h4d and its rhigh to h4g, the NOR to h6d and
# its rhigh to h6g. Its band: the rails and the four control pins, then a
# track a kind of local net (each slice's on its own span), the trunks' nets
# of slice 2 reaching the left edge and of slice 3 the right.
YD = 4.0
DEC_PITCH = 5.6


def decoder_plan(n):
    """Slice n's decoder, left to right: (kind, w, gate, source, drain) a MOS, ("rhigh", b, a, b) a
    resistor. The NAND's NMOS and the NOR's PMOS stand in series through h4m and h6m."""
    e, c, eb, cb = "en_s%d" % n, "chg_s%d" % n, "en_s%db" % n, "chg_s%db" % n
    h4m, h4d, h4g, h6m, h6d, h6g = ("%s_s%d" % (k, n) for k in ("h4m", "h4d", "h4g", "h6m", "h6d", "h6g"))
    return [("nmos", "2u", e, "vss", eb), ("pmos", "4u", e, "vdd", eb),          # xinvNn, xinvNp
            ("nmos", "1u", c, "vss", cb), ("pmos", "2u", c, "vdd", cb),          # xicNn, xicNp
            ("nmos", "1u", cb, "vss", h4m), ("nmos", "1u", e, h4m, h4d),         # xndNn2, xndNn1
            ("pmos", "2u", e, "vdd", h4d), ("pmos", "2u", cb, "vdd", h4d),       # xndNp1, xndNp2
            ("rhigh", 1, h4d, h4g),                                              # xrh4_sN
            ("nmos", "1u", e, "vss", h6d), ("nmos", "1u", c, "vss", h6d),        # xnrNn1, xnrNn2
            ("pmos", "2u", c, h6m, h6d), ("pmos", "2u", e, "vdd", h6m),          # xnrNp2, xnrNp1
            ("rhigh", 2, h6d, h6g)]                                              # xrh6_sN


def decoder_places(x0, plan):
    """Each part's x and each net's jumpers' x extent. A MOS every DEC_PITCH; an rhigh 6.5 um past the
    MOS before it, the next MOS 22.5 um past the rhigh (its body 17.4 um long with its implants)."""
    xs, reach = [], {}
    x = x0
    for part in plan:
        if part[0] == "rhigh":
            x += 0.9
            xs.append(x)
            ends = [(part[2], x - 1.6, x - 0.7), (part[3], x - 3.0, x - 2.1) if part[1] % 2 else
                    (part[3], x + 18.7, x + 19.5)]
            x += 22.5
        else:
            xs.append(x)
            ends = [(net, x - 3.0, x + 2.2) for net in part[2:]]
            x += DEC_PITCH
        for net, a, b in ends:
            lo, hi = reach.get(net, (a, b))
            reach[net] = (min(lo, a), max(hi, b))
    return xs, reach


DEC_X0 = {2: XL + 42.0, 3: XC + 8.0}
DEC = {n: (decoder_plan(n),) + decoder_places(DEC_X0[n], decoder_plan(n)) for n in (2, 3)}
RD_SPANS = {}
for n, (plan, xs, reach) in DEC.items():
    for net, (lo, hi) in reach.items():
        if net in ("vss", "vdd", "en_s%d" % n, "chg_s%d" % n):
            continue
        trunked = net in ("en_s%db" % n, "h4g_s%d" % n, "h6g_s%d" % n)
        RD_SPANS[net] = (XL if trunked and n == 2 else lo - 0.5, XR if trunked and n == 3 else hi + 0.5)
DEC_TRACKS = [("en_s%db",), ("chg_s%db",), ("h4m_s%d", "h6m_s%d"), ("h4d_s%d", "h6d_s%d"), ("h4g_s%d",), ("h6g_s%d",)]
RD = Row(YD + 4.0 + 2.5, [("vss", 1.6), ("vdd", 0.8), ("en_s2", 0.6), ("en_s3", 0.6), ("chg_s2", 0.6), ("chg_s3", 0.6)] +
         [(tuple(k % n for k in kinds for n in (2, 3)), 0.6) for kinds in DEC_TRACKS], RD_SPANS)
for n, (plan, xs, reach) in DEC.items():
    for part, x in zip(plan, xs):
        if part[0] == "rhigh":
            rhigh(part[1], x, YD + 3.0, part[2:], RD)
        else:
            kind, w, g, src, d = part
            body = "vss" if kind == "nmos" else "vdd"
            mos_group(kind, x, YD, w, "0.13u", 1, 1, RD, g, src, d, body)

# R0: the six slices' Rb and switches, mirror images about the axis XC. Its
# band: the complements of the enables, then M5's gates, vb5 and the outputs
# shielded (C_N reaches the outputs and the gates here).
Y0 = RD.top + 2.6
CONTROLS = [("vss", 1.6), ("vdd", 0.8), ("en_s2b", 0.6), ("en_s3b", 0.6)]
G5 = [("g5%s_s%d" % (h, s), 0.8) for s in (1, 2, 3) for h in "pn"]
# M5's gates and the outputs reach only as far as their devices and caps: each
# half's gates to the axis, each output to the far half's C_N.
R0_SPANS = {n: ((XL, XC - 2.0) if "p_" in n else (XC + 2.0, XR)) for n, _ in G5}
R0_SPANS.update({"outp": (XL, XC + 45.0), "outn": (XC - 45.0, XR)})
R0 = Row(Y0 + 9.6 + 2.5, CONTROLS + shielded([("outp", 1.2), ("outn", 1.2), ("vb5", 0.8)] + G5, ["vss"], first=0.6),
         R0_SPANS)
RB_PITCH = 41.5
for s in (1, 2, 3):
    rb_slice(Frame(XC - 17.0 - 38.6 - (s - 1) * RB_PITCH, Y0, False), R0, "p", s)
    rb_slice(Frame(XC + 17.0 + 38.6 + (s - 1) * RB_PITCH, Y0, True), R0, "n", s)

# R1: M1+- as pairs of instances, p n n p p n n p, dummies at the ends.
Y1 = R0.top + 2.6
R1 = Row(Y1 + 4.805 + 3.4, shielded([("gp", 1.2), ("vbcg", 0.8), ("gn", 1.2), ("inp", 2.0), ("inn", 2.0)], ["vss"]))
x = XC - (2 * 7.84 + 6.0 + 8 * (2 * 7.84 + GAP + 6.0)) / 2 + 3.0
mos_group("nmos", x, Y1, "62.5u", "0.2u", 13, 1, R1, "vss", "vss", "vss", "vss")
x += 7.84 + 6.0
for half in "pnnppnnp":
    mos_group("nmos", x, Y1, "62.5u", "0.2u", 13, 2, R1, "vbcg", "in" + half, "g" + half, "vss")
    x += 2 * 7.84 + GAP + 6.0
mos_group("nmos", x, Y1, "62.5u", "0.2u", 13, 1, R1, "vss", "vss", "vss", "vss")

# R2: M5+- as fours, p n n p p n n p p n n p, dummies at the ends. Each four
# is on one slice's gate: slice 1 at the ends, slice 3 in the middle, every
# slice's p and n fours side by side and mirrored about the row's centre.
# Each gate's bus reaches from its trunk to its farthest four; a slice's p and
# n buses are of one length.
Y2 = R1.top + 2.6
M5_SLICES = [1, 1, 2, 2, 3, 3, 3, 3, 2, 2, 1, 1]
X2 = XC - (2 * 2.34 + 6.0 + 12 * (4 * 2.34 + 3 * GAP + 6.0)) / 2 + 3.0
M5_X = [X2 + 2.34 + 6.0 + k * (4 * 2.34 + 3 * GAP + 6.0) for k in range(12)]
R2_SPANS = {}
for s in (1, 2, 3):
    reach = max(max(x - XL for x, h, k in zip(M5_X, "pnnppnnppnnp", M5_SLICES) if h == "p" and k == s),
                max(XR - (x - 1.3) for x, h, k in zip(M5_X, "pnnppnnppnnp", M5_SLICES) if h == "n" and k == s)) + 1.0
    R2_SPANS["g5p_s%d" % s], R2_SPANS["g5n_s%d" % s] = (XL, XL + reach), (XR - reach, XR)
# The gates' buses stand n above p here and p above n in R0, so that each
# half's gate jumpers cross the other half's bus alike.
R2 = Row(Y2 + 6.75 + 3.4, shielded([("outp", 2.0), ("outn", 2.0)] +
                                   [("g5%s_s%d" % (h, s), 1.0) for s in (1, 2, 3) for h in "np"] +
                                   [("s5p", 1.6), ("s5n", 1.6), ("inp", 1.0), ("inn", 1.0)], ["vss"]), R2_SPANS)
mos_group("nmos", X2, Y2, "27u", "0.13u", 4, 1, R2, "vss", "vss", "vss", "vss")
for x, half, s in zip(M5_X, "pnnppnnppnnp", M5_SLICES):
    mos_group("nmos", x, Y2, "27u", "0.13u", 4, 4, R2, "g5%s_s%d" % (half, s), "s5" + half, "out" + half, "vss")
mos_group("nmos", M5_X[-1] + 4 * 2.34 + 3 * GAP + 6.0, Y2, "27u", "0.13u", 4, 1, R2, "vss", "vss", "vss", "vss")

# R3: M6 slices p n n p p n, each with its header, M3c+-, R_L+- (a matched
# pair side by side), the dummy loads of slices 2 and 3.
Y3 = R2.top + 2.6
R3 = Row(Y3 + HEADER_FW + 3.4, shielded([("outp", 2.0), ("outn", 2.0), ("vctl", 0.8), ("s6p", 1.2), ("s6n", 1.2),
                                           ("d3p", 0.8), ("d3n", 0.8), ("inp", 1.0), ("inn", 1.0), ("cmo", 1.0),
                                           ("en_s2b", 0.6), ("en_s3b", 0.6), ("h6g_s2", 0.6), ("h6g_s3", 0.6)],
                                          ["vdd", "vss"]))
# the headers' gates: slice 1's on vss, slices 2 and 3 on the decoders' slowed outputs
M6_GATE = {1: "vss", 2: "h6g_s2", 3: "h6g_s3"}
M4_GATE = {1: "vss", 2: "h4g_s2", 3: "h4g_s3"}


def m6_slice(x, half, s):
    """M6 of one slice (source h6, no bus) and its header to its right: the header's even strips (h6)
    by a Metal1 bar over it, joined over M6 to M6's source bar; its odd strips (the port s6) by a Metal2
    bar with a jumper up; its own ntap at its right; one well for both."""
    m6 = mos_group("pmos", x, Y3, "36u", "0.3u", 6, 1, R3, "vctl", None, "out" + half, "vdd")
    hx = m6["xr"] + 3.2
    cell = pcell("pmos", **HEADER)
    t = place(cell, hx, Y3)
    strips = shapes_of(cell, "Metal1", t)
    fingers = shapes_of(cell, "GatPoly", t)
    xr = max(st.right for st in strips) + 0.07
    gate(hx, fingers, R3, M6_GATE[s])
    evens = [st for k, st in enumerate(strips) if k % 2 == 0]
    odds = [st for k, st in enumerate(strips) if k % 2 == 1]
    hb1, hb2 = Y3 + HEADER_FW + 0.35, Y3 + HEADER_FW + 0.85
    for st in evens:
        rect("Metal1", st.left, st.top, st.right, hb1)
    rect("Metal1", evens[0].left, hb1, evens[-1].right, hb2)
    drain(odds, Y3 + HEADER_FW / 2, xr, R3, "s6" + half)
    xc, (sb1, sb2) = m6["xc"], m6["sb"]
    rect("Metal1", xc - 0.35, sb1, xc + 0.35, hb2)
    rect("Metal1", xc - 0.35, hb1, evens[0].left + 0.1, hb2)
    label("Metal1", "xcs_h6%s_s%d" % (half, s), xc, (hb1 + hb2) / 2)
    tx = xr + 1.9
    place(pcell("ntap1", w="1u", l="1u"), tx, Y3 + 0.3)
    rect("Metal1", tx + 0.08, Y3 + 0.33, tx + 0.92, Y3 + 1.27)
    cuts("Via1", tx + 0.08, Y3 + 0.4, tx + 0.92, Y3 + 1.2)
    R3.jumper("vdd", tx + 0.15, tx + 0.85, Y3 + 0.4)
    rect("NWell", m6["x"] - 3.31, Y3 - 0.31, tx + 1.31, Y3 + HEADER_FW + 0.31)
    return tx + 1.31


def dummy_load(x, s, a, b):
    """Slice s's dummy load at x: rppd (a's output to a's node), the 40 um NMOS switch (gate en_sNb;
    even strips a's node by a Metal1 bar over it, odd strips b's by a Metal2 bar), rppd (b's node to
    b's output). a, b: the halves' letters in drawn order (slice 3 is slice 2's mirror in its nets). The
    even strips (five, the two outer ones among them) are the schematic's drain in both slices: xp_s2 in
    slice 2, xn_s3 in slice 3, so the larger diffusion sits on outp's side in one and on outn's in the
    other."""
    na, nb = "xng_x%s_s%d" % (a, s), "xng_x%s_s%d" % (b, s)
    rcell = pcell("rppd", w="2u", l="3.6u")
    ra = place(rcell, x, Y3 + 1.3)
    alow, ahigh = shapes_of(rcell, "Metal1", ra)
    nx = x + 5.0
    cell = pcell("nmos", w="40u", l="0.13u", ng="8")
    t = place(cell, nx, Y3)
    strips = shapes_of(cell, "Metal1", t)
    fingers = shapes_of(cell, "GatPoly", t)
    fw = 5.0
    xr = max(st.right for st in strips) + 0.07
    gate(nx, fingers, R3, "en_s%db" % s)
    evens = [st for k, st in enumerate(strips) if k % 2 == 0]
    odds = [st for k, st in enumerate(strips) if k % 2 == 1]
    sb1, sb2 = Y3 + fw + 0.35, Y3 + fw + 0.85
    for st in evens:
        rect("Metal1", st.left, st.top, st.right, sb1)
    rect("Metal1", ahigh.left, sb1, evens[-1].right, sb2)
    rect("Metal1", ahigh.left, ahigh.bottom, ahigh.right, sb2)
    label("Metal1", na, ahigh.center().x, (sb1 + sb2) / 2)
    # a's output: a jumper from the lower head
    cx = alow.left + 0.65
    rect("Metal1", cx, alow.bottom - 0.1, cx + JW, alow.top + 0.2)
    cuts("Via1", cx, alow.bottom - 0.1, cx + JW, alow.top + 0.2)
    R3.jumper("out" + a, cx, cx + JW, alow.bottom - 0.1)
    # b's node: the drain bar to the second resistor's lower head
    ym = snap(Y3 + fw / 2)
    for st in odds:
        c = snap(st.center().x)
        rect("Metal1", c - 0.15, ym - 0.2, c + 0.15, ym + 0.2)
        rect("Via1", c - 0.095, ym - 0.095, c + 0.095, ym + 0.095)
    rbx = xr + 1.6
    rb = place(rcell, rbx, ym + 0.28)
    blow, bhigh = shapes_of(rcell, "Metal1", rb)
    rect("Metal1", blow.left, blow.bottom - 0.15, blow.right, blow.top)
    cuts("Via1", blow.left + 0.3, ym - 0.3, blow.left + 1.0, ym + 0.3)
    rect("Metal2", odds[0].left - 0.1, ym - 0.3, blow.left + 1.0, ym + 0.3)
    label("Metal1", nb, blow.center().x, ym)
    cx = bhigh.left + 0.65
    rect("Metal1", cx, bhigh.bottom - 0.1, cx + JW, bhigh.top + 0.2)
    cuts("Via1", cx, bhigh.bottom - 0.1, cx + JW, bhigh.top + 0.2)
    R3.jumper("out" + b, cx, cx + JW, bhigh.bottom - 0.1)
    # substrate tap at the right
    tx = rbx + 3.0
    place(pcell("ptap1", w="1u", l="1u"), tx, Y3 + 0.3)
    rect("Metal1", tx + 0.08, Y3 + 0.33, tx + 0.92, Y3 + 1.27)
    cuts("Via1", tx + 0.08, Y3 + 0.4, tx + 0.92, Y3 + 1.2)
    R3.jumper("vss", tx + 0.15, tx + 0.85, Y3 + 0.4)
    return tx + 1.0


x = 38.0
for half, s in zip("pnnppn", [1, 1, 2, 2, 3, 3]):
    x = m6_slice(x, half, s) + 5.0
x += 2.0
mos_group("pmos", x, Y3, "26u", "0.13u", 4, 1, R3, "vss", "d3p", "inn", "vdd")
x += 2.34 + 7.0
mos_group("pmos", x, Y3, "26u", "0.13u", 4, 1, R3, "vss", "d3n", "inp", "vdd")
x += 2.34 + 6.0
resistor("10u", "2.6u", x, Y3 + 1.0, 0, ["outp", "cmo"], R3, [2.0, 7.0])
resistor("10u", "2.6u", x + 12.0, Y3 + 1.0, 0, ["outn", "cmo"], R3, [2.0, 7.0])
x += 26.0
x = dummy_load(x, 2, "p", "n") + 3.0
dummy_load(x, 3, "n", "p")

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
                       first=2.0) + [("vss", 0.6), ("h4g_s2", 0.6), ("h4g_s3", 0.6), ("vdd", 1.0)]
ARRAY_X, ARRAY_Y = XC - 9.5 * TILE_X, R3.top + 2.0
# M4's slices over the array (row, column): each slice's two pairs of p units
# are mirrored about the middle column, one pair a row, and their spreads
# (the sums of their distances from the middle) are equal; the n units are
# the p units turned by 180 degrees.
M4P_SLICE = {(0, 0): 1, (0, 16): 1, (1, 7): 1, (1, 9): 1, (0, 4): 2, (0, 12): 2, (1, 3): 2, (1, 13): 2,
             (0, 6): 3, (0, 10): 3, (1, 1): 3, (1, 15): 3}
M4_SLICE = {("m4p",) + rc: s for rc, s in M4P_SLICE.items()}
M4_SLICE.update({("m4n", 1 - r, 16 - c): s for (r, c), s in M4P_SLICE.items()})
# The schematic's source and header nets of each unit, in the order the units are met.
SOURCE = {"m2p": ["xcg_%s2p_%d" % ("%s", k) for k in range(1, 5)], "m2n": ["xcg_%s2n_%d" % ("%s", k) for k in range(1, 5)],
          "m3p": ["xcg_%s3p"], "m3n": ["xcg_%s3n"]}
for h in "pn":
    for s in (1, 2, 3):
        SOURCE["m4%s_s%d" % (h, s)] = ["xng_%s4" + "%s_s%d_%d" % (h, s, k) for k in range(1, 5)]
# Row R5's band is R4's with p and n exchanged, as its units are, so that each
# n unit's jumpers in R5 are a p unit's in R4 and the halves' nets are loaded alike.
PN = {"outp": "outn", "outn": "outp", "gp": "gn", "gn": "gp", "d3p": "d3n", "d3n": "d3p"}
MIRROR_BANDS = [MIRROR_NETS, [(PN.get(n, n), w) for n, w in MIRROR_NETS]]
mirror_rows = []
for r, units in enumerate([ROW4, ROW5]):
    y0 = ARRAY_Y + r * TILE_Y
    row = Row(y0 + 12.0, MIRROR_BANDS[r])
    mirror_rows.append(row)
    for c, unit in enumerate([None] + units + [None]):
        if unit:
            s = M4_SLICE.get((unit[0], r, c - 1), 1)
            key = unit[0] + ("_s%d" % s if unit[0].startswith("m4") else "")
            name = SOURCE[key].pop(0)
            unit = unit + (M4_GATE[s], name % "s", name % "h")
        mirror_unit(ARRAY_X + c * TILE_X, y0, row, unit)
    # vdd: a TopMetal1 bar across the row, over its vdd bus, joins the caps' top plates
    b1, b2 = row.bus["vdd"]
    rect("TopMetal1", XL + 1.0, b1 - 0.5, XR - 1.0, b2 + 0.5)
assert not any(SOURCE.values()), SOURCE

ROWS = [RD, R0, R1, R2, R3] + mirror_rows

# Trunks (Metal4): p half at the left, n half at the right; vdd and vss on both;
# slice 2's decoder outputs (en_s2b, h6g_s2, h4g_s2) at the left, slice 3's at the right.
LEFT = ["vss", "vdd", "outp", "gp", "d3p", "inp", "g5p_s1", "g5p_s2", "g5p_s3", "en_s2b", "h6g_s2", "h4g_s2"]
RIGHT = ["vss", "vdd", "outn", "gn", "d3n", "inn", "g5n_s1", "g5n_s2", "g5n_s3", "en_s3b", "h6g_s3", "h4g_s3"]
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
# MIM capacitors, each plate dropped onto a bus beneath.


def mim(w, x, y, top_net, bottom_net, top_row, bottom_row, island_x, bottom_x, strip_y):
    """cap_cmim (w x w) with its MIM at (x, y): the bottom plate (Metal5) drops at bottom_x onto its bus;
    the top plate (TopMetal1) runs at strip_y to island_x and along x = island_x to a Metal5 island
    over its bus, which drops onto it."""
    place(pcell("cmim", w=w, l=w), x, y)
    bottom_row.drop(bottom_net, bottom_x, bottom_x + 1.2)
    t1, t2 = top_row.bus[top_net]
    wcap = float(w[:-1])
    inside = min(max(island_x, x + 4.0), x + wcap - 4.0)
    rect("TopMetal1", inside, strip_y, island_x + 0.6, strip_y + 2.0)
    rect("TopMetal1", island_x - 0.6, min(strip_y, t1 - 0.6), island_x + 1.8, max(strip_y + 2.0, t2 + 0.6))
    top_row.drop(top_net, island_x, island_x + 1.2)
    topvia(island_x - 0.2, t1 - 0.4, island_x + 1.4, t2 + 0.4)


# C5, one a slice (40.4 x 40.4 um; top plate on the pin, bottom plate on the
# slice's gate), over R2's band, p slices 3 2 1 at the left of the axis and
# n slices 1 2 3 at its right; each top plate rises to an island on R2's pin
# bus above the caps.
C5_W, C5_PITCH = 40.4, 43.6
YC5 = R2.bus["inp"][0] - 1.6 - 0.6 - C5_W
for s in (1, 2, 3):
    for half, sign in (("p", -1), ("n", 1)):
        xc = XC + sign * (C5_PITCH / 2 + (s - 1) * C5_PITCH)
        x0 = xc - C5_W / 2
        mim("40.4u", x0, YC5, "in" + half, "g5%s_s%d" % (half, s), R2, R2, xc - 0.6 + sign * 8.0,
            xc - 0.6 - sign * 8.0, YC5 + C5_W - 6.0)
# C_N, one a slice (9.2 x 9.2 um; top plate on the slice's gate, bottom plate
# on the other half's output), over R0's outputs, mirrored like C5; each top
# plate rises to an island on R0's gate bus above.
CN_W, CN_PITCH = 9.2, 14.0
YCN = R0.bus["outp"][0] - 4.0
for s in (1, 2, 3):
    for half, other, sign in (("p", "n", -1), ("n", "p", 1)):
        xc = XC + sign * (CN_PITCH / 2 + (s - 1) * CN_PITCH)
        mim("9.2u", xc - CN_W / 2, YCN, "g5%s_s%d" % (half, s), "out" + other, R0, R0, xc - 0.6, xc - 0.6,
            YCN + 3.0)
# C_cm: two of 58 x 58 um over R3 (the kit's MIM.g allows 5625 um2 a
# device), top plate on cmo (one island between them), bottom plate on vss.
YCM = Y3 - 2.0
mim("58u", XC - 3.6 - 58.0, YCM, "cmo", "vss", R3, R3, XC - 0.6, XC - 32.0, YCM + 30.0)
mim("58u", XC + 3.6, YCM, "cmo", "vss", R3, R3, XC - 0.6, XC + 32.0, YCM + 30.0)

# Port labels on their Metal3 buses; M5's gates named as the schematic does
for net, row in [("vdd", R3), ("vss", R1), ("inp", R1), ("inn", R1), ("vbcg", R1), ("vb5", R0), ("vctl", R3),
                 ("outp", R2), ("outn", R2), ("cmo", R3), ("s5p", R2), ("s5n", R2), ("s6p", R3), ("s6n", R3),
                 ("en_s2", RD), ("en_s3", RD), ("chg_s2", RD), ("chg_s3", RD)]:
    b1, b2 = row.bus[net]
    label("Metal3", net, 30.0, (b1 + b2) / 2)
# each on its own bus: a p net's runs from the left edge, an n net's to the
# right edge (R2_SPANS). Without a label on its metal an n gate was named only
# by LVS's matching, which cannot tell slices 2 and 3 apart when both are
# wired alike (the planted fault slice3_on_slice2_enable), and the merge
# then found no C5 on the gate's name.
for net, _ in G5:
    b1, b2 = R2.bus[net]
    label("Metal3", "xcs_" + net, 40.0 if "p_" in net else XR - 40.0, (b1 + b2) / 2)
print("written", OUT, "size %.1f x %.1f um" % (top.dbbox().width(), top.dbbox().height()))
os.makedirs(os.path.dirname(OUT) or ".", exist_ok=True)
ly.write(OUT)
