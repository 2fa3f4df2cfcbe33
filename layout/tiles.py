"""Stage tiles of the drawn ring (layout/xro.py): the delay cell, the multiplexer's paths and the
band bank, drawn for the least capacitance on the ring's nodes.

A stage tile holds its two halves above and below a horizontal mirror line (y = 0): half A above
(input INP, output OUTN), half B its mirror image (INN -> OUTP), so that diffusion, poly and li1 of
the halves mirror exactly. A half is two device rows: the NMOS next to the mirror line (the two
halves share its VSS tie), the PMOS outside it (the VDDR tie along the tile's outer edge). The
tile's input is a met2 line on its left edge and its output a met2 line on its right edge, at the
same place, so that stages abut and a stage's output line is the next stage's input line.
"""
import math

import gdstk

from geom import (CONT, DIFF, LI, M1, M2, M3, M4, MCON, NSDM, PSDM, TAP, VIA1, VIA2, VIA3,  # noqa
                  Drawer, bb, dev_key, mcon_row, snap)

# wire widths (um)
W_M1 = 0.23
W_M2 = 0.20
W_M3 = 0.30
W_M4 = 0.30
RING_GAP = 0.46       # ring centre lines of two devices side by side


# --------------------------------------------------------------------------- placement
def tf_point(p, origin, rot, flip):
    """gdstk's Reference transform: reflect in x (y -> -y), rotate by rot quarter turns, move."""
    x, y = p
    if flip:
        y = -y
    for _ in range(rot % 4):
        x, y = -y, x
    return (x + origin[0], y + origin[1])


def tf_box(b, origin, rot, flip):
    a = tf_point((b[0], b[1]), origin, rot, flip)
    c = tf_point((b[2], b[3]), origin, rot, flip)
    return (snap(min(a[0], c[0])), snap(min(a[1], c[1])), snap(max(a[0], c[0])),
            snap(max(a[1], c[1])))


class Placed:
    """A generated device placed in a cell: its terminals in the cell's coordinates."""

    def __init__(self, cell, dev, origin, rot=0, flip=False):
        self.dev = dev
        self.origin = (snap(origin[0]), snap(origin[1]))
        self.rot, self.flip = rot, flip
        cell.add(gdstk.Reference(dev.cell, self.origin, rotation=rot * math.pi / 2,
                                 x_reflection=flip))
        t = lambda b: tf_box(b, self.origin, rot, flip)   # noqa: E731
        self.strips = [t(s) for s in dev.strips]
        self.heads = [t(g) for g in dev.gates_bot] + [t(g) for g in dev.gates_top]
        self.heads_bot = [t(g) for g in dev.gates_bot]
        self.heads_top = [t(g) for g in dev.gates_top]
        self.ring = t((dev.rl, dev.rb, dev.rr, dev.rt))     # ring centre lines
        self.box = t(dev.box)


def cx(b):
    return (b[0] + b[2]) / 2


def cy(b):
    return (b[1] + b[3]) / 2


# --------------------------------------------------------------------------- gate bar
_BARRED = {}


def poly_bar(lib, dev):
    """A PMOS of nf > 1 fingers whose gate contacts alternate top and bottom, redrawn with the
    top contacts left out and a poly bar under the diffusion that joins every finger to the
    bottom contacts: the gate is then collected on one met1 bar (along the bottom) only, with
    no second bar and no contact heads over the top of the well. A copy of the generated cell
    (the generator's own shapes otherwise), one a size."""
    if dev.key in _BARRED:
        return _BARRED[dev.key]
    from geom import Device
    cell = dev.cell.copy(dev.cell.name + "_pb")
    polys = cell.polygons
    ds = [bb(q) for q in polys if (q.layer, q.datatype) == DIFF]
    dy0 = min(b[1] for b in ds)
    dy1 = max(b[3] for b in ds)
    inner = dev.rt - 0.085              # the ring's inner li1 edge
    heads = ((66, 20), (66, 44), (67, 20), (67, 44), (68, 20), (95, 20))
    for q in list(polys):
        b = bb(q)
        if (q.layer, q.datatype) in heads and b[1] >= dy1 + 0.1 and b[3] <= inner:
            cell.remove(q)
    pads = [bb(q) for q in cell.polygons if (q.layer, q.datatype) == (66, 20) and
            bb(q)[3] < dy0]
    fingers = [bb(q) for q in cell.polygons if (q.layer, q.datatype) == (66, 20) and
               bb(q)[1] < dy1 and bb(q)[3] > dy0]
    y0 = min(b[1] for b in pads)
    y1 = max(b[3] for b in pads)
    cell.add(gdstk.rectangle((min(b[0] for b in fingers), y0), (max(b[2] for b in fingers), y1),
                             layer=66, datatype=20))
    for b in fingers:
        if b[1] > y1:
            cell.add(gdstk.rectangle((b[0], y1 - 0.01), (b[2], b[1] + 0.01), layer=66,
                                     datatype=20))
    lib.add(cell)
    v = Device(dev.key, cell)
    _BARRED[dev.key] = v
    return v


# --------------------------------------------------------------------------- vias
def via1(d, x, y, horiz=False):
    """met1 -> met2 at (x, y): pads 0.26 x 0.34 (met1) and 0.26 x 0.32 (met2), the long side
    vertical unless horiz."""
    d.box(VIA1, x, y, 0.15, 0.15)
    if horiz:
        d.box(M1, x, y, 0.34, 0.26)
        d.box(M2, x, y, 0.32, 0.26)
    else:
        d.box(M1, x, y, 0.26, 0.34)
        d.box(M2, x, y, 0.26, 0.32)


def via2(d, x, y, flat=False):
    """met2 -> met3 at (x, y) (flat: the met3 pad 0.7 x 0.36, low)."""
    d.box(VIA2, x, y, 0.20, 0.20)
    d.box(M2, x, y, *((0.37, 0.28) if flat else (0.40, 0.40)))
    d.box(M3, x, y, *((0.70, 0.36) if flat else (0.50, 0.50)))   # met3's least area 0.24 um2


def via3(d, x, y, flat=False):
    """met3 -> met4 at (x, y)."""
    d.box(VIA3, x, y, 0.20, 0.20)
    d.box(M3, x, y, *((0.70, 0.36) if flat else (0.50, 0.50)))
    d.box(M4, x, y, 0.40, 0.40)


def stack(d, x, y, lo, hi, horiz=False, flat=False):
    """vias from metal lo to metal hi (1..4) at (x, y) (horiz: the via1 pads' long side along x;
    flat: the met3 pad 0.7 x 0.36)."""
    for k in range(lo, hi):
        (via1, via2, via3)[k - 1](d, x, y, horiz if k == 1 else flat)


def hwire(d, layer, x0, x1, y, w):
    d.rect(layer, min(x0, x1), y - w / 2, max(x0, x1), y + w / 2)


def vwire(d, layer, x, y0, y1, w):
    d.rect(layer, x - w / 2, min(y0, y1), x + w / 2, max(y0, y1))


# --------------------------------------------------------------------------- the delay stage
class StageGeom:
    """The places a tile's wiring needs (half A; half B mirrors them in y)."""


def mcon_line(d, x0, x1, y):
    """mcons at 0.36 um pitch along a li1 ring line (y) under a met1 strap from x0 to x1."""
    n = int((x1 - x0 - 0.12 - 0.17) / 0.36) + 1
    if n < 1:
        return
    xs = (x0 + x1) / 2 - (n - 1) * 0.36 / 2
    for i in range(n):
        d.box(MCON, xs + i * 0.36, y, 0.17, 0.17)


def dcell_half(lib, devs, els, cellname, names, width=14.5, yp=3.55, xe=(12.9, 13.7)):
    """Half A of a delay stage: names = (main NMOS, main PMOS, cross NMOS, cross PMOS) of the
    half whose input is the main devices' gate (INP) and whose output is their drain (OUTN); the
    cross devices take the other half's output at their gates. Returns (cell, geometry)."""
    cell = gdstk.Cell(cellname)
    lib.add(cell)
    d = Drawer(cell)
    nmain, pmain, ncross, pcross = (els[n] for n in names)
    vn1 = devs[dev_key(nmain)]
    vn3 = devs[dev_key(ncross)]
    m_p1 = int(float(pmain["par"].get("m", "1")))
    m_p3 = int(float(pcross["par"].get("m", "1")))
    vp1 = poly_bar(lib, devs[dev_key(pmain, m_p1)])
    vp3 = poly_bar(lib, devs[dev_key(pcross, m_p3)])
    g = StageGeom()
    g.width, g.yp, g.xe = width, yp, xe
    # ---- NMOS row: both devices turned so that the poly runs along x, their lower ring line on
    # the mirror line (y = 0), the upper strip the drain, the lower the source
    x_ring0 = 0.87                              # left ring line of the first device
    # main NMOS: turned clockwise (head on the left)
    hn1 = (vn1.rt - vn1.rb) / 2                 # half the ring's length (now along x)
    wn1 = (vn1.rr - vn1.rl) / 2                 # half the ring's width (now along y)
    n1 = Placed(cell, vn1, (x_ring0 + hn1, wn1), rot=3)
    # cross NMOS: counter-clockwise (head on the right), as far right as its link allows
    hn3 = (vn3.rt - vn3.rb) / 2
    wn3 = (vn3.rr - vn3.rl) / 2
    n3 = Placed(cell, vn3, (xe[0] - 1.6 - hn3, wn3), rot=1)
    # ---- PMOS row
    p1 = Placed(cell, vp1, (x_ring0 - vp1.rl, yp))
    p3 = Placed(cell, vp3, (p1.ring[2] + RING_GAP - vp3.rl, yp))
    g.p1, g.p3, g.n1, g.n3 = p1, p3, n1, n3
    # implant across the ring gaps (as the rows of layout/xro.py)
    d.rect(NSDM, p1.ring[2], p1.ring[1] - 0.21, p3.ring[0], p1.ring[3] + 0.21)
    d.rect(PSDM, n1.ring[2], -0.21, n3.ring[0], min(n1.ring[3], n3.ring[3]) + 0.21)
    # ---- VSS: the shared ring line on y = 0 strapped on met1, the sources on met1 down to it
    d.rect(M1, 0.0, -0.2, width, 0.2)
    for n in (n1, n3):
        mcon_line(d, n.ring[0], n.ring[2], 0.0)
        lo = min(n.strips, key=cy)            # the lower strip: source
        d.rect(M1, lo[0], -0.2, lo[2], lo[3])
    # ---- NMOS drains: via1 near each upper strip's right end, a met2 bus at their height to the
    # output line on the right edge
    up1 = max(n1.strips, key=cy)
    up3 = max(n3.strips, key=cy)
    # (the bus lies 0.3 um over the strips, clear of the cross gates' via stacks at xe)
    g.yn = snap(cy(up1) + 0.3)
    for x, y in ((up1[2] - 0.25, cy(up1)), (cx(up3), cy(up3))):
        via1(d, x, y, horiz=True)
        d.rect(M2, x - 0.16, y, x + 0.16, g.yn)
    hwire(d, M2, up1[2] - 0.35, width, g.yn, W_M2)
    # ---- main NMOS gate: met1 from the input line (x = 0) to the head
    h1 = n1.heads[0]
    g.yh1 = snap(cy(h1))
    hwire(d, M1, -0.13, h1[2], g.yh1, W_M1)
    via1(d, 0.0, g.yh1)
    # ---- cross NMOS gate: met1 from the head to both cross lines (xe)
    h3 = n3.heads[0]
    g.yh3 = snap(cy(h3))
    hwire(d, M1, h3[0], xe[1] + 0.13, g.yh3, W_M1)
    # ---- PMOS S/D: strips alternate source (even) and drain (odd) from the left; via1 on each
    # at its track: drains on T_hi (yp + 0.25, the output), sources on T_lo (yp - 0.25, VDDR)
    g.thi, g.tlo = snap(yp + 0.25), snap(yp - 0.25)
    for p in (p1, p3):
        for i, s in enumerate(p.strips):
            via1(d, cx(s), g.thi if i % 2 else g.tlo)
    first_d = p1.strips[1]
    hwire(d, M2, cx(first_d) - 0.13, width, g.thi, W_M2)
    hwire(d, M2, cx(p1.strips[0]) - 0.13, cx(p3.strips[-1]) + 0.13, g.tlo, W_M2)
    # ---- PMOS gate bars (met1 over the heads, top and bottom): the main device's to the input
    # line on the left, the cross device's to both cross lines on the right
    g.ybar = []
    for heads in (p1.heads_top, p1.heads_bot):
        if not heads:
            continue
        y = cy(heads[0])
        g.ybar.append(snap(y))
        hwire(d, M1, -0.13, max(h[2] for h in heads), y, W_M1)
        via1(d, 0.0, y)
    for heads in (p3.heads_top, p3.heads_bot):
        if not heads:
            continue
        y = cy(heads[0])
        hwire(d, M1, min(h[0] for h in heads), xe[1] + 0.13, y, W_M1)
    # ---- VDDR: the PMOS ring's outer line strapped on met1 along the tile; T_lo up to it on a
    # met3 jumper in the gap between the PMOS devices
    g.yvddr = snap(p1.ring[3])
    d.rect(M1, 0.0, g.yvddr - 0.15, width, g.yvddr + 0.15)
    for p in (p1, p3):
        mcon_line(d, p.ring[0], p.ring[2], g.yvddr)
    xj = snap((p1.ring[2] + p3.ring[0]) / 2)
    via2(d, xj, g.tlo)
    vwire(d, M3, xj, g.tlo, g.yvddr, W_M3)
    via2(d, xj, g.yvddr)
    via1(d, xj, g.yvddr, horiz=True)
    # ---- the input line (x = 0) and the output line (x = width), met2
    g.yin = (g.yh1, max(g.ybar))
    g.yin_top = snap(max(g.ybar) + 0.13)
    vwire(d, M2, 0.0, g.yh1 - 0.13, max(g.ybar) + 0.13, W_M2)
    vwire(d, M2, width, g.yn, g.thi, W_M2)
    g.top = snap(max(p1.box[3], p3.box[3]))
    return cell, g


def _pair_tile(lib, half, g, cellname, y_out, y_cross, join=False):
    """A tile of half A (the cell half) and its mirror half B, with the cross wiring that the
    mirror cannot give: each half's output line down (up) to a jog near the mirror line, the jog
    to its cross line (met3), the cross line through the mirror line to the other half's cross
    gates (half B's fed at xe[1], half A's at xe[0]). y_out: where the output line starts,
    y_cross: the cross gates' via stacks (besides the PMOS bars); join: the jog and the output
    track (the multiplexer's, on met2 near the mirror line) joined where they run close."""
    cell = gdstk.Cell(cellname)
    lib.add(cell)
    cell.add(gdstk.Reference(half))
    cell.add(gdstk.Reference(half, x_reflection=True))
    d = Drawer(cell)
    W = g.width
    yj = 0.25
    for s, xe in ((1, g.xe[1]), (-1, g.xe[0])):
        vwire(d, M2, W, s * yj, s * y_out, W_M2)
        hwire(d, M2, xe, W + 0.1, s * yj, W_M2)
        if join:
            d.rect(M2, xe - 0.2, s * yj, W + 0.1, s * y_out)
        via2(d, xe, s * yj)
        vwire(d, M3, xe, s * yj, -s * max(g.ybar), W_M3)
        for y in [-s * y_cross] + [-s * y for y in g.ybar]:
            stack(d, xe, y, 1, 3, horiz=True)
    g.cell = cell
    return cell, d


def dcell_tile(lib, devs, els, cellname, names_a, **kw):
    """A delay stage tile: half A (names_a) and its mirror half B, and the cross wiring."""
    half, g = dcell_half(lib, devs, els, cellname + "_half", names_a, **kw)
    cell, _ = _pair_tile(lib, half, g, cellname, g.yn, g.yh3)
    return cell, g


# --------------------------------------------------------------------------- MIM capacitor
def mim(d, x0, y0, w, l, tab_x):
    """A cap_mim_m3_1 of w x l um with its capm's lower left corner at (x0, y0): the bottom
    plate (met3) 0.2 um round the capm and a tab under it for the via2 at tab_x (the plate's
    connection from below), the top contacts (via3, 0.4 um pitch) and the top plate (met4) as
    Magic's generator draws them. Returns (met4 top plate box, (tab_x, y of the via2))."""
    x1, y1 = x0 + w, y0 + l
    d.rect((89, 44), x0, y0, x1, y1)
    d.rect(M3, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2)
    yv = snap(y0 - 0.3)                         # via2 0.2 um, 0.1 um from the capm
    d.rect(M3, tab_x - 0.2, yv - 0.2, tab_x + 0.2, y0)
    nx = int((w - 0.84) / 0.4 + 1e-9) + 1      # the generator's count: 0.32 um or more inset
    ny = int((l - 0.84) / 0.4 + 1e-9) + 1
    xs = x0 + w / 2 - (nx - 1) * 0.2
    ys = y0 + l / 2 - (ny - 1) * 0.2
    for i in range(nx):
        for j in range(ny):
            d.box(VIA3, xs + i * 0.4, ys + j * 0.4, 0.2, 0.2)
    top = (snap(x0 + 0.195), snap(y0 + 0.195), snap(x1 - 0.195), snap(y1 - 0.195))
    d.rect(M4, *top)
    return top, (tab_x, yv)


# --------------------------------------------------------------------------- the band bank
class BankGeom:
    pass


# heights over the mirror line (half A), common to every column of the row
Y_FB = 5.60          # the feedback wire (met3) along the row, over the tiles' outer edge
Y_B = (6.20, 6.60, 7.00, 7.40)     # B0..B3 (met1) along the row
Y_SW = 7.95          # the switch row's lower ring line (VSS, met1 strap)
Y_X = 9.95           # the X strap (met4) under the capacitors
Y_CAP = 10.65        # the capacitors' lower capm edge (tier 1)
CAP_GAP = 1.6        # capm to capm side by side (1.34 to the other plate's met3 + its 0.2 um)
CAP_GAP_Y = 1.9      # capm over capm (1.34 to the upper plate's via2 tab, 0.5 um under it)


def switch_row(cell, d, devs, items, x0, y0):
    """Turned NMOS devices (head on the left, the upper strip the drain) side by side from x0 on
    one ring line y0, rings shared. items: [(element, tag)] -> {tag: Placed}."""
    out = {}
    x = x0
    for el, tag in items:
        v = devs[dev_key(el)]
        hl = (v.rt - v.rb) / 2
        hw = (v.rr - v.rl) / 2
        p = Placed(cell, v, (x + hl, y0 + hw), rot=3)
        out[tag] = p
        x = p.ring[2]
    return out


def bank_cell(lib, devs, bank_els, cellname, tap=None, caps=True):
    """Half A's bank on the node at x = 0 (a tile boundary): its four switches (and the node's
    tap, an NMOS gate whose drain goes to a lane on the right, tap = (element, drain is VSS)) in
    one row, the capacitors above, their top plates strapped on met4 to the node's riser (met4
    from the tile's output line at x = 0). Returns (cell, geometry)."""
    cell = gdstk.Cell(cellname)
    lib.add(cell)
    d = Drawer(cell)
    g = BankGeom()
    items = []
    if caps:
        items = [(bank_els["XMS3"], 3), (bank_els["XMS1"], 1), (bank_els["XMS0"], 0),
                 (bank_els["XMS2"], 2)]
    if tap is not None:
        items.append((tap[0], "tap"))
    # the row's left end: the switches from -7.7, or a lone tap right of the riser
    sw = switch_row(cell, d, devs, items, -7.7 if caps else 0.3, Y_SW)
    g.sw = sw
    ring_top = max(p.ring[3] for p in sw.values())
    x_lo = min(p.ring[0] for p in sw.values())
    x_hi = max(p.ring[2] for p in sw.values())
    # ring lines: the lower one strapped (VSS), the sources on met1 down to it
    d.rect(M1, x_lo, Y_SW - 0.15, x_hi, Y_SW + 0.15)
    mcon_line(d, x_lo, x_hi, Y_SW)
    for p in sw.values():
        lo = min(p.strips, key=cy)
        d.rect(M1, lo[0], Y_SW, lo[2], lo[3])
    # gates: via1 on the head, met2 down to the bit's B line
    for tag, p in sw.items():
        if tag == "tap":
            continue
        h = p.heads[0]
        hx, hy = snap(cx(h) - 0.05), snap(cy(h))
        d.rect(M1, hx - 0.13, hy - 0.16, hx + 0.13, hy + 0.16)
        d.box(VIA1, hx, hy, 0.15, 0.15)
        d.rect(M2, hx - 0.13, Y_B[tag] - 0.16, hx + 0.13, hy + 0.16)
        d.box(VIA1, hx, Y_B[tag], 0.15, 0.15)
        d.rect(M1, hx - 0.16, Y_B[tag] - 0.13, hx + 0.16, Y_B[tag] + 0.13)
    g.riser_x = 0.0
    g.top = ring_top + 0.2
    if caps:
        # capacitors: tier 1 C3, C1, C2 left to right over their switches, C0 over C1
        w = {k: float(bank_els["XC%d" % k]["par"]["w"]) for k in range(4)}
        l = {k: float(bank_els["XC%d" % k]["par"]["l"]) for k in range(4)}
        x3 = -7.0
        x1 = x3 + w[3] + CAP_GAP
        x2 = x1 + w[1] + CAP_GAP
        place = {3: (x3, Y_CAP), 1: (x1, Y_CAP), 2: (x2, Y_CAP),
                 0: (x1, Y_CAP + l[1] + CAP_GAP_Y)}
        tops = {}
        for k, (x, y) in place.items():
            up = max(sw[k].strips, key=cy)
            if k == 0:
                tx = snap(x + w[0] - 0.4)
            else:
                tx = snap(min(max(cx(up), x + 0.4), x + w[k] - 0.4))
            top, (vx, vy) = mim(d, x, y, w[k], l[k], tx)
            tops[k] = top
            # the bottom plate down to its switch's drain: via2 at the tab, met2, via1
            ux, uy = snap(max(up[2] - 0.3, cx(up))), snap(cy(up))
            d.box(VIA1, ux, uy, 0.15, 0.15)
            d.rect(M1, ux - 0.17, uy - 0.13, ux + 0.17, uy + 0.13)
            d.rect(M2, ux - 0.16, uy - 0.13, ux + 0.16, uy + 0.13)
            d.box(VIA2, vx, vy, 0.2, 0.2)
            d.rect(M2, vx - 0.2, vy - 0.2, vx + 0.2, vy + 0.2)
            if k == 0:
                # beside C1's plate: up at x1 + w1 + 0.6, then over to C0's tab
                xr = snap(x1 + w[1] + 0.6)
                d.rect(M2, ux - 0.1, uy, ux + 0.1, uy + 0.5)
                d.rect(M2, ux - 0.1, uy + 0.4, xr + 0.1, uy + 0.6)
                d.rect(M2, xr - 0.1, uy + 0.5, xr + 0.1, vy)
                d.rect(M2, vx, vy - 0.1, xr + 0.1, vy + 0.1)
            else:
                d.rect(M2, ux - 0.1, uy, ux + 0.1, uy + 0.5)
                d.rect(M2, min(ux, vx) - 0.1, uy + 0.4, max(ux, vx) + 0.1, uy + 0.6)
                d.rect(M2, vx - 0.1, uy + 0.5, vx + 0.1, vy)
        # X: the riser (met4 at x = 0 from the tile) to the strap under the capacitors, stubs up
        # into each top plate; C0's plate joined to C1's over the gap between them
        xs = [t for t in tops.values()]
        d.rect(M4, min(t[0] for t in xs), Y_X - 0.2, max(t[2] for t in xs), Y_X + 0.2)
        for k in (3, 1, 2):
            t = tops[k]
            d.rect(M4, cx(t) - 0.3, Y_X, cx(t) + 0.3, t[1] + 0.1)
        d.rect(M4, cx(tops[0]) - 0.3, tops[1][3] - 0.1, cx(tops[0]) + 0.3, tops[0][1] + 0.1)
        g.top = max(t[3] for t in xs) + 0.4
    g.y_riser_top = Y_X + 0.2 if caps else 0.0
    if tap is not None:
        p = sw["tap"]
        el, drain_vss = tap
        h = p.heads[0]
        hx, hy = snap(cx(h) - 0.05), snap(cy(h))
        # gate: via stack on the head up to met4, joined to the X strap (or the riser)
        d.rect(M1, hx - 0.13, hy - 0.16, hx + 0.13, hy + 0.16)
        stack(d, hx, hy, 1, 4)
        if caps:        # up to the X strap
            d.rect(M4, hx - 0.2, hy - 0.2, hx + 0.2, Y_X)
        else:           # over to the riser
            d.rect(M4, min(hx, 0.0) - 0.2, hy - 0.2, max(hx, 0.0) + 0.2, hy + 0.2)
        up = max(p.strips, key=cy)
        if drain_vss:
            d.rect(M1, up[0], up[1], up[2], p.ring[3])
            mcon_line(d, p.ring[0], p.ring[2], p.ring[3])
            d.rect(M1, p.ring[0], p.ring[3] - 0.15, p.ring[2], p.ring[3] + 0.15)
        else:
            # drain: via1 at the strip's right end, met2 to the lane's via stack
            ux, uy = snap(up[2] - 0.3), snap(cy(up))
            d.box(VIA1, ux, uy, 0.15, 0.15)
            d.rect(M1, ux - 0.17, uy - 0.13, ux + 0.17, uy + 0.13)
            g.tap_drain = (snap(p.ring[2] + 0.55), uy)
            d.rect(M2, ux - 0.16, uy - 0.13, g.tap_drain[0] + 0.2, uy + 0.13)
            stack(d, g.tap_drain[0], uy, 2, 4)
        g.y_riser_top = max(g.y_riser_top, hy + 0.2)
    return cell, g


# --------------------------------------------------------------------------- the multiplexer
def _nrot(cell, dev, x_left, head):
    """An NMOS turned so that its poly runs along x, its lower ring line on y = 0, its ring's
    left line at x_left; head 'left' or 'right' (the gate contact's end)."""
    hl = (dev.rt - dev.rb) / 2
    hw = (dev.rr - dev.rl) / 2
    return Placed(cell, dev, (x_left + hl, hw), rot=3 if head == "left" else 1)


def _upper(p):
    return max(p.strips, key=cy)


def _lower(p):
    return min(p.strips, key=cy)


def mux_half(lib, devs, els, cellname, yp=3.55):
    """Half A of the multiplexer (output OUTN = MN, inputs REFP and FBP), left to right: the
    reference inverter (REFP -> rin) from the input line at x = 0, the feedback inverter (FBP ->
    fin) from its input line x_fb, the feedback gate (fin -> OUTN), the select lines, the
    reference gate (rin -> OUTN), the cross pair and the cross lines, the output line."""
    cell = gdstk.Cell(cellname)
    lib.add(cell)
    d = Drawer(cell)
    g = StageGeom()
    g.yp = yp
    e = lambda n: els[n]            # noqa: E731
    dv = lambda n, nf=1: (poly_bar(lib, devs[dev_key(els[n], nf)]) if nf > 1 else  # noqa: E731
                          devs[dev_key(els[n], nf)])
    mf = lambda n: int(float(els[n]["par"].get("m", "1")))   # noqa: E731
    g.thi, g.tlo = snap(yp + 0.25), snap(yp - 0.25)
    x0 = 0.87
    # ---- column groups (PMOS over NMOS); each group starts right of the previous in both rows
    pr = Placed(cell, dv("XMPRn", mf("XMPRn")), (x0 - dv("XMPRn", mf("XMPRn")).rl, yp))
    nr = _nrot(cell, dv("XMNRn"), x0, "left")
    g.xfb = snap(max(pr.ring[2], nr.ring[2]) + 0.8)           # FBP's input line
    xa = g.xfb + 0.8
    pf = Placed(cell, dv("XMPFn", mf("XMPFn")), (xa - dv("XMPFn", mf("XMPFn")).rl, yp))
    nf_ = _nrot(cell, dv("XMNFn"), xa, "left")
    xb = snap(max(pf.ring[2], nf_.ring[2]) + 0.7)             # the fin column
    g.xfin = snap(xb - 0.35)
    pfs = Placed(cell, dv("XMPFSn", mf("XMPFSn")), (xb - dv("XMPFSn", mf("XMPFSn")).rl, yp))
    nfs = _nrot(cell, dv("XMNFSn"), xb, "right")
    xs0 = max(pfs.ring[2], nfs.ring[2])
    g.xsel, g.xselb = snap(xs0 + 1.0), snap(xs0 + 2.1)        # SEL, SELB (met4)
    xc = snap(xs0 + 3.0)
    g.xrin = snap(xc + 0.1)
    xc2 = xc + 0.6
    prs = Placed(cell, dv("XMPRSn", mf("XMPRSn")), (xc2 - dv("XMPRSn", mf("XMPRSn")).rl, yp))
    nrs = _nrot(cell, dv("XMNRSn"), xc2, "left")
    xd = snap(max(prs.ring[2], nrs.ring[2]) + RING_GAP)
    px = Placed(cell, dv("XMPXN", mf("XMPXN")), (xd - dv("XMPXN", mf("XMPXN")).rl, yp))
    nx = _nrot(cell, dv("XMNXN"), xd, "right")
    xe0 = max(px.ring[2], nx.ring[2])
    g.xe = (snap(xe0 + 0.6), snap(xe0 + 1.5))
    g.width = W = snap(xe0 + 2.3)
    pm = [pr, pf, pfs, prs, px]
    nm = [nr, nf_, nfs, nrs, nx]
    # one n-well over the whole PMOS row (wells closer than 1.27 um must merge)
    d.rect((64, 20), pm[0].box[0], min(p.box[1] for p in pm), pm[-1].box[2],
           max(p.box[3] for p in pm))
    # implants across the PMOS ring gaps and the NMOS ones
    for a, b in zip(pm, pm[1:]):
        d.rect(NSDM, a.ring[2], a.ring[1] - 0.21, b.ring[0], a.ring[3] + 0.21)
    for a, b in zip(nm, nm[1:]):
        d.rect(PSDM, a.ring[2], -0.21, b.ring[0], min(a.ring[3], b.ring[3]) + 0.21)
    # ---- VSS: the axis strap, mcons on the shared ring line, VSS sources' sheets
    d.rect(M1, 0.0, -0.2, W, 0.2)
    for n in nm:
        mcon_line(d, n.ring[0], n.ring[2], 0.0)
    for n in (nr, nf_, nx):
        lo = _lower(n)
        d.rect(M1, lo[0], -0.2, lo[2], lo[3])
    # ---- NMOS upper strips: rin (nr, nrs), fin (nf_, nfs); MN on the gates' lower strips and the
    # cross device's upper strip
    g.yn = snap(cy(_upper(nr)) + 0.3)          # the NMOS buses (met2) over the strips
    def upvia(p, to_y):
        s = _upper(p)
        x, y = snap(cx(s)), snap(cy(s))
        via1(d, x, y, horiz=True)
        d.rect(M2, x - 0.16, min(y, to_y), x + 0.16, max(y, to_y))
        return x
    xr1 = upvia(nr, g.yn)
    hwire(d, M2, xr1 - 0.16, g.xfb - 0.55, g.yn, W_M2)        # rin bus to its column
    xf1 = upvia(nf_, g.yn)
    xf2 = upvia(nfs, g.yn)
    hwire(d, M2, xf1 - 0.16, max(xf2, g.xfin) + 0.16, g.yn, W_M2)   # fin bus
    xr2 = upvia(nrs, g.yn)
    hwire(d, M2, g.xrin - 0.1, xr2 + 0.16, g.yn, W_M2)       # rin at the reference gate
    g.ymn = snap(cy(_lower(nfs)))
    for p in (nfs, nrs):
        s = _lower(p)
        via1(d, snap(cx(s)), g.ymn, horiz=True)
    xm = upvia(nx, g.ymn)
    hwire(d, M2, cx(_lower(nfs)) - 0.16, W, g.ymn, W_M2)    # MN track to the output line
    # ---- PMOS S/D onto the tracks (even strips / odd strips)
    tracks = {pr: ("VDDR", "rin"), pf: ("VDDR", "fin"), pfs: ("fin", "MN"), prs: ("rin", "MN"),
              px: ("VDDR", "MN")}
    seg = {}
    for p, (ev, od) in tracks.items():
        for i, s in enumerate(p.strips):
            net = od if i % 2 else ev
            y = g.thi if net in ("rin", "fin", "MN") and (p in (pr, pf) or net == "MN") else g.tlo
            via1(d, cx(s), y)
            seg.setdefault((net, y), []).append(cx(s))
    # T_hi: rin over pr, fin over pf, MN from pfs to W; T_lo: VDDR (pr), VDDR (pf), fin (pfs),
    # rin (prs), VDDR (px)
    def span(p, parity):
        xs = [cx(s) for i, s in enumerate(p.strips) if i % 2 == parity]
        return min(xs) - 0.13, max(xs) + 0.13
    a, b = span(pr, 1)
    hwire(d, M2, a, g.xfb - 0.55, g.thi, W_M2)                # rin to its column
    a, b = span(pf, 1)
    hwire(d, M2, a, g.xfin + 0.1, g.thi, W_M2)                # fin to the fin column
    a, _ = span(pfs, 1)
    hwire(d, M2, a, W, g.thi, W_M2)                           # MN
    xjx = snap((prs.ring[2] + px.ring[0]) / 2)          # px's VDDR jumper, in the ring gap
    for p in (pr, pf, px):
        a, b = span(p, 0)
        hwire(d, M2, min(a, xjx - 0.2) if p is px else a, b, g.tlo, W_M2)
    a, b = span(pfs, 0)
    hwire(d, M2, g.xfin - 0.1, b, g.tlo, W_M2)                 # fin
    a, b = span(prs, 0)
    hwire(d, M2, g.xrin - 0.1, b, g.tlo, W_M2)                 # rin
    # columns: rin (left of x_fb) joins its T_hi and NMOS bus and goes up to met3 at y_rin, over
    # to the reference gate's column (xrin), which joins its T_lo and NMOS strip; fin's column
    g.yrin = 2.1
    xrc = snap(g.xfb - 0.55)
    vwire(d, M2, xrc, g.yn - 0.1, g.thi + 0.1, W_M2)
    via2(d, xrc, g.yrin)
    hwire(d, M3, xrc, g.xrin, g.yrin, W_M3)
    via2(d, g.xrin, g.yrin)
    vwire(d, M2, g.xrin, g.yn - 0.1, g.tlo + 0.1, W_M2)
    vwire(d, M2, g.xfin, g.yn - 0.1, g.thi + 0.1, W_M2)
    # ---- VDDR: the outer ring line strapped; each VDDR T_lo segment up a met3 jumper
    g.yvddr = snap(pr.ring[3])
    d.rect(M1, 0.0, g.yvddr - 0.15, W, g.yvddr + 0.15)
    for p in pm:
        mcon_line(d, p.ring[0], p.ring[2], g.yvddr)
    jumpers = [(snap(span(pr, 0)[1] - 0.13), ), (snap(span(pf, 0)[0] + 0.13), ),
               (xjx, )]
    for (xj,) in jumpers:
        via2(d, xj, g.tlo)
        vwire(d, M3, xj, g.tlo, g.yvddr, W_M3)
        via2(d, xj, g.yvddr)
        via1(d, xj, g.yvddr, horiz=True)
    # ---- gates
    def pbars(p, x_to):
        ys = []
        for heads in (p.heads_top, p.heads_bot):
            if not heads:
                continue
            y = cy(heads[0])
            ys.append(snap(y))
            lo = min(min(h[0] for h in heads), x_to - 0.13)
            hi = max(max(h[2] for h in heads), x_to + 0.13)
            hwire(d, M1, lo, hi, y, W_M1)
        return ys
    g.ybar = pbars(pr, 0.0)
    for y in g.ybar:
        via1(d, 0.0, y)
    pbars(pf, g.xfb)
    for y in g.ybar:
        via1(d, g.xfb, y)
    ysel = pbars(pfs, g.xsel)
    yselb = pbars(prs, g.xselb)
    pbars(px, g.xe[1])
    g.sel_pts = [(g.xsel, y) for y in ysel]
    g.selb_pts = [(g.xselb, y) for y in yselb]
    def nhead(p, x_to, y=None):
        h = p.heads[0]
        y = snap(cy(h)) if y is None else y
        hwire(d, M1, min(h[0], x_to - 0.13), max(h[2], x_to + 0.13), y, W_M1)
        return y
    g.yh1 = nhead(nr, 0.0)
    via1(d, 0.0, g.yh1)
    nhead(nf_, g.xfb)
    via1(d, g.xfb, g.yh1)
    # the gates' NMOS, both over the MN track (met2 at ymn): the feedback gate's head (right
    # end, SELB) on met1 to xv, up to met2 at ysb and over SEL's line to SELB's; the reference
    # gate's head (left end, SEL) on met1 to SEL's line, its via stack at y = 1.0
    hf = nfs.heads[0]
    yh = snap(cy(hf))
    xv = snap(xs0 + 0.3)
    hwire(d, M1, hf[0], xv + 0.13, yh, W_M1)
    vwire(d, M1, xv, yh - 0.115, 1.0, 0.26)
    via1(d, xv, 1.0)
    g.ysb = 1.45
    d.rect(M2, xv - 0.13, 1.0, xv + 0.13, g.ysb)
    hwire(d, M2, xv - 0.13, g.xselb + 0.1, g.ysb, W_M2)
    g.selb_pts.append((g.xselb, g.ysb, 2))
    hr = nrs.heads[0]
    hwire(d, M1, g.xsel - 0.13, hr[2], yh, W_M1)
    vwire(d, M1, g.xsel, yh - 0.115, 1.0, 0.34)
    g.sel_pts.append((g.xsel, 1.0))
    g.yh3 = nhead(nx, g.xe[1])
    # the cross lines' via stacks 0.3 um over the head link, clear of the other half's MN track
    g.yh3s = snap(g.yh3 + 0.4)
    for x in g.xe:
        vwire(d, M1, x, g.yh3 - 0.115, g.yh3s, 0.26)
    # ---- input lines (met2) at x = 0 (REFP) and x_fb (FBP), the output line at W
    vwire(d, M2, 0.0, g.yh1 - 0.13, max(g.ybar) + 0.13, W_M2)
    vwire(d, M2, g.xfb, g.yh1 - 0.13, max(g.ybar) + 0.13, W_M2)
    vwire(d, M2, W, g.ymn, g.thi, W_M2)
    g.top = snap(max(p.box[3] for p in pm))
    return cell, g


def mux_tile(lib, devs, els, cellname):
    """The multiplexer: half A and its mirror, the cross wiring as in the delay stage, and the
    select lines (met4, both halves)."""
    half, g = mux_half(lib, devs, els, cellname + "_half")
    cell, d = _pair_tile(lib, half, g, cellname, g.ymn, g.yh3s, join=True)
    # select lines: met4 over both halves, down to the tile's lower edge (to sel)
    g.ysel_bottom = -g.top
    for x, pts in ((g.xsel, g.sel_pts), (g.xselb, g.selb_pts)):
        ys = []
        for pt in pts:
            lo = pt[2] if len(pt) > 2 else 1
            for s in (1, -1):
                stack(d, x, s * pt[1], lo, 4, horiz=True, flat=True)
                ys.append(s * pt[1])
        vwire(d, M4, x, -g.top, max(ys), W_M4)
    g.cell = cell
    return cell, g
