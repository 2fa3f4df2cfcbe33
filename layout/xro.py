#!/usr/bin/env python3
"""Layout of the multiplexed ring xro (circuits/xro.spice and its leaves) on sky130A, as one cell.

Devices come from Magic's sky130 device procedures (sky130::<device>_draw, batch Magic, one named
cell per size, layout/geom.py). The scheme, drawn for the least capacitance on the ring's nodes:

- The ring row: the stages of the reference path and of the ring in one row, each stage a tile
  (layout/tiles.py: half A above a horizontal mirror line, half B its mirror image, NMOS next to
  the line and PMOS outside it), abutted so that a stage's output line (met2, its right edge) is
  the next stage's input line. Left to right: refbuf's VDDR stage, rc1..rc4, the multiplexer,
  d1..d4; alternate stages are mirrored (in y) so that each half of the row is one inverter chain
  (half A: C, R0P, R1N, R2P, RAN, REFP, MN, D1P, D2N, OUTP, FBP). Each node's band bank sits
  over (half A) or under (half B) the tile boundary where the node is, its capacitors' top plates
  on a met4 riser from the node's line, its switches in a row with the node's tap (sel's and
  div8's level-shifter inputs, refbuf's dummy tap gates) beside them. FBP / FBN run back from d4
  to the multiplexer on met3 just outside the tiles. B0..B3 and the switches' VSS run along the
  row; the taps' drains, SEL / SELB and refbuf's T / C reach the row on met4 lanes.
- The logic row under it: refbuf's VDD front end, sel and div8 (without the tap devices, which
  sit at the ring nodes), each a stack of device rows over met1 channels with met3 risers (Leaf).
- Between the rows a met4 channel: the supplies on wide straps, every other net on a track.
- Every port is labelled on metal in the top cell, in the schematic's port order.

    python3 layout/xro.py [--out build/gds/xro.gds] [--leaves]

--leaves also writes each leaf as a top cell of its own (build/layout/LEAF.gds) for its checks:
the stage tile (dcell), the multiplexer (mux), the bank, and sel, div8 and refbuf's front end as
drawn (without their taps).
"""
import argparse
import math
import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from geom import *  # noqa: E402,F401,F403  (layers, grid, devices, drawer)
from geom import (CONT, LI, LBL, M1, M2, M3, M4, MCON, PIN, POWER, POWER_W, PSDM, RING_GAP,  # noqa
                  RISER_GAP, RISER_W, ROOT, TAP, TRACK_PITCH, TRACK_W, VIA1, VIA2, VIA3, Drawer,
                  dev_key, make_devices, mcon_row, read_subckts, row_items, snap)
import tiles  # noqa: E402

# leaf ports whose risers sit nearest the rows (the taps' drains in sel and div8)
RING_TAPS = ("lsn", "lsp", "wlsn", "wlsp", "T", "C")
RISER_ORDER = {"sel": ["lsn", "wlsn", None, "wlsp", "lsp"]}
RISER_SHIELD_GAP = 1.4
ANTIPHASE = {}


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



# Rows of the leaves drawn by Leaf, top to bottom: refbuf's VDD front end (its input inverter, the
# T / C branches, the REFCK and REFCKB chains); sel and div8 come from rows_in_order.
ROWS = {
    "refbuf_fe": [
        {"body": "VDD", "devs": ["XMP0", "XMPT", "XMPG", "XMPK1", "XMPK2", "XMPK3", "XMPK4",
                                 "XMPK5", "XMPK6", "XMPK7", "XMPK8", "XMPK9", "XMPK10", "XMPK",
                                 "XMPB1", "XMPB2"]},
        {"body": "VSS", "devs": ["XMN0", "XMNT", "XMNG", "XMNK1", "XMNK2", "XMNK3", "XMNK4",
                                 "XMNK5", "XMNK6", "XMNK7", "XMNK8", "XMNK9", "XMNK10", "XMNK",
                                 "XMNB1", "XMNB2"]},
    ],
}
# refbuf's front end as a leaf of its own: its ports and the inner nets that leave it (T, C)
FE_PORTS = ["VDD", "VSS", "REF", "REFCK", "REFCKB", "T", "C"]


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


def sub_part(sub, keep=None, drop=(), ports=None):
    """A leaf's subcircuit cut down to the devices drawn in it: (ports, elements)."""
    p, els = sub
    els = [e for e in els if e["name"] not in drop and (keep is None or e["name"] in keep)]
    return (ports if ports is not None else p), els


# ---------------------------------------------------------------------------- the ring row
# The row's stage tiles, left to right: (instance, tile, mirrored in y). refbuf's VDDR stage is
# a delay-stage tile (its devices are dcell's sizes); its half A is C -> REFP (= R0P).
COLUMNS = [("xrefbuf", "dcell", True), ("xrc1", "dcell", False), ("xrc2", "dcell", True),
           ("xrc3", "dcell", False), ("xrc4", "dcell", False), ("xmux", "mux", False),
           ("xd1", "dcell", True), ("xd2", "dcell", False), ("xd3", "dcell", True),
           ("xd4", "dcell", False)]
# The node right of each column: its banks (xro instances, half A then half B) and taps
# (leaf, device, the drain's net in that leaf, or None for a drain on VSS).
NODES = [
    {"nodes": ("R0P", "R0N"), "banks": None,
     "taps": (("refbuf", "XMNDP", None), ("refbuf", "XMNDN", None))},
    {"nodes": ("R1N", "R1P"), "banks": ("xrb_r1n", "xrb_r1p")},
    {"nodes": ("R2P", "R2N"), "banks": ("xrb_r2p", "xrb_r2n")},
    {"nodes": ("RAN", "RAP"), "banks": ("xrb_ran", "xrb_rap"),
     "taps": (("refbuf", "XMNDTN", None), ("refbuf", "XMNDTP", None))},
    {"nodes": ("REFP", "REFN"), "banks": ("xrb_refp", "xrb_refn")},
    {"nodes": ("MN", "MP"), "banks": ("xbk_mn", "xbk_mp"),
     "taps": (("sel", "XMN6", "wlsp"), ("sel", "XMN5", "wlsn"))},
    {"nodes": ("D1P", "D1N"), "banks": ("xbk_d1p", "xbk_d1n"),
     "taps": (("sel", "XMN1", "lsn"), ("sel", "XMN2", "lsp"))},
    {"nodes": ("D2N", "D2P"), "banks": ("xbk_d2n", "xbk_d2p"),
     "taps": (("div8", "XMNL2", "lsp"), ("div8", "XMNL1", "lsn"))},
    {"nodes": ("OUTP", "OUTN"), "banks": ("xbk_outp", "xbk_outn")},
    {"nodes": ("FBP", "FBN"), "banks": ("xbk_fbp", "xbk_fbn")},
]
TAPPED = {(t[0], t[1]) for n in NODES for t in n.get("taps", ())}
# The devices each tile draws: half A's (drawn) and half B's (its mirror), as (main NMOS, main
# PMOS, cross NMOS, cross PMOS); refbuf's VDDR stage is the delay-stage tile with refbuf's
# devices (the same sizes), its half A C -> REFP.
STAGE_HALVES = {"dcell": (("XMN1", "XMP1", "XMN3", "XMP3"), ("XMN2", "XMP2", "XMN4", "XMP4")),
                "refbuf": (("XMN2B", "XMP2B", "XMN4B", "XMP4B"),
                           ("XMN1B", "XMP1B", "XMN3B", "XMP3B"))}
MUX_HALF = ("XMPRn", "XMNRn", "XMPFn", "XMNFn", "XMPFSn", "XMNFSn", "XMPRSn", "XMNRSn", "XMPXN",
            "XMNXN")         # half A; half B the same names ending in p (XMPXP, XMNXP)
BANK_DEVICES = ("XMS0", "XMS1", "XMS2", "XMS3", "XC0", "XC1", "XC2", "XC3")
# The logic row (instance, leaf) left to right, and the ring column whose centre sel's and
# div8's right edges line up with
LOGIC = [("xrefbuf", "refbuf_fe"), ("xsel", "sel"), ("xdiv8", "div8")]
SEL_RIGHT_UNDER = "xd2"
# kept for the layout test's instance check: the ring row's instances and the logic row's
UPPER = [[c] for c, _, _ in COLUMNS[1:]] + [[b] for n in NODES if n["banks"] for b in n["banks"]]
LOWER = [[i] for i, _ in LOGIC]
LOWER_UNDER = {}
CELL_GAP = 2.0
M4_PITCH = 0.8
M4_W = 0.4
M4_POWER = 2.4
LANE_W = 0.3
# the ports labelled on the ring row (the rest on the channel's tracks)
RING_PORTS = ("FBP", "FBN", "OUTP", "OUTN", "REFP", "REFN")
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



RING_GEOM = {}      # the tiles' geometry, for the leaves' own checks


def ring_row(lib, subs, devs):
    """The ring row as a cell, its origin on the mirror line at the first tile's left edge.
    Returns (cell, info): info["lanes"] [(x, net)] reaching the row's lower edge on met4 and
    info["trunks"] [(x, width, net)] on met3 there, info["labels"] {port: (layer, x, y)},
    info["bottom"] (the row's lower edge)."""
    cell = gdstk.Cell("xro_ring")
    lib.add(cell)
    d = Drawer(cell)
    dels = {e["name"]: e for e in subs["dcell"][1]}
    mels = {e["name"]: e for e in subs["mux"][1]}
    bels = {e["name"]: e for e in subs["bank"][1]}
    tap_el = {e["name"]: e for e in subs["sel"][1]}["XMN1"]      # every tap: nlvt W = 2
    dtile, dg = tiles.dcell_tile(lib, devs, dels, "xro_dcell", ("XMN1", "XMP1", "XMN3", "XMP3"),
                                 width=16.0, xe=(14.2, 15.1))
    mtile, mg = tiles.mux_tile(lib, devs, mels, "xro_mux")
    kinds = {"dcell": (dtile, dg), "mux": (mtile, mg)}
    banks = {}

    def bank(caps, tap):
        key = (caps, tap)
        if key not in banks:
            name = "xro_bank" + ("" if caps else "_tap") + {None: "", "vss": "_dummy",
                                                           "lane": "_tap"}[tap]
            banks[key] = tiles.bank_cell(lib, devs, bels, name, caps=caps,
                                         tap=None if tap is None else (tap_el, tap == "vss"))
        return banks[key]
    info = {"lanes": [], "trunks": [], "labels": {}}
    x = 0.0
    bounds, xs = [], {}
    for inst, kind, mir in COLUMNS:
        c, g = kinds[kind]
        cell.add(gdstk.Reference(c, (x, 0), x_reflection=mir))
        xs[inst] = x
        x = snap(x + g.width)
        bounds.append(x)
    xw = bounds[-1]
    thi, yv = dg.thi, dg.yvddr
    assert abs(mg.thi - thi) < 1e-6 and abs(mg.yvddr - yv) < 1e-6
    top = 0.0
    for k, (xb, node) in enumerate(zip(bounds, NODES)):
        caps = node["banks"] is not None
        taps = node.get("taps", (None, None))
        for s, tap in zip((1, -1), taps):
            kind = None if tap is None else ("vss" if tap[2] is None else "lane")
            bc, bg = bank(caps, kind)
            cell.add(gdstk.Reference(bc, (xb, 0), x_reflection=s < 0))
            top = max(top, bg.top)
            # the node's riser: met2 -> met4 on its line, up to the bank
            tiles.stack(d, xb, s * thi, 2, 4)
            tiles.vwire(d, M4, xb, s * thi, s * bg.y_riser_top, tiles.W_M4)
            if kind == "lane":
                tx, ty = bg.tap_drain
                net = "%s_%s" % (tap[0], tap[2])
                if s > 0:       # half A's lane steps right of half B's, then down the row
                    tiles.hwire(d, M4, xb + tx - 0.2, xb + tx + 1.0, ty, LANE_W)
                    info["lanes"].append((snap(xb + tx + 0.8), net, ty))
                else:
                    info["lanes"].append((snap(xb + tx), net, -ty))
        if node["nodes"][0] in RING_PORTS:
            for s, n in zip((1, -1), node["nodes"]):
                info["labels"][n] = (M4, xb, s * (thi + 1.0))
    bottom = snap(-(top + 0.3))
    info["bottom"] = bottom
    # the feedback wire: d4's output line up to met3 at Y_FB, back to the mux's FB input line
    xfb = snap(xs["xmux"] + mg.xfb)
    for s in (1, -1):
        tiles.vwire(d, M3, xw, s * thi, s * tiles.Y_FB, tiles.W_M3)
        tiles.hwire(d, M3, xfb - 0.15, xw + 0.15, s * tiles.Y_FB, tiles.W_M3)
        tiles.via2(d, xfb, s * tiles.Y_FB)
        tiles.vwire(d, M2, xfb, s * (max(mg.ybar) + 0.1), s * tiles.Y_FB, tiles.W_M2)
    # SEL / SELB: the mux's lines on down to the row's edge
    for x_, net in ((mg.xsel, "SEL"), (mg.xselb, "SELB")):
        xa = snap(xs["xmux"] + x_)
        tiles.vwire(d, M4, xa, -mg.top, bottom, tiles.W_M4)
        info["lanes"].append((xa, net, -mg.top))
    # B0..B3 and the switch rows' VSS along the row; the tiles' VDDR and VSS straps out to the
    # trunks at both ends
    xl, xr = -10.0, snap(xw + 11.6)
    for s in (1, -1):
        for y in tiles.Y_B:
            tiles.hwire(d, M1, xl, xw + 7.0, s * y, 0.17)
        tiles.hwire(d, M1, -5.5, xr, s * tiles.Y_SW, 0.3)
        tiles.hwire(d, M1, -3.7, 0.1, s * yv, 0.3)
        tiles.hwire(d, M1, xw - 0.1, xw + 9.7, s * yv, 0.3)
    tiles.hwire(d, M1, -5.5, 0.1, 0.0, 0.4)
    tiles.hwire(d, M1, xw - 0.1, xr, 0.0, 0.4)

    def trunk(x, w, ys, net):
        tiles.vwire(d, M3, x, bottom, max(ys) + 0.3, w)
        for y in ys:
            for dx in ((-0.3, 0.3) if w >= 0.9 else (0.0,)):
                tiles.via1(d, x + dx, y, horiz=True)
                tiles.via2(d, x + dx, y, flat=w >= 0.9)
        info["trunks"].append((x, w, net))
    for x_ in (-3.0, snap(xw + 9.0)):
        trunk(x_, 1.0, (-yv, yv), "VDDR")
    for x_ in (-4.8, snap(xw + 10.8)):
        trunk(x_, 1.0, (-tiles.Y_SW, 0.0, tiles.Y_SW), "VSS")
    for k, y in enumerate(tiles.Y_B):
        trunk(snap(-6.6 - 1.0 * k), 0.4, (-y, y), "B%d" % k)
    # refbuf's T (half B) and C (half A) up to its VDDR stage's input lines
    for x_, y, net in ((-1.0, 2.6, "refbuf_C"), (-1.8, -2.6, "refbuf_T")):
        tiles.vwire(d, M4, x_, bottom, y, LANE_W)
        tiles.stack(d, x_, y, 2, 4)
        tiles.hwire(d, M2, x_, 0.1, y, tiles.W_M2)
        info["lanes"].append((x_, net, y))
    # the lanes down to the row's edge
    for x_, net, y in info["lanes"]:
        if net not in ("SEL", "SELB", "refbuf_C", "refbuf_T"):
            tiles.vwire(d, M4, x_, bottom, y, LANE_W)
    info["xs"], info["bounds"] = xs, bounds
    RING_GEOM.update({"dcell": dg, "mux": mg})
    return cell, info


def assemble(lib, subs, devs, leaves):
    ports, insts = subs["xro"]
    top = gdstk.Cell("xro")
    lib.add(top)
    d = Drawer(top)
    ring, info = ring_row(lib, subs, devs)
    # the logic row: sel's right edge under the middle of SEL_RIGHT_UNDER, div8 right of it,
    # refbuf's front end left of it; each leaf's risers kept clear of the ring row's
    xs = info["xs"]
    up = [(x, LANE_W) for x, _, _ in info["lanes"]] + [(x, w) for x, w, _ in info["trunks"]]
    sel = leaves["sel"]
    (sx0, _), (sx1, _) = sel.cell.bounding_box()
    placed = {}

    def clear(lf, ox):
        while any(abs(ox + rx - ax) < (rw + aw) / 2 + 0.6
                  for p in lf.ports for rx, rw in lf.risers[p] for ax, aw in up):
            ox += 0.5
        return snap(ox)
    ox_sel = clear(sel, xs[SEL_RIGHT_UNDER] + 8.0 - sx1)
    placed["xsel"] = ox_sel
    lf = leaves["div8"]
    (a, _), (b, _) = lf.cell.bounding_box()
    placed["xdiv8"] = clear(lf, ox_sel + sx1 + CELL_GAP - a)
    lf = leaves["refbuf_fe"]
    (a, _), (b, _) = lf.cell.bounding_box()
    ox = ox_sel + sx0 - CELL_GAP - b
    while True:             # leftwards until clear
        if not any(abs(ox + rx - ax) < (rw + aw) / 2 + 0.6
                   for p in lf.ports for rx, rw in lf.risers[p] for ax, aw in up):
            break
        ox -= 0.5
    placed["xrefbuf"] = snap(ox)
    # channel nets: (x, width, side, who)
    nets = {}
    netmap = {"xrefbuf": {"T": "refbuf_T", "C": "refbuf_C"},
              "xsel": {n: "sel_" + n for n in ("lsn", "lsp", "wlsn", "wlsp")},
              "xdiv8": {n: "div8_" + n for n in ("lsn", "lsp")}}
    for inst, leafname in LOGIC:
        lf = leaves[leafname]
        for p in lf.ports:
            n = netmap[inst].get(p, p)
            for rx, rw in lf.risers[p]:
                nets.setdefault(n, []).append((snap(placed[inst] + rx), rw, "low", inst))
    for x, net, _ in info["lanes"]:
        nets.setdefault(net, []).append((x, 0.4, "up", "ring"))
    for x, w, net in info["trunks"]:
        nets.setdefault(net, []).append((x, w, "up", "trunk"))
    power = [n for n in POWER if n in nets]
    y = 1.2
    track_y = {}
    for n in power:
        y += M4_POWER / 2
        track_y[n] = (snap(y), M4_POWER)
        y += M4_POWER / 2 + 0.8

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
    y = pack([n for n in nets if n not in power], y + 0.2, M4_PITCH)
    ch_top = snap(y + 1.2)
    y_ring = snap(ch_top + 1.6 - info["bottom"])     # the ring row's mirror line
    top.add(gdstk.Reference(ring, (0.0, y_ring)))
    for inst, leafname in LOGIC:
        lf = leaves[leafname]
        top.add(gdstk.Reference(lf.cell, (placed[inst], snap(-lf.top))))
    # straps, risers
    for n, e in nets.items():
        ty, tw = track_y[n]
        lo = min(x - w / 2 for x, w, _, _ in e) - 0.1
        hi = max(x + w / 2 for x, w, _, _ in e) + 0.1
        d.rect(M4, lo, ty - tw / 2, hi, ty + tw / 2)
        for x, w, side, who in e:
            if side == "low":
                d.rect(M3, x - w / 2, 0.0, x + w / 2, ty + tw / 2)
                via3_array(d, x - w / 2 + 0.1, ty - tw / 2 + 0.1, x + w / 2 - 0.1,
                           ty + tw / 2 - 0.1)
            else:
                # from the ring row: a met3 riser up to the row (a met4 lane ends on a via3)
                y_end = y_ring + info["bottom"]
                if who == "ring":
                    y_end = ch_top + 0.3
                    d.rect(M4, x - 0.15, y_end - 0.2, x + 0.15, y_ring + info["bottom"])
                    tiles.via3(d, x, y_end)
                d.rect(M3, x - w / 2, ty - tw / 2, x + max(w, 0.5) / 2 - (max(w, 0.5) - w) / 2,
                       y_end + 0.25)
                via3_array(d, x - w / 2 + 0.1, ty - tw / 2 + 0.1, x + w / 2 - 0.1,
                           ty + tw / 2 - 0.1)
            if tw == M4_W:
                d.box(M3, x, ty, max(w, 0.4), 0.4)
    guard_ring(d, top, track_y["VSS"])
    # ports, in the schematic's order
    for n in ports:
        if n in info["labels"]:
            layer, x, y = info["labels"][n]
            d.label(layer, x, y + y_ring, n, w=0.3, h=0.3)
        else:
            ty, tw = track_y[n]
            x = min(x for x, w, _, _ in nets[n])
            d.label(M4, x, ty, n, w=0.3, h=min(tw, 0.3))
    return top


def drawn_devices(subs):
    """{leaf: {element: fingers drawn}} over the whole cell, for each leaf's single instance:
    the tiles' devices (a PMOS of m fingers as one device of nf = m), the bank's, the rows of
    the leaves that Leaf draws, and the taps drawn at the ring's nodes."""
    m = lambda e: int(float(e["par"].get("m", "1")))     # noqa: E731
    out = {}
    for leaf, halves in STAGE_HALVES.items():
        els = {e["name"]: e for e in subs[leaf][1]}
        for half in halves:
            for n in half:
                out.setdefault(leaf, {})[n] = m(els[n])
    mux = {e["name"]: e for e in subs["mux"][1]}
    for n in MUX_HALF:
        for name in (n, n[:-1] + ("P" if n.endswith("N") else "p")):
            out.setdefault("mux", {})[name] = m(mux[name])
    out["bank"] = {n: 1 for n in BANK_DEVICES}
    lsubs = leaf_subs(subs)
    rows = {"refbuf": ROWS["refbuf_fe"], "sel": rows_in_order(lsubs["sel"], 1),
            "div8": rows_in_order(lsubs["div8"], 2)}
    for leaf, leaf_rows in rows.items():
        els = {e["name"]: e for e in subs[leaf][1]}
        for row in leaf_rows:
            for name, _, k, nf in row_items(row):
                have = out.setdefault(leaf, {})
                have[name] = have.get(name, 0) + (m(els[name]) if k is None else k) * nf
    for leaf, dev in TAPPED:
        out[leaf][dev] = out[leaf].get(dev, 0) + 1
    return out


def leaf_subs(subs):
    """The subcircuits that Leaf draws: sel and div8 without their taps (drawn at the ring's
    nodes), their drains' nets as ports; refbuf's VDD front end."""
    sel_taps = [t[1] for t in TAPPED if t[0] == "sel"]
    div_taps = [t[1] for t in TAPPED if t[0] == "div8"]
    sp = [p for p in subs["sel"][0] if p not in ("CKTAP", "CKTAPB", "WTAP", "WTAPB")]
    dp = [p for p in subs["div8"][0] if p not in ("CK", "CKB")]
    fe = [r for row in ROWS["refbuf_fe"] for r in row["devs"]]
    return {"sel": sub_part(subs["sel"], drop=sel_taps, ports=sp + ["lsn", "lsp", "wlsn", "wlsp"]),
            "div8": sub_part(subs["div8"], drop=div_taps, ports=dp + ["lsn", "lsp"]),
            "refbuf_fe": sub_part(subs["refbuf"], keep=fe, ports=FE_PORTS)}


def all_keys(subs):
    """Every device size the layout draws (the tiles' fingers share their diffusion)."""
    keys = set()
    for name in ("dcell", "mux"):
        for e in subs[name][1]:
            keys.add(dev_key(e, int(float(e["par"].get("m", "1")))))
    for e in subs["bank"][1]:
        keys.add(dev_key(e))
    for e in subs["sel"][1] + subs["div8"][1] + subs["refbuf"][1]:
        if e["model"].startswith("sky130_fd_pr"):
            keys.add(dev_key(e))
    return keys


def write_leaf(path, name, cells, labels, joins=()):
    """A leaf as a top cell of its own with its port labels (and any joins its check needs)."""
    ll = gdstk.Library(name, unit=1e-6, precision=1e-9)
    top = gdstk.Cell(name)
    for c, origin, refl in cells:
        top.add(gdstk.Reference(c, origin, x_reflection=refl))
    d = Drawer(top)
    for layer, box in joins:
        d.rect(layer, *box)
    for layer, x, y, text, w, h in labels:
        d.label(layer, x, y, text, w=w, h=h)
    for c in [top] + top.dependencies(True):
        ll.add(c)
    ll.write_gds(path)


def build(out, leaves_dir=None):
    subs = read_subckts()
    lsubs = leaf_subs(subs)
    ROWS["sel"] = rows_in_order(lsubs["sel"], 1)
    ROWS["div8"] = rows_in_order(lsubs["div8"], 2)
    workdir = os.path.join(ROOT, "build", "layout", "devices")
    devs = make_devices(all_keys(subs), workdir)
    lib = gdstk.Library("xro", unit=1e-6, precision=1e-9)
    for v in devs.values():
        lib.add(v.cell)
    leaves = {name: Leaf(name, lsubs[name], devs, ROWS[name], lib) for name in lsubs}
    top = assemble(lib, subs, devs, leaves)
    os.makedirs(os.path.dirname(out), exist_ok=True)
    ol = gdstk.Library("xro", unit=1e-6, precision=1e-9)
    for c in [top] + top.dependencies(True):
        ol.add(c)
    ol.write_gds(out)
    (x0, y0), (x1, y1) = top.bounding_box()
    print("wrote %s: xro %.2f x %.2f um (%.0f um2)" % (out, x1 - x0, y1 - y0,
                                                     (x1 - x0) * (y1 - y0)))
    if leaves_dir:
        write_leaves(lib, leaves, lsubs, leaves_dir)
    return lib, leaves


def spice_lines(name, sub):
    """A subcircuit's text from read_subckts' elements (a drawn leaf's own schematic)."""
    ports, els = sub
    out = [".subckt %s %s" % (name, " ".join(ports))]
    for e in els:
        par = " ".join("%s=%s" % kv for kv in e["par"].items())
        out.append("%s %s %s %s" % (e["name"], " ".join(e["nets"]), e["model"], par))
    return out + [".ends %s" % name, ""]


def write_leaves(lib, leaves, lsubs, folder):
    """Each leaf as a top cell of its own with its port labels, and the schematic of what is
    drawn in it (LEAF.spice): the stage tile and the multiplexer (their halves' supplies joined
    on the left), one bank (its B and VSS lines as the row has them), and sel, div8 and
    refbuf's front end (without the taps, which sit at the ring's nodes)."""
    os.makedirs(folder, exist_ok=True)
    for name, lf in leaves.items():
        ll = gdstk.Library(name, unit=1e-6, precision=1e-9)
        t = gdstk.Cell(name)
        t.add(gdstk.Reference(lf.cell))
        lf.labels(Drawer(t))
        for c in [t] + t.dependencies(True):
            ll.add(c)
        ll.write_gds(os.path.join(folder, name + ".gds"))
        with open(os.path.join(folder, name + ".spice"), "w") as f:
            f.write("\n".join(spice_lines(name, lsubs[name])))
    cells = {c.name: c for c in lib.cells}
    g_d, g_m = RING_GEOM["dcell"], RING_GEOM["mux"]
    for name, g, ins in (("dcell", g_d, (("INP", 0.0), ("INN", 0.0))),
                         ("mux", g_m, (("REFP", 0.0), ("REFN", 0.0), ("FBP", g_m.xfb),
                                       ("FBN", g_m.xfb)))):
        W, yv = g.width, g.yvddr
        joins = [(M1, (-3.0, -yv - 0.15, 0.2, -yv + 0.15)), (M1, (-3.0, yv - 0.15, 0.2, yv + 0.15)),
                 (M1, (-3.0, -0.2, 0.0, 0.2)), (M2, (-2.65, -yv, -2.35, yv))]
        labels = [(M1, -2.0, yv, "VDDR", 0.3, 0.25), (M1, -2.0, 0.0, "VSS", 0.3, 0.3)]
        for k, (n, x) in enumerate(ins):
            labels.append((M2, x, 2.0 if k % 2 == 0 else -2.0, n, 0.2, 0.3))
        if name == "mux":
            labels += [(M4, g.xsel, -g.top + 0.3, "SEL", 0.3, 0.3),
                       (M4, g.xselb, -g.top + 0.3, "SELB", 0.3, 0.3)]
        labels += [(M2, W, 2.0, "OUTN", 0.2, 0.3), (M2, W, -2.0, "OUTP", 0.2, 0.3)]
        path = os.path.join(folder, name + ".gds")
        write_leaf(path, name, [(cells["xro_" + name], (0, 0), False)], labels, joins)
        _join_vias(path, name, [(-2.5, -yv), (-2.5, yv)])
    # one bank: the cell with its B lines, the switches' VSS strap, X labelled on its strap
    bc = cells["xro_bank"]
    (x0, _), (x1, _) = bc.bounding_box()
    joins = [(M1, (x0 - 1.0, tiles.Y_SW - 0.15, x1, tiles.Y_SW + 0.15))]
    labels = [(M4, 0.0, tiles.Y_X, "X", 0.3, 0.3),
              (M1, x0 - 0.5, tiles.Y_SW, "VSS", 0.3, 0.25)]
    for k, y in enumerate(tiles.Y_B):
        joins.append((M1, (x0 - 1.0, y - 0.085, x1, y + 0.085)))
        labels.append((M1, x0 - 0.5, y, "B%d" % k, 0.3, 0.15))
    write_leaf(os.path.join(folder, "bank.gds"), "bank", [(bc, (0, 0), False)],
               labels, joins)


def _join_vias(path, name, pts):
    """via1s joining a leaf check's VDDR straps to the met2 join at pts."""
    lib = gdstk.read_gds(path)
    top = [c for c in lib.cells if c.name == name][0]
    d = Drawer(top)
    for x, y in pts:
        tiles.via1(d, x, y)
    lib.write_gds(path)


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", default=os.path.join(ROOT, "build", "gds", "xro.gds"))
    ap.add_argument("--leaves", action="store_true")
    args = ap.parse_args()
    build(args.out, os.path.join(ROOT, "build", "layout") if args.leaves else None)


if __name__ == "__main__":
    main()
