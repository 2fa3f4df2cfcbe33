#!/usr/bin/env python3
"""Layout of the multiplexed ring xro (circuits/xro.spice and its leaves) on sky130A, as one cell.

Devices come from Magic's sky130 device procedures (sky130::<device>_draw, batch Magic, one named
cell per size, each transistor finger an nf = 1 device with its own guard ring and the gate
contact at the bottom); placement and wiring are this block's fixed scheme:

- A leaf (dcell, bank, mux, refbuf, sel, div8) is a stack of device rows given below by hand
  (the two halves of every differential stage mirrored about the leaf's centre line). In a row
  the devices abut with their guard rings shared, so the rings form one tie strip around every
  device, strapped on met1 along the row's bottom and taken to the row's body net.
- Under each row runs its wiring channel: every terminal (source, drain, gate) drops on met2 into
  the channel below its row and lands with via1 on its net's met1 track (tracks packed left to
  right). Beside the rows, one met3 riser a net joins the net's tracks of every channel (via1 +
  via2 on the riser): every port, every net used in more than one channel and the body nets;
  the ring's taps nearest the rows. VDDR, VDD and VSS risers are wide straps. dcell, mux and
  refbuf are centred on their mirror line with risers on both sides (a net on the side of its
  terminals, a net of both halves on both), and a mirrored pair of nets takes one track.
  bank's MIM plates sit above its switches, each bottom plate straight down to its track.
- The assembly places the leaf cells in two rows facing one met4 channel (the upper row mirrored
  in y); every leaf port riser runs on met3 into the channel and drops via3 on its net's met4
  track: the supplies on wide straps, the logic's lines, then the ring's nodes at a wider pitch.
  The ring (mux, d1..d4) and the reference path's copies (xrc1..xrc4) are the same cells with
  the same banks, each loop folded over both rows (every link about one stage group long),
  the stages of a link mirrored in x against each other so that its P and N nodes match.
- Every port is labelled on metal in the top cell, in the schematic's port order.

    python3 layout/xro.py [--out build/gds/xro.gds] [--leaves]

--leaves also writes each leaf as a top cell of its own (build/layout/LEAF.gds) for its checks.
"""
import argparse
import math
import os
import subprocess
import sys

import gdstk

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tandemrail.spice import pdk_root  # noqa: E402  ($PDK_ROOT/sky130A, or an error)

# GDS layers (layer, datatype)
LI, MCON, M1, VIA1, M2, VIA2, M3, VIA3, M4 = (67, 20), (67, 44), (68, 20), (68, 44), (69, 20), \
    (69, 44), (70, 20), (70, 44), (71, 20)
DIFF, TAP = (65, 20), (65, 44)
NSDM, PSDM = (93, 44), (94, 20)
CONT = (66, 44)       # licon
PIN = {67: 16, 68: 16, 69: 16, 70: 16, 71: 16}
LBL = 5

TRACK_PITCH = 0.56    # met1 channel tracks (0.26 wide)
TRACK_W = 0.26
RISER_W = 0.40        # met3 risers
POWER_W = 1.60
RISER_GAP = 0.60
POWER = ("VDDR", "VDD", "VSS")
RING_GAP = 0.46       # centre lines of two rings side by side (tap edges 0.29 apart)


def snap(v):
    return round(round(v / 0.005) * 0.005, 3)


# --------------------------------------------------------------------------- schematic
def read_subckts():
    """The subcircuits of circuits/ that xro uses: {name: (ports, [element])}."""
    subs = {}
    for name in ("bank", "dcell", "mux", "refbuf", "sel", "div8", "xro"):
        cur = None
        with open(os.path.join(ROOT, "circuits", name + ".spice")) as f:
            for line in f:
                t = line.split()
                if not t or t[0].startswith("*"):
                    continue
                if t[0].lower() == ".subckt":
                    cur = t[1]
                    subs[cur] = (t[2:], [])
                elif t[0].lower() == ".ends":
                    cur = None
                elif cur and t[0][0] in "Xx":
                    nets = [x for x in t[1:] if "=" not in x]
                    par = {k.lower(): v for k, v in (x.split("=") for x in t[1:] if "=" in x)}
                    subs[cur][1].append({"name": t[0], "nets": nets[:-1], "model": nets[-1],
                                         "par": par})
    return subs


def dev_key(el, nf=1):
    m = el["model"]
    w = float(el["par"]["w"])
    l = float(el["par"]["l"])
    return (m, w, l, nf)


def dev_cellname(key):
    m, w, l, nf = key
    short = {"sky130_fd_pr__nfet_01v8": "n", "sky130_fd_pr__nfet_01v8_lvt": "nlvt",
             "sky130_fd_pr__pfet_01v8": "p", "sky130_fd_pr__cap_mim_m3_1": "mim"}[m]
    return "xro_%s_w%d_l%d%s" % (short, round(w * 100), round(l * 100),
                                 "_nf%d" % nf if nf > 1 else "")


def row_items(row):
    """A row's entries: (device, flip, how many nf = 1 fingers or one device of nf fingers).
    'NAME' is every finger of NAME (m of them) as nf = 1 devices, 'NAME/k' k of them, 'NAME:k'
    one device of k fingers that share their diffusion; '~' swaps source and drain sides."""
    for item in row["devs"]:
        name, flip = (item[1:], True) if item.startswith("~") else (item, False)
        if ":" in name:
            name, k = name.split(":")
            yield name, flip, 1, int(k)
        elif "/" in name:
            name, k = name.split("/")
            yield name, flip, int(k), 1
        else:
            yield name, flip, None, 1


# --------------------------------------------------------------------------- devices
def make_devices(keys, workdir):
    """Draw every device size with Magic's generator into cells of our own names; read them."""
    os.makedirs(workdir, exist_ok=True)
    for f in os.listdir(workdir):
        os.remove(os.path.join(workdir, f))
    tcl = []
    for key in sorted(keys):
        m, w, l, nf = key
        name = dev_cellname(key)
        if "cap_mim" in m:
            par = "w %g l %g" % (w, l)
        elif nf == 1:
            par = "w %g l %g nf 1 guard 1 topc 0 botc 1" % (w, l)
        else:       # gate contacts alternate top and bottom (l < 0.26)
            par = "w %g l %g nf %d guard 1 topc 1 botc 1" % (w, l, nf)
        tcl += ["load %s" % name, "box 0 0 0 0",
                "set p [dict merge [sky130::%s_defaults] {%s}]" % (m, par),
                "sky130::%s_draw $p" % m, "save %s" % name, "gds write %s.gds" % name]
    tcl.append("quit -noprompt")
    with open(os.path.join(workdir, "gen.tcl"), "w") as f:
        f.write("\n".join(tcl) + "\n")
    magicrc = pdk_root() / "libs.tech" / "magic" / "sky130A.magicrc"
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", str(magicrc), "gen.tcl"],
                       cwd=workdir, capture_output=True, text=True)
    devs = {}
    for key in keys:
        name = dev_cellname(key)
        path = os.path.join(workdir, name + ".gds")
        if not os.path.exists(path):
            sys.exit("magic did not write %s:\n%s" % (path, r.stdout[-3000:] + r.stderr[-3000:]))
        cell = [c for c in gdstk.read_gds(path).cells if c.name == name][0]
        devs[key] = Device(key, cell)
    return devs


def bb(p):
    (x0, y0), (x1, y1) = p.bounding_box()
    return (snap(x0), snap(y0), snap(x1), snap(y1))


class Device:
    """One generated device cell and the places of its terminals (cell coordinates)."""

    def __init__(self, key, cell):
        self.key, self.cell = key, cell
        self.cap = "cap_mim" in key[0]
        polys = cell.polygons
        (x0, y0), (x1, y1) = cell.bounding_box()
        self.box = (snap(x0), snap(y0), snap(x1), snap(y1))
        if self.cap:
            capm = [bb(p) for p in polys if (p.layer, p.datatype) == (89, 44)][0]
            m3 = [bb(p) for p in polys if (p.layer, p.datatype) == M3][0]
            m4 = sorted([bb(p) for p in polys if (p.layer, p.datatype) == M4])
            self.capm, self.plate, self.top = capm, m3, m4[0]
            return
        ds = [bb(p) for p in polys if (p.layer, p.datatype) == DIFF]
        diff = (min(b[0] for b in ds), min(b[1] for b in ds), max(b[2] for b in ds),
                max(b[3] for b in ds))
        m1 = [bb(p) for p in polys if (p.layer, p.datatype) == M1]
        strips = sorted([b for b in m1 if b[1] >= diff[1] - 0.01 and b[3] <= diff[3] + 0.01],
                        key=lambda b: b[0])
        self.nf = key[3]
        assert len(strips) == self.nf + 1, (key, strips)
        self.strips = strips
        self.gates_bot = sorted([b for b in m1 if b[3] < diff[1]])
        self.gates_top = sorted([b for b in m1 if b[1] > diff[3]])
        self.gate = self.gates_bot[0]
        li = [bb(p) for p in polys if (p.layer, p.datatype) == LI]
        lx0 = min(b[0] for b in li)
        ly0 = min(b[1] for b in li)
        lx1 = max(b[2] for b in li)
        ly1 = max(b[3] for b in li)
        self.rl, self.rr = lx0 + 0.085, lx1 - 0.085     # ring centre lines
        self.rb, self.rt = ly0 + 0.085, ly1 - 0.085


# --------------------------------------------------------------------------- drawing helpers
class Drawer:
    def __init__(self, cell):
        self.c = cell

    def rect(self, layer, x0, y0, x1, y1):
        self.c.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                                   (snap(max(x0, x1)), snap(max(y0, y1))),
                                   layer=layer[0], datatype=layer[1]))

    def box(self, layer, x, y, w, h):
        self.rect(layer, x - w / 2, y - h / 2, x + w / 2, y + h / 2)

    def via1(self, x, y, m1=(0.26, 0.34), m2=(0.26, 0.32)):
        self.box(VIA1, x, y, 0.15, 0.15)
        self.box(M1, x, y, *m1)
        self.box(M2, x, y, *m2)

    def via12_3(self, x, y):
        """met1 track end to a met3 riser: via1 and via2 stacked."""
        self.box(VIA1, x, y, 0.15, 0.15)
        self.box(M1, x, y, 0.32, 0.26)
        self.box(M2, x, y, 0.40, 0.40)
        self.box(VIA2, x, y, 0.20, 0.20)

    def via3(self, x, y):
        self.box(VIA3, x, y, 0.20, 0.20)
        self.box(M3, x, y, 0.40, 0.40)
        self.box(M4, x, y, 0.40, 0.40)

    def label(self, layer, x, y, text, w=0.3, h=0.3):
        self.box((layer[0], PIN[layer[0]]), x, y, w, h)
        self.c.add(gdstk.Label(text, (snap(x), snap(y)), layer=layer[0], texttype=LBL))


def mcon_row(d, x0, x1, y):
    """mcons along a 0.17 um li1 strip from x0 to x1 under a 0.23 um met1 strap."""
    d.rect(M1, x0, y - 0.115, x1, y + 0.115)
    n = int((x1 - x0 - 0.12 - 0.17) / 0.36) + 1
    if n < 1:
        return
    span = (n - 1) * 0.36
    xs = (x0 + x1) / 2 - span / 2
    for i in range(n):
        d.box(MCON, xs + i * 0.36, y, 0.17, 0.17)


# --------------------------------------------------------------------------- leaves
class Leaf:
    """A leaf subcircuit drawn as rows of devices over wiring channels with met3 risers."""

    def __init__(self, name, sub, devs, rows, lib):
        self.name = name
        self.ports, self.els = sub
        self.byname = {e["name"]: e for e in self.els}
        self.devs = devs
        self.cell = gdstk.Cell("xro_" + name if name != "xro" else name)
        lib.add(self.cell)
        self.d = Drawer(self.cell)
        self.rows = rows
        self.build()

    def build(self):
        d = self.d
        # pass 1: fingers and x places of every row, terminals in row coordinates (yb = 0)
        plan = []
        placed = {}
        for ri, row in enumerate(self.rows):
            fingers = []
            for name, flip, k, nf in row_items(row):
                el = self.byname[name]
                if k is None:
                    k = int(float(el["par"].get("m", "1")))
                placed[name] = placed.get(name, 0) + k * nf
                for _ in range(k):
                    fingers.append((el, flip, self.devs[dev_key(el, nf)]))
            x = 0.0
            cx = None
            fp = []
            prev = None
            gaps = []
            for el, flip, v in fingers:
                if cx is None:
                    cx = snap(-v.rl + (RING_GAP / 2 if v.nf > 1 else 0))
                elif prev.key[1:] == v.key[1:] and v.nf == 1:
                    cx = snap(x - v.rl)          # same size: the rings are shared
                else:
                    cx = snap(x + RING_GAP - v.rl)   # two rings side by side
                    gaps.append((x, cx + v.rl, min(prev.rt - prev.rb, v.rt - v.rb),
                                 "p" in v.key[0].split("__")[1][:1]))
                fp.append((el, flip, v, cx))
                x = cx + v.rr
                prev = v
            if prev.nf > 1:
                x += RING_GAP / 2
            plan.append({"fingers": fp, "x1": x, "body": row["body"], "gaps": gaps,
                         "top": max(v.box[3] - v.rb for _, _, v in fingers),
                         "bot": max(v.rb - v.box[1] for _, _, v in fingers)})
        missing = [e["name"] for e in self.els if "cap_mim" not in e["model"] and
                   placed.get(e["name"], 0) != int(float(e["par"].get("m", "1")))]
        assert not missing, (self.name, missing)
        # a two-sided leaf is centred on x = 0, its halves mirrored
        if self.two_sided:
            for p in plan:
                dx = snap(-p["x1"] / 2)
                p["x0"] = dx
                p["x1"] = snap(p["x1"] + dx)
                p["fingers"] = [(el, fl, v, snap(cx + dx)) for el, fl, v, cx in p["fingers"]]
                p["gaps"] = [(a + dx, b + dx, h, pm) for a, b, h, pm in p["gaps"]]
        else:
            for p in plan:
                p["x0"] = 0.0
        pins = self.pins = []    # (channel, net, x, y above the row's ring line)
        for ri, p in enumerate(plan):
            for el, flip, v, cx in p["fingers"]:
                dnet, gnet, snet, _b = el["nets"]
                if v.nf > 1:
                    # strips alternate drain and source from the left (source first if
                    # flipped), each straight down; the gate bars top and bottom meet on a
                    # met2 line in the gap outside the ring, on the outer side of the half
                    for i, strip in enumerate(v.strips):
                        net = (snet, dnet)[(i + (0 if flip else 1)) % 2]
                        sx = cx + (strip[0] + strip[2]) / 2
                        sy = strip[1] + 0.17 - v.rb
                        pins.append((ri, net, snap(sx), sy, ("sd0", sx)))
                    side = 1 if flip else -1
                    xs = snap(cx + (v.rr if flip else v.rl) + side * RING_GAP / 2)
                    bars = [(v.gates_top, None), (v.gates_bot, None)]
                    ys = [((b[0][1] + b[0][3]) / 2 - v.rb, min(x[0] for x in b),
                           max(x[2] for x in b)) for b, _ in bars if b]
                    pins.append((ri, gnet, xs, max(y for y, _, _ in ys),
                                 ("gside", [(cx + a, cx + b_, y) for y, a, b_ in ys])))
                    continue
                left, right = (snet, dnet) if flip else (dnet, snet)
                for strip, net, side in ((v.strips[0], left, -1), (v.strips[1], right, 1)):
                    sx = cx + (strip[0] + strip[2]) / 2
                    sy = strip[1] + 0.17 - v.rb      # the via at the strip's channel end
                    pins.append((ri, net, snap(sx + side * 0.33), sy, ("sd", sx)))
                g = v.gate
                pins.append((ri, gnet, snap(cx + (g[0] + g[2]) / 2), g[3] - 0.16 - v.rb,
                             ("g", None)))
        for ch, extra in getattr(self, "plate_pins", {}).items():
            for net, x in extra:
                pins.append((ch, net, x, None, ("plate", None)))
        # risers
        xrows = max(p["x1"] for p in plan)
        xrows0 = min(p["x0"] for p in plan)
        nets_by_ch = {}
        allx = {}
        for ch, net, x, _, _ in pins:
            nets_by_ch.setdefault(ch, {}).setdefault(net, []).append(x)
            allx.setdefault(net, []).append(x)
        multi = {}
        for nets in nets_by_ch.values():
            for n in nets:
                multi[n] = multi.get(n, 0) + 1
        internal = [n for n in sorted(multi) if multi[n] > 1 and n not in self.ports
                    and n not in POWER]
        # the ring's taps nearest the rows, then the nets inside, then the other ports
        near = [n for n in self.ports if n in RING_TAPS]
        order = near + internal + [n for n in self.ports if n not in POWER and n not in near] + \
            [n for n in POWER if n in self.ports]
        if self.name in RISER_ORDER:
            # a leaf's own order: no riser of a ring node beside one of opposite phase (None:
            # a wider gap)
            first = RISER_ORDER[self.name]
            order = first + [n for n in order if n not in first]
        # the side of each riser: a two-sided leaf takes a net to the side of its terminals,
        # and a net of both halves (the supplies, SEL / SELB) to both sides
        sides = {}
        for n in [n for n in order if n is not None]:
            xs = allx.get(n, [])
            m = sum(xs) / len(xs) if xs else 1.0
            if not self.two_sided:
                sides[n] = (self.riser_side,)
            elif n in POWER or abs(m) < 1.0:
                sides[n] = (-1, 1)
            else:
                sides[n] = (1,) if m > 0 else (-1,)
        self.risers = {}
        for side, edge in ((1, xrows), (-1, xrows0)):
            xr = edge + side * 1.2
            for n in order:
                if n is None:
                    xr += side * RISER_SHIELD_GAP
                    continue
                if side not in sides[n]:
                    continue
                w = POWER_W if n in POWER else RISER_W
                self.risers.setdefault(n, []).append((snap(xr + side * w / 2), w))
                xr += side * (w + RISER_GAP)
            if side == 1:
                self.xend = xr
        # tracks (left edge) of every channel
        track_of = {}
        ntr = {}
        for ch in range(len(plan)):
            iv = []
            for n, xs in nets_by_ch.get(ch, {}).items():
                lo, hi = min(xs), max(xs)
                for rx, _ in self.risers.get(n, []):
                    lo, hi = min(lo, rx), max(hi, rx)
                iv.append((lo - 0.2, hi + 0.2, n))
            # first fit, outermost nets first: in a two-sided leaf the two nets of a mirrored
            # pair have mirrored spans and take the same track
            if self.two_sided:
                iv.sort(key=lambda t: (round(min(t[0], -t[1]), 2), t[2]))
            else:
                iv.sort()
            # a lane next to one that holds a net of opposite phase over the same span is
            # not taken (an empty lane, or another net, comes between them)
            anti = ANTIPHASE.get(self.name, ())

            def clash(k, lo, hi, n):
                near = [t for j in (k - 1, k + 1) if 0 <= j < len(lanes) for t in lanes[j]]
                return any((n, m) in anti and not (hi < a or b < lo) for a, b, m in near)
            lanes = []
            for lo, hi, n in iv:
                for k, used in enumerate(lanes):
                    if all(hi + 0.35 < a or b + 0.35 < lo for a, b, _ in used) and \
                            not clash(k, lo, hi, n):
                        used.append((lo, hi, n))
                        track_of[(ch, n)] = (k, lo, hi)
                        break
                else:
                    if clash(len(lanes), lo, hi, n):
                        lanes.append([])
                    lanes.append([(lo, hi, n)])
                    track_of[(ch, n)] = (len(lanes) - 1, lo, hi)
            ntr[ch] = len(lanes)
        # pass 2: y places: row ring line, then its channel
        y = 0.0
        prev_bottom = None
        for ch, p in enumerate(plan):
            yb = snap(y - p["top"])
            if prev_bottom is not None:
                yb = min(yb, snap(prev_bottom - 1.5 - p["top"]))
            p["yb"] = yb
            p["ch_y0"] = snap(yb - 0.7)
            last = p["ch_y0"] - max(ntr[ch] - 1, 0) * TRACK_PITCH
            y = last - 0.75
            prev_bottom = yb - p["bot"]
        # draw
        self.tracks = {}
        for ch, p in enumerate(plan):
            yb = p["yb"]
            for el, flip, v, cx in p["fingers"]:
                self.cell.add(gdstk.Reference(v.cell, (cx, snap(yb - v.rb))))
            for xa, xb_, h, pmos in p["gaps"]:
                # the ring implant across the gap between two rings side by side
                d.rect(NSDM if pmos else PSDM, xa, yb - 0.21, xb_, yb + h + 0.21)
        for (ch, n), (k, lo, hi) in track_of.items():
            ty = snap(plan[ch]["ch_y0"] - k * TRACK_PITCH)
            d.rect(M1, lo, ty - TRACK_W / 2, hi, ty + TRACK_W / 2)
            self.tracks.setdefault(n, []).append(ty)
            for rx, _ in self.risers.get(n, []):
                d.via12_3(rx, ty)
            track_of[(ch, n)] = ty
        for ch, n, x, sy, (kind, sx) in pins:
            ty = track_of[(ch, n)]
            if kind == "plate":
                d.via12_3(x, ty)
                for c3, n3, x3, _, k3 in pins:
                    if c3 == ch and n3 == n and k3[0] != "plate" and abs(x3 - x) < 0.6:
                        d.rect(M2, x, ty - 0.16, x3, ty + 0.16)   # one met2 pad, no notch
                continue
            y0 = snap(plan[ch]["yb"] + sy)
            if kind == "sd":
                d.via1(sx, y0)
                d.rect(M2, sx, y0 - 0.16, x + (0.07 if x > sx else -0.07), y0 + 0.16)
            elif kind == "sd0":
                d.via1(sx, y0)
            elif kind == "gside":
                for a, b_, yrel in sx:
                    yy = snap(plan[ch]["yb"] + yrel)
                    d.rect(M1, min(a, x - 0.16), yy - 0.115, max(b_, x + 0.16), yy + 0.115)
                    d.via1(x, yy, m1=(0.32, 0.26), m2=(0.26, 0.32))
            else:
                d.box(M1, x, y0, 0.29, 0.32)
                d.via1(x, y0, m1=(0.29, 0.32))
            d.rect(M2, x - 0.07, ty, x + 0.07, y0)
            d.via1(x, ty, m1=(0.32, 0.26), m2=(0.26, 0.32))
        # body straps: each row's bottom ring on met1, taken to its body riser
        for p in plan:
            d.rect(LI, p["x0"] - 0.085, p["yb"] - 0.085, p["x1"] + 0.085, p["yb"] + 0.085)
            mcon_row(d, p["x0"], p["x1"], p["yb"])
            for xb, _ in self.risers[p["body"]]:
                if xb > 0:
                    d.rect(M1, p["x1"] - 0.1, p["yb"] - 0.115, xb + 0.2, p["yb"] + 0.115)
                else:
                    d.rect(M1, xb - 0.2, p["yb"] - 0.115, p["x0"] + 0.1, p["yb"] + 0.115)
                d.via12_3(xb, p["yb"])
            self.tracks.setdefault(p["body"], []).append(p["yb"])
        self.plan = plan
        self.extra()
        # risers: from the lowest track to the cell's top edge for ports
        self.top = max(0.6, getattr(self, "capbox_top", 0.0) + 0.4)
        for n, rs in self.risers.items():
            ys = self.tracks.get(n, []) + self.riser_extra.get(n, [])
            lo = min(ys) - 0.3
            hi = self.top if n in self.ports else max(ys) + 0.3
            for x, w in rs:
                d.rect(M3, x - w / 2, lo, x + w / 2, hi)

    riser_extra = {}
    two_sided = False
    riser_side = 1

    def extra(self):
        pass

    def labels(self, d, dx=0.0, dy=0.0):
        for n in self.ports:
            x, w = self.risers[n][0]
            d.label(M3, x + dx, self.top - 0.3 + dy, n, w=min(w, 0.3), h=0.3)


class Bank(Leaf):
    """bank: the four switches in one row, the risers left of it, and above it the four MIM
    plates in two rows (C0, C1 below, C2, C3 above), each bottom plate (met3) taken straight
    down to its switch's track, passing between the lower plates; the top plates (met4)
    strapped to X's riser, below the lower row and above the upper row."""

    riser_side = -1
    # (cap, x of the plate's left edge, row): row 0 just above the switches
    # the strips land between the switches' terminals (at 3.85 and 5.9 um) or beyond them, and
    # keep 1.34 um from every other plate's capm (capm.11)
    CAPS = (("XC1", 1.3, 0), ("XC0", 7.3, 0), ("XC3", 1.4, 1), ("XC2", 8.4, 1))

    def build(self):
        self.cap_place = []
        pins = []
        for name, x0, row in self.CAPS:
            e = self.byname[name]
            v = self.devs[dev_key(e)]
            cx = snap(x0 - v.plate[0])
            sx = snap(cx + v.capm[2] + 0.55)
            self.cap_place.append((e, v, cx, sx, row))
            pins.append((e["nets"][1], sx))
        self.plate_pins = {0: pins}
        Leaf.build(self)

    def extra(self):
        d = self.d
        tys = {n: ys[0] for n, ys in self.tracks.items()}
        xX = self.risers["X"][0][0]
        y_low = 0.8                      # X's strap under the lower plates
        y0 = 1.5
        h0 = max(v.plate[3] - v.plate[1] for e, v, cx, sx, r in self.cap_place if r == 0)
        y1 = y0 + h0 + 1.4
        h1 = max(v.plate[3] - v.plate[1] for e, v, cx, sx, r in self.cap_place if r == 1)
        y_high = snap(y1 + h1 + 0.8)      # X's strap over the upper plates
        xs_low, xs_high = [], []
        for e, v, cx, sx, row in self.cap_place:
            yb = y0 if row == 0 else y1
            cy = snap(yb - v.plate[1])
            self.cell.add(gdstk.Reference(v.cell, (cx, cy)))
            # the bottom plate down to its track
            d.rect(M3, sx - 0.2, tys[e["nets"][1]] - 0.2, sx + 0.2, yb + 0.3)
            tx = cx + (v.top[0] + v.top[2]) / 2
            if row == 0:
                d.rect(M4, tx - 0.3, y_low - 0.2, tx + 0.3, cy + v.top[1] + 0.1)
                xs_low.append(tx + 0.3)
            else:
                d.rect(M4, tx - 0.3, cy + v.top[3] - 0.1, tx + 0.3, y_high + 0.2)
                xs_high.append(tx + 0.3)
        for y, xs in ((y_low, xs_low), (y_high, xs_high)):
            d.rect(M4, xX - 0.2, y - 0.2, max(xs), y + 0.2)
            d.via3(xX, y)
        self.riser_extra = {"X": [y_low, y_high]}
        self.capbox_top = y_high + 0.4


# Rows of each leaf, top to bottom. '~' swaps a device's source and drain sides, so that the
# right half mirrors the left.
ROWS = {
    "dcell": [
        {"body": "VDDR", "devs": ["XMP1:7", "XMP3:2", "~XMP4:2", "~XMP2:7"]},
        {"body": "VDDR", "devs": ["XMP1:7", "XMP3:2", "~XMP4:2", "~XMP2:7"]},
        {"body": "VSS", "devs": ["XMN1", "XMN3", "~XMN4", "~XMN2"]},
    ],
    "bank": [
        {"body": "VSS", "devs": ["XMS0", "XMS1", "XMS2", "XMS3"]},
    ],
    # OUTN's half (left) mirrors OUTP's (right); in each half the reference and feedback paths
    # are the same devices in the same order, the reference path outside.
    "mux": [
        {"body": "VDDR", "devs": ["XMPRn:8", "XMPFn:8", "~XMPFp:8", "~XMPRp:8"]},
        {"body": "VDDR", "devs": ["XMPRn:8", "XMPFn:8", "~XMPFp:8", "~XMPRp:8"]},
        {"body": "VDDR", "devs": ["XMPRSn:4", "XMPFSn:4", "XMPXN:2",
                                  "~XMPXP:2", "~XMPFSp:4", "~XMPRSp:4"]},
        {"body": "VSS", "devs": ["XMNRn", "XMNRSn", "XMNFSn", "XMNFn", "XMNXN",
                                 "~XMNXP", "~XMNFp", "~XMNFSp", "~XMNRSp", "~XMNRp"]},
    ],
    # The VDD front end (input inverter, the T / C branches, the REFCK and REFCKB chains) and the
    # VDDR stage (REFN's half left, REFP's right) with its dummy tap gates.
    "refbuf": [
        {"body": "VDD", "devs": ["XMP0", "XMPT", "XMPG", "XMPK1", "XMPK2", "XMPK3", "XMPK4",
                                 "XMPK5", "XMPK6", "XMPK7", "XMPK8", "XMPK9", "XMPK10", "XMPK",
                                 "XMPB1", "XMPB2"]},
        {"body": "VSS", "devs": ["XMN0", "XMNT", "XMNG", "XMNK1", "XMNK2", "XMNK3", "XMNK4",
                                 "XMNK5", "XMNK6", "XMNK7", "XMNK8", "XMNK9", "XMNK10", "XMNK",
                                 "XMNB1", "XMNB2"]},
        {"body": "VDDR", "devs": ["XMP1B:7", "XMP3B:2", "~XMP4B:2", "~XMP2B:7"]},
        {"body": "VDDR", "devs": ["XMP1B:7", "XMP3B:2", "~XMP4B:2", "~XMP2B:7"]},
        {"body": "VSS", "devs": ["XMNDTN", "XMNDN", "XMN1B", "XMN3B",
                                 "~XMN4B", "~XMN2B", "~XMNDP", "~XMNDTP"]},
    ],
}


def rows_in_order(sub, parts):
    """sel and div8: PMOS and NMOS in the schematic's order, each cut into `parts` rows, the
    rows alternating NMOS (VSS) and PMOS (VDD)."""
    els = [e for e in sub[1] if e["model"].startswith("sky130_fd_pr__")]
    p = [e["name"] for e in els if "pfet" in e["model"]]
    n = [e["name"] for e in els if "nfet" in e["model"]]
    rows = []
    for k in range(parts):
        # right to left, so that the level shifters' input gates (the ring's taps, first in
        # the schematic) sit next to the risers
        # NMOS first: the taps' gates in the row next to the cell's edge that faces the channel
        rows.append({"body": "VSS", "devs": n[k * len(n) // parts:(k + 1) * len(n) // parts][::-1]})
        rows.append({"body": "VDD", "devs": p[k * len(p) // parts:(k + 1) * len(p) // parts][::-1]})
    return rows

class TwoSided(Leaf):
    two_sided = True


LEAVES = {"dcell": TwoSided, "mux": TwoSided, "refbuf": TwoSided, "bank": Bank}



# The assembly: two rows facing one met4 channel, the ring and the reference path each folded
# over both rows so that every link spans about one stage group (the stage and the banks of its
# two outputs) and no link of a loop runs back along the row. The ring: mux, d1, d2 left to right
# in the upper row, d3 under d2 and d4 left of it in the lower row, back up to the mux; sel in the
# lower row with its four ring taps under the mux / d1 edge, div8 right of d2. The reference path:
# refbuf at the upper row's left end, rc1 under it and rc2, then rc2, rc3, rc4 in the upper row
# into the mux. '~NAME' is mirrored in x: along a link the two stages' halves alternate sides, so
# that the P and N nodes of a link span the same distance, and a bank left of its stage is
# mirrored so that its X riser faces the stage.
UPPER = [["~xrefbuf"], ["~xrb_r2p", "~xrc2", "xrb_r2n"], ["~xrb_ran", "xrc3", "xrb_rap"],
         ["~xrb_refp", "xrc4", "xrb_refn"], ["~xbk_mn", "xmux", "xbk_mp"],
         ["~xbk_d1p", "~xd1", "xbk_d1n"], ["~xbk_d2n", "xd2", "xbk_d2p"], ["xdiv8"]]
LOWER = [["~xrb_r1n", "xrc1", "xrb_r1p"], ["xsel"],
         ["~xbk_fbp", "xd4", "xbk_fbn"], ["~xbk_outp", "~xd3", "xbk_outn"]]
# a lower group placed at (upper group, offset) from that group's left edge; the groups left of
# the first anchored one are packed leftwards from it, the others rightwards
LOWER_UNDER = {0: (1, -40.0), 1: (5, -84.0)}
CELL_GAP = 2.0
M4_PITCH = 0.8
M4_W = 0.4
M4_POWER = 2.4
RING_PITCH = 2.4
# leaf ports on the ring's nodes: their risers sit nearest the rows
RING_TAPS = ("CKTAP", "CKTAPB", "WTAP", "WTAPB", "CK", "CKB", "INP", "INN", "OUTP", "OUTN",
             "FBP", "FBN", "REFP", "REFN", "X", "TAPP", "TAPN")
# Riser orders, from the rows outward, that keep a ring node's riser away from one of opposite
# phase: in dcell an input (INP) and the output it drives (OUTN) run as long neighbours, so
# VDDR runs between them; sel's taps pair the in-phase nodes (D1P with MP, MN with D1N) with a
# wider gap between the pairs.
RISER_ORDER = {"dcell": ["INP", "INN", "VDDR", "OUTP", "OUTN"],
               "sel": ["CKTAP", "WTAP", None, "WTAPB", "CKTAPB"]}
RISER_SHIELD_GAP = 1.4
# Pairs of a leaf's nets in opposite phase (an inverter's input and output, the two outputs of a
# cross-coupled pair), whose met1 tracks in a channel do not take neighbouring lanes.
_ANTI = {"dcell": [("INP", "OUTN"), ("INN", "OUTP"), ("OUTP", "OUTN")],
         "mux": [("FBP", "fin"), ("FBP", "OUTN"), ("FBN", "fip"), ("FBN", "OUTP"),
                 ("REFP", "rin"), ("REFP", "OUTN"), ("REFN", "rip"), ("REFN", "OUTP"),
                 ("OUTP", "OUTN"), ("fin", "fip"), ("rin", "rip"), ("fin", "OUTP"),
                 ("fip", "OUTN"), ("rin", "OUTP"), ("rip", "OUTN")]}
ANTIPHASE = {leaf: {q for a, b in pairs for q in ((a, b), (b, a))} for leaf, pairs in _ANTI.items()}
# the nodes of the ring and of the reference path's copies (xro's nets)
RING_NODES = ("MP", "MN", "D1P", "D1N", "D2P", "D2N", "OUTP", "OUTN", "FBP", "FBN", "R0P", "R0N",
              "R1P", "R1N", "R2P", "R2N", "RAP", "RAN", "REFP", "REFN")


def via3_array(d, x0, y0, x1, y1):
    """via3s at 0.4 um pitch over the overlap of a met3 riser and a met4 strap."""
    nx = max(1, int((x1 - x0 - 0.2) / 0.4) + 1)
    ny = max(1, int((y1 - y0 - 0.2) / 0.4) + 1)
    cx, cy = (x0 + x1) / 2, (y0 + y1) / 2
    for i in range(nx):
        for j in range(ny):
            d.box(VIA3, cx + (i - (nx - 1) / 2) * 0.4, cy + (j - (ny - 1) / 2) * 0.4, 0.2, 0.2)


def guard_ring(d, top, vss):
    """A p+ substrate ring (tap, li1, met1) round the whole cell, 2 um outside its cells, tied
    at both ends of the channel to the VSS strap, which runs on out to it."""
    (x0, y0), (x1, y1) = top.bounding_box()
    x0, y0, x1, y1 = snap(x0 - 2.0), snap(y0 - 2.0), snap(x1 + 2.0), snap(y1 + 2.0)
    sides = [(x0, y0, x1, y0), (x0, y1, x1, y1), (x0, y0, x0, y1), (x1, y0, x1, y1)]
    for xa, ya, xb, yb in sides:
        for layer, hw in ((TAP, 0.205), (PSDM, 0.33), (LI, 0.165), (M1, 0.145)):
            d.rect(layer, xa - hw, ya - hw, xb + hw, yb + hw)
        n = int((max(xb - xa, yb - ya) - 1.0) / 0.5)
        for i in range(n + 1):
            t = 0.5 + i * 0.5
            x, y = (xa + t, ya) if ya == yb else (xa, ya + t)
            d.box(CONT, x, y, 0.17, 0.17)
            d.box(MCON, x, y, 0.17, 0.17)
    ty, tw = vss
    for x in (x0, x1):
        d.rect(M4, min(x, x0 + 10) - 0.3 if x == x0 else x1 - 10, ty - tw / 2,
               x + 0.3 if x == x1 else x0 + 10, ty + tw / 2)
        for k in range(-2, 3):
            y = ty + k * 0.4
            d.box(VIA3, x, y, 0.2, 0.2)
            d.box(VIA2, x, y, 0.2, 0.2)
            d.box(VIA1, x, y, 0.15, 0.15)
        d.rect(M3, x - 0.2, ty - 1.0, x + 0.2, ty + 1.0)
        d.rect(M2, x - 0.2, ty - 1.0, x + 0.2, ty + 1.0)


def assemble(lib, subs, leaves):
    ports, insts = subs["xro"]
    inst = {e["name"]: e for e in insts}
    top = gdstk.Cell("xro")
    lib.add(top)
    d = Drawer(top)

    def leaf_of(name):
        return leaves[inst[name.lstrip("~")]["model"]]

    def width(name):
        (x0, _), (x1, _) = leaf_of(name).cell.bounding_box()
        return x1 - x0

    def xspan(name):
        """The leaf's x extent as placed: '~NAME' is mirrored in x."""
        (x0, _), (x1, _) = leaf_of(name).cell.bounding_box()
        return (-x1, -x0) if name.startswith("~") else (x0, x1)

    def risers(name, p):
        sx = -1 if name.startswith("~") else 1
        return [(sx * rx, rw) for rx, rw in leaf_of(name).risers[p]]

    ends = []        # (x, w, net, side, y at the channel edge)
    placed = {}      # instance -> (x origin, side, mirrored in x)

    def place_row(groups, side, group_x=None, avoid=()):
        x = 0.0
        starts = []
        for gi, g in enumerate(groups):
            if group_x is not None and gi < len(group_x):
                x = max(x, group_x[gi])
            starts.append(x)
            for name in g:
                lf = leaf_of(name)
                bx0, bx1 = xspan(name)
                ox = x - bx0
                # keep this cell's risers clear of the other row's in the channel
                while any(abs((ox + rx) - ax) < (rw + aw) / 2 + 0.6
                          for p in lf.ports for rx, rw in risers(name, p) for ax, aw in avoid):
                    ox += 0.5
                placed[name.lstrip("~")] = (snap(ox), side, name)
                x = ox + bx1 + CELL_GAP
        return starts

    up_x = place_row(UPPER, "up")

    def gwidth(g):
        return sum(width(n) for n in g) + CELL_GAP * (len(g) - 1)
    low_x = {gi: up_x[ui] + dx for gi, (ui, dx) in LOWER_UNDER.items()}
    first = min(low_x)
    x = low_x[first]
    for gi in range(first - 1, -1, -1):
        x -= gwidth(LOWER[gi]) + CELL_GAP
        low_x[gi] = x
    shift = -min(0.0, min(low_x.values()))
    low_x = [low_x[gi] + shift if gi in low_x else 0.0 for gi in range(len(LOWER))]
    avoid = []
    for name, (ox, side, pn) in placed.items():
        lf = leaf_of(name)
        for p in lf.ports:
            for rx, rw in risers(pn, p):
                avoid.append((ox + rx, rw))
    place_row(LOWER, "low", group_x=low_x, avoid=avoid)
    # channel nets
    nets = {}
    for name, (ox, side, pn) in placed.items():
        lf = leaf_of(name)
        for p, n in zip(lf.ports, inst[name]["nets"]):
            for x, w in risers(pn, p):
                nets.setdefault(n, []).append((snap(ox + x), w, side, name))
    power = [n for n in POWER if n in nets]
    # tracks: power straps first (one each), then the signals packed left to right
    y = 1.2
    track_y = {}
    for n in power:
        y += M4_POWER / 2
        track_y[n] = (snap(y), M4_POWER)
        y += M4_POWER / 2 + 0.8
    # signals packed left to right: first the lines of the logic and the divider at 0.8 um,
    # then the ring's and the reference path's nodes at RING_PITCH, nearest the ring's row,
    # so that a ring node couples little to its neighbours
    def pack(names, y0, pitch):
        iv = sorted((min(x - w / 2 for x, w, _, _ in nets[n]) - 0.3,
                     max(x + w / 2 for x, w, _, _ in nets[n]) + 0.3, n) for n in names)
        lanes = []
        for lo, hi, n in iv:
            for k, e in enumerate(lanes):
                if e + 0.6 < lo:
                    lanes[k] = hi
                    break
            else:
                k = len(lanes)
                lanes.append(hi)
            track_y[n] = (snap(y0 + k * pitch), M4_W)
        return y0 + max(len(lanes) - 1, 0) * pitch
    y = pack([n for n in nets if n not in power and n not in RING_NODES], y + 0.2, M4_PITCH)
    y = pack([n for n in nets if n in RING_NODES], y + RING_PITCH, RING_PITCH)
    ch_top = snap(y + 1.2)
    # the cells
    for name, (ox, side, pn) in placed.items():
        lf = leaf_of(name)
        fx = pn.startswith("~")
        # the upper row is mirrored in y; '~' mirrors in x as well (a half turn, with the
        # y reflection undone in the lower row)
        if side == "low":
            top.add(gdstk.Reference(lf.cell, (ox, snap(-lf.top)), rotation=math.pi if fx else 0,
                                    x_reflection=fx))
        else:
            top.add(gdstk.Reference(lf.cell, (ox, snap(ch_top + lf.top)),
                                    rotation=math.pi if fx else 0, x_reflection=not fx))
    # straps and riser ends
    for n, e in nets.items():
        ty, tw = track_y[n]
        lo = min(x - w / 2 for x, w, _, _ in e) - 0.1
        hi = max(x + w / 2 for x, w, _, _ in e) + 0.1
        d.rect(M4, lo, ty - tw / 2, hi, ty + tw / 2)
        for x, w, side, name in e:
            if side == "low":
                d.rect(M3, x - w / 2, 0.0, x + w / 2, ty + tw / 2)
            else:
                d.rect(M3, x - w / 2, ty - tw / 2, x + w / 2, ch_top)
            via3_array(d, x - w / 2 + 0.1, ty - tw / 2 + 0.1, x + w / 2 - 0.1, ty + tw / 2 - 0.1)
            if tw == M4_W:
                d.box(M3, x, ty, max(w, 0.4), 0.4)
    guard_ring(d, top, track_y["VSS"])
    # ports: labels on their met4 straps, in the schematic's order
    for n in ports:
        ty, tw = track_y[n]
        x = min(x for x, w, _, _ in nets[n])
        d.label(M4, x, ty, n, w=0.3, h=min(tw, 0.3))
    return top


def build(out, leaves_dir=None, only=None):
    subs = read_subckts()
    ROWS["sel"] = rows_in_order(subs["sel"], 1)
    ROWS["div8"] = rows_in_order(subs["div8"], 2)
    keys = set()
    for name in ROWS:
        els = {e["name"]: e for e in subs[name][1]}
        for e in els.values():
            if e["model"].startswith("sky130_fd_pr"):
                keys.add(dev_key(e))
        for row in ROWS[name]:
            for dev, _, _, nf in row_items(row):
                keys.add(dev_key(els[dev], nf))
    workdir = os.path.join(ROOT, "build", "layout", "devices")
    devs = make_devices(keys, workdir)
    lib = gdstk.Library("xro", unit=1e-6, precision=1e-9)
    for v in devs.values():
        lib.add(v.cell)
    leaves = {}
    for name in ROWS:
        if only and name not in only:
            continue
        leaves[name] = LEAVES.get(name, Leaf)(name, subs[name], devs, ROWS[name], lib)
    if leaves_dir:
        os.makedirs(leaves_dir, exist_ok=True)
        for name, lf in leaves.items():
            ll = gdstk.Library(name, unit=1e-6, precision=1e-9)
            top = gdstk.Cell(name)
            top.add(gdstk.Reference(lf.cell))
            lf.labels(Drawer(top))
            for c in [top] + top.dependencies(True):
                ll.add(c)
            ll.write_gds(os.path.join(leaves_dir, name + ".gds"))
    if not only:
        top = assemble(lib, subs, leaves)
        os.makedirs(os.path.dirname(out), exist_ok=True)
        ol = gdstk.Library("xro", unit=1e-6, precision=1e-9)
        for c in [top] + top.dependencies(True):
            ol.add(c)
        ol.write_gds(out)
        (x0, y0), (x1, y1) = top.bounding_box()
        print("wrote %s: xro %.2f x %.2f um (%.0f um2)" % (out, x1 - x0, y1 - y0,
                                                         (x1 - x0) * (y1 - y0)))
    return lib, leaves


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "xro.gds"))
    ap.add_argument("--leaves", action="store_true")
    ap.add_argument("--only", nargs="*")
    args = ap.parse_args()
    lib, leaves = build(args.out, os.path.join(ROOT, "build", "layout") if args.leaves else None,
                        args.only)


if __name__ == "__main__":
    main()
