#!/usr/bin/env python3
"""Hand checks of a drawn cell while drawing: Magic drc(full), the kit's KLayout deck (feol, beol,
offgrid) and an LVS of Magic's extraction against the LVS schematic with netgen.

    python3 layout/check.py GDS CELL RUNDIR [--schematic build/lvs/xro.spice] [--no-lvs]

Prints one line a check (magic_drc = N, klayout_drc = N, lvs = match|mismatch) and leaves the
tools' logs and reports in RUNDIR.
"""
import argparse
import os
import re
import subprocess
import sys
import xml.etree.ElementTree as ET

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from tandemrail.spice import pdk_root  # noqa: E402  ($PDK_ROOT/sky130A, or an error)


def tech(*parts: str) -> str:
    """A file of the kit's libs.tech under $PDK_ROOT/sky130A."""
    return str(pdk_root().joinpath("libs.tech", *parts))


def magic(run, script, log):
    with open(os.path.join(run, log + ".tcl"), "w") as f:
        f.write(script)
    rc = tech("magic", "sky130A.magicrc")
    r = subprocess.run(["magic", "-dnull", "-noconsole", "-rcfile", rc, log + ".tcl"],
                       cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, log + ".log"), "w") as f:
        f.write(r.stdout + r.stderr)
    return r.stdout


def magic_drc(gds, cell, run):
    out = magic(run, """gds read %s
load %s
select top cell
flatten %s_flat
load %s_flat
select top cell
drc style drc(full)
drc check
drc catchup
set r [drc listall why]
set n 0
foreach {why boxes} $r { puts "WHY: $why [llength $boxes]"; foreach b $boxes { puts "  BOX $b" }; incr n [llength $boxes] }
puts "DRCCOUNT $n"
quit -noprompt
""" % (os.path.abspath(gds), cell, cell, cell), "magic_drc")
    m = re.search(r"DRCCOUNT (\d+)", out)
    return int(m.group(1)) if m else -1


def klayout_drc(gds, cell, run):
    rep = os.path.join(run, "klayout.lyrdb")
    r = subprocess.run(["klayout", "-b", "-r", tech("klayout", "drc", "sky130A_mr.drc"),
                        "-rd", "input=" + os.path.abspath(gds), "-rd", "top_cell=" + cell,
                        "-rd", "report=" + rep, "-rd", "feol=1", "-rd", "beol=1",
                        "-rd", "offgrid=1", "-rd", "thr=1"], cwd=run, capture_output=True,
                       text=True)
    with open(os.path.join(run, "klayout.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    if not os.path.exists(rep):
        return -1
    items = ET.parse(rep).getroot().find("items")
    n = 0
    cats = {}
    for it in items:
        n += 1
        c = it.find("category").text
        cats[c] = cats.get(c, 0) + 1
    for c, k in sorted(cats.items()):
        print("  klayout %s: %d" % (c, k))
    return n


def lvs(gds, cell, run, schematic):
    magic(run, """gds read %s
load %s
select top cell
flatten %s_flat
load %s_flat
extract do local
extract no resistance
extract all
ext2spice lvs
ext2spice -o %s_layout.spice
quit -noprompt
""" % (os.path.abspath(gds), cell, cell, cell, cell), "magic_ext")
    lay = os.path.join(run, cell + "_layout.spice")
    # the flat cell's name back to the cell's
    txt = open(lay).read().replace(cell + "_flat", cell)
    open(lay, "w").write(txt)
    r = subprocess.run(["netgen", "-batch", "lvs", "%s %s" % (lay, cell),
                        "%s %s" % (os.path.abspath(schematic), cell),
                        tech("netgen", "sky130A_setup.tcl"),
                        os.path.join(run, "netgen.out")], cwd=run, capture_output=True, text=True)
    with open(os.path.join(run, "netgen.log"), "w") as f:
        f.write(r.stdout + r.stderr)
    out = open(os.path.join(run, "netgen.out")).read()
    ok = ("Circuits match uniquely." in out and "Netlists do not match" not in out
          and "Property errors were found" not in out)
    return "match" if ok else "mismatch"


def main():
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("gds")
    ap.add_argument("cell")
    ap.add_argument("run")
    ap.add_argument("--schematic", default=os.path.join(ROOT, "build", "lvs", "xro.spice"))
    ap.add_argument("--no-lvs", action="store_true")
    ap.add_argument("--no-drc", action="store_true")
    a = ap.parse_args()
    os.makedirs(a.run, exist_ok=True)
    if not a.no_drc:
        print("magic_drc = %d" % magic_drc(a.gds, a.cell, a.run))
        print("klayout_drc = %d" % klayout_drc(a.gds, a.cell, a.run))
    if not a.no_lvs:
        print("lvs = %s" % lvs(a.gds, a.cell, a.run, a.schematic))


if __name__ == "__main__":
    main()
