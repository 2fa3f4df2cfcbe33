#!/usr/bin/env python3
"""Wiring capacitance of the drawn ring's nodes, read from an extracted netlist (Magic,
capacitance only, coupling included: `signoff extract signoff/xro.toml` writes
build/extracted/xro.spice).

For every ring node (and the reference path's copies) it prints the summed capacitance to every
other net (total), the phase-weighted sum that the ring feels (weighted: a coupling to another node
of the running ring counts 2 sin(dphi / 2), two in opposite phase, none in phase, to any other net
one), and the band-0 load (band 0): the weighted sum without the couplings to the node's own bank
plates (each parallel to its capacitor), plus what each plate carries to everything else (through
its capacitor in series, C_mim / (C_mim + C_plate) of it), since in band 0 the switches are off
and the plates follow the node. The ring's phases (five inverting stages a half, T / 10 a stage):
FBP 0, MN 216, D1P 72, D2N 288, OUTP 144 degrees, each N / P node 180 degrees from its pair; the
multiplexer's inner nodes XMUX_FIN / XMUX_FIP (FBP / FBN inverted) 180 / 0.

    python3 layout/caps.py [NETLIST] [--detail NODE ...] [--json OUT]
"""
import argparse
import json
import math
import os
import re
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
RING = ("MP", "MN", "D1P", "D1N", "D2P", "D2N", "OUTP", "OUTN", "FBP", "FBN")
REFPATH = ("R0P", "R0N", "R1P", "R1N", "R2P", "R2N", "RAP", "RAN", "REFP", "REFN")
_HALF_A = {"FBP": 0, "MN": 216, "D1P": 72, "D2N": 288, "OUTP": 144}
_PAIR = {"FBP": "FBN", "MN": "MP", "D1P": "D1N", "D2N": "D2P", "OUTP": "OUTN"}
PHASE = dict(_HALF_A)
PHASE.update({_PAIR[n]: (p + 180) % 360 for n, p in _HALF_A.items()})
PHASE.update({"XMUX_FIN": 180, "XMUX_FIP": 0})
INNER = ("XMUX_FIN", "XMUX_FIP")
MIM_F_PER_UM2 = 2.35e-15     # cap_mim_m3_1 with its sidewall: 7.60 fF for the 1.8 um unit
_UNIT = {"f": 1e-15, "p": 1e-12, "a": 1e-18, "n": 1e-9, "u": 1e-6}


def value(s):
    m = re.match(r"^([0-9.eE+-]+)([fpanu]?)", s)
    return float(m.group(1)) * _UNIT.get(m.group(2), 1.0)


def couplings(path, mims=None):
    """{(a, b): farad} of the capacitors of the netlist's top subcircuit, nets upper-cased; the
    MIM capacitors (top, bottom, farad) appended to mims if given."""
    caps = {}
    with open(path) as f:
        for line in f:
            t = line.split()
            if len(t) >= 4 and t[0][0] in "Cc":
                a, b = t[1].upper(), t[2].upper()
                key = (a, b) if a < b else (b, a)
                caps[key] = caps.get(key, 0.0) + value(t[3])
            elif mims is not None and "cap_mim" in line and t[0][0] in "Xx":
                par = dict(x.split("=") for x in t if "=" in x)
                mims.append((t[1].upper(), t[2].upper(),
                             MIM_F_PER_UM2 * float(par["w"]) * float(par["l"])))
    return caps


def weight(node, other):
    if node in PHASE and other in PHASE:
        d = math.radians(PHASE[node] - PHASE[other])
        return 2 * abs(math.sin(d / 2))
    return 1.0


def _parts(caps, n):
    parts = {}
    for (a, b), c in caps.items():
        if n in (a, b):
            o = b if a == n else a
            parts[o] = parts.get(o, 0.0) + c
    return parts


def node_table(caps, nodes=RING + REFPATH, mims=()):
    plates = {}
    for top, bot, c in mims:
        plates.setdefault(top, {})[bot] = c
    out = {}
    for n in nodes:
        parts = _parts(caps, n)
        total = sum(parts.values())
        wsum = sum(c * weight(n, o) for o, c in parts.items())
        own = plates.get(n, {})
        band0 = sum(c * weight(n, o) for o, c in parts.items() if o not in own)
        for bot, cm in own.items():
            cp = sum(c for o, c in _parts(caps, bot).items() if o != n and o not in own)
            band0 += cp * cm / (cm + cp)
        out[n] = {"total_ff": total * 1e15, "weighted_ff": wsum * 1e15, "band0_ff": band0 * 1e15,
                  "parts_ff": {o: c * 1e15 for o, c in sorted(parts.items(), key=lambda x: -x[1])}}
    return out


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("netlist", nargs="?", default=os.path.join(ROOT, "build", "extracted",
                                                               "xro.spice"))
    ap.add_argument("--detail", nargs="*", default=[])
    ap.add_argument("--top", type=int, default=12)
    ap.add_argument("--json")
    a = ap.parse_args()
    mims = []
    caps = couplings(a.netlist, mims)
    names = list(RING + REFPATH + INNER)
    tab = node_table(caps, names, mims)
    cols = ("total", "weighted", "band0")
    print("%-9s %8s %8s %8s   %-9s %8s %8s %8s" % (("node",) + cols + ("node",) + cols))
    for i in range(0, len(names), 2):
        p, n = names[i], names[i + 1]
        print("%-9s %8.1f %8.1f %8.1f   %-9s %8.1f %8.1f %8.1f" % (
            p, tab[p]["total_ff"], tab[p]["weighted_ff"], tab[p]["band0_ff"],
            n, tab[n]["total_ff"], tab[n]["weighted_ff"], tab[n]["band0_ff"]))
    for grp, label in ((RING, "ring"), (REFPATH, "reference path"), (INNER, "mux inner")):
        line = []
        for c in cols:
            v = [tab[n][c + "_ff"] for n in grp]
            line.append("%s mean %.1f (%.1f to %.1f)" % (c, sum(v) / len(v), min(v), max(v)))
        print("%s: %s fF" % (label, ", ".join(line)))
    for n in a.detail:
        print("%s:" % n, ", ".join("%s %.2f" % (o, c) for o, c in
                                   list(tab[n]["parts_ff"].items())[:a.top]))
    if a.json:
        with open(a.json, "w") as f:
            json.dump(tab, f, indent=1)


if __name__ == "__main__":
    sys.exit(main())
