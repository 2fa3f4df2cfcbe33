"""Deck assembly and ngspice runs for the project's own benches.

Sign-off benches take their model header from $SIGNOFF_HEADER and their leaf blocks from
$SIGNOFF_NETLIST. Block-development decks (benches/blocks/) and the sizing sweeps use
`write_header`, which writes the same kind of header from the kit under $PDK_ROOT for one of the
specification's three corners, so that a development run and a sign-off run see the same devices.
"""
from __future__ import annotations

import os
import re
import subprocess
import tempfile
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CIRCUITS = ROOT / "circuits"

# The specification's corners (lock/signoff/mdll.limits.toml): process, supply, temperature and the
# passives' direction.
CORNERS = {
    "tt": {"process": "tt", "vdd": 1.8, "temp": 27, "res": "typical", "cap": "typical"},
    "ss": {"process": "ss", "vdd": 1.71, "temp": 125, "res": "high", "cap": "high"},
    "ff": {"process": "ff", "vdd": 1.89, "temp": -40, "res": "low", "cap": "low"},
}

LEAVES = ["bias", "idac", "lpf", "ldo", "fdac", "refbuf", "mux", "dcell", "bank", "div8", "sel",
          "saff", "outbuf"]
PARENTS = ["xro", "bbpd", "mdll"]


WIRE_LOAD = re.compile(r"^\s*c(cw|w)_\S*\s", re.I)


def drop_wire_loads(text: str) -> tuple[str, int]:
    """A netlist's text without its estimated wire-load capacitors (element lines named Ccw_* or
    cw_*, the leaves' stand-ins for the layout's wires) and the number of lines dropped: the bare
    schematic of bench ring's --bare and the drawn cell's LVS schematic (layout/lvs_schematic.py)."""
    keep, n = [], 0
    for ln in text.splitlines():
        if WIRE_LOAD.match(ln):
            n += 1
            continue
        keep.append(ln)
    return "\n".join(keep) + "\n", n


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set: the kit's models cannot be found")
    path = Path(root) / "sky130A"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A kit under PDK_ROOT={root}")
    return path


def write_header(path: Path, corner: str = "tt", temp: float | None = None,
                 vdd: float | None = None) -> Path:
    """Write a model header for one corner (development decks only; sign-off supplies its own)."""
    if corner not in CORNERS:
        raise ValueError(f"unknown corner {corner!r}: the specification has {sorted(CORNERS)}")
    c = CORNERS[corner]
    comb = pdk_root() / "libs.tech" / "combined"
    res = {"typical": "nom", "high": "high", "low": "low"}[c["res"]]
    cap = {"typical": "nom", "high": "high", "low": "low"}[c["cap"]]
    rescap = f"res_{c['res']}__cap_{c['cap']}"
    lines = [
        f"* model header, corner {corner} (development deck; sign-off writes its own)",
        ".param MC_MM_SWITCH=0", ".param MC_PR_SWITCH=0", ".param corner_factor=1",
        ".param process_mc_factor=1", ".param mismatch_factor=1",
        f".include {comb}/continuous/parameters_fet_{c['process']}.spice",
        f".include {comb}/continuous/parameters_res_{res}.spice",
        f".include {comb}/continuous/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "bjt", "diodes", "resistors", "capacitors"):
        lines.append(f".include {comb}/continuous/models_{part}.spice")
    lines += [
        f".include {comb}/corners/{c['process']}.spice",
        f".include {comb}/corners/{c['process']}/specialized_cells.spice",
        f".include {comb}/rescap/{rescap}.spice",
        f".include {comb}/rescap/{rescap}__lin.spice",
        f".temp {c['temp'] if temp is None else temp}",
        f".param vdd={c['vdd'] if vdd is None else vdd}",
    ]
    for f in [ln.split()[1] for ln in lines if ln.startswith(".include")]:
        if not Path(f).is_file():
            raise RuntimeError(f"the kit has no {f}")
    path = Path(path)
    path.write_text("\n".join(lines) + "\n")
    return path


def std_cells(names: list[str]) -> str:
    """The SPICE subcircuits of the named sky130_fd_sc_hd cells, taken from the kit."""
    lib = pdk_root() / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    text = lib.read_text()
    out = []
    for name in names:
        m = re.search(rf"^\.subckt {re.escape(name)} .*?^\.ends", text, re.M | re.S)
        if not m:
            raise RuntimeError(f"the kit has no standard cell {name}")
        out.append(m.group(0))
    return "\n".join(out) + "\n"


def leaf_netlist(names: list[str] | None = None) -> str:
    """The project's own leaf blocks from circuits/ (development decks only)."""
    return "\n".join((CIRCUITS / f"{n}.spice").read_text() for n in (names or LEAVES))


class SimulationError(RuntimeError):
    pass


def run(deck: Path, cwd: Path, timeout_s: float | None = 1800) -> str:
    """Run ngspice in batch mode on one deck; raise SimulationError on any failure."""
    deck = Path(deck)
    log = Path(cwd) / (deck.stem + ".log")
    try:
        proc = subprocess.run(["ngspice", "-b", str(deck)], cwd=cwd, capture_output=True,
                              text=True, timeout=timeout_s)
    except subprocess.TimeoutExpired as exc:
        raise SimulationError(f"ngspice on {deck.name} ran past {timeout_s:.0f} s") from exc
    return _checked(proc.stdout + proc.stderr, proc.returncode, deck, log)


def run_timed(deck: Path, cwd: Path, timeout_s: float | None = 1800) -> tuple[str, float]:
    """`run`, and the CPU seconds (user + system) of its own ngspice process, read from that
    process's resource usage: decks that run side by side are each charged their own."""
    deck = Path(deck)
    log = Path(cwd) / (deck.stem + ".log")
    with tempfile.TemporaryFile() as out, tempfile.TemporaryFile() as err:
        proc = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=cwd, stdout=out, stderr=err)
        t_end = None if timeout_s is None else time.monotonic() + timeout_s
        while True:
            pid, status, use = os.wait4(proc.pid, 0 if t_end is None else os.WNOHANG)
            if pid:
                break
            if time.monotonic() > t_end:
                proc.kill()
                os.wait4(proc.pid, 0)
                proc.returncode = -9
                raise SimulationError(f"ngspice on {deck.name} ran past {timeout_s:.0f} s")
            time.sleep(0.5)
        proc.returncode = os.waitstatus_to_exitcode(status)
        out.seek(0)
        err.seek(0)
        text = out.read().decode(errors="replace") + err.read().decode(errors="replace")
    text = text.replace("\r\n", "\n").replace("\r", "\n")    # as `run`'s text mode reads it
    return _checked(text, proc.returncode, deck, log), use.ru_utime + use.ru_stime


def _checked(text: str, returncode: int, deck: Path, log: Path) -> str:
    """Write ngspice's output to its log and return it; SimulationError on a non-zero exit or an
    error line."""
    log.write_text(text)
    bad = [ln for ln in text.splitlines()
           if re.search(r"(?i)\berror\b|singular matrix|timestep too small|could not find", ln)
           and "no error" not in ln.lower()]
    if returncode != 0 or bad:
        raise SimulationError(f"ngspice failed on {deck.name} (exit {returncode}): "
                              + "; ".join(bad[:5]) + f"; log in {log}")
    return text
