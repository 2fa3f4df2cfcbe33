"""Shared pieces of the layout scripts (layout/xro.py, layout/tiles.py): GDS layers, the grid,
the schematic reader, Magic's device generator and the placed devices' terminals, and a drawer of
rectangles, vias and labels."""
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


