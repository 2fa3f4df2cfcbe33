"""Deck pieces shared by every bench of the MDLL (loop, osc, detector, reg, model).

Each function returns SPICE lines (a list of str) for one piece of a bench deck, following the
blocks page's bench conditions:

- `supplies`: VDD from its source through 1 ohm (the analog blocks, so that its current is their
  power), and a separate 1.8 V rail VDDL, also through 1 ohm, for the bench's kit cells (the REF
  driver, the DIVOUT load, the bridges' buffers).
- `driven`: a digital input of the IP (B0..B3, T0..T13, F0..F6, MODE, LDOEN, BIASEN, RSTB) held or
  stepped as a register would drive it: through a series resistance of a kit buffer's size
  (SOURCE_OHMS) with edges of EDGE_S or slower. No IP pin sees a bare source.
- `fine_inputs`: the fine current DAC's code F0..F6 (F6 the MSB) held through `driven`, by default
  at FINE_ZERO, the fine path's zero, as every bench that does not run the loop's logic holds it.
- `ref_source`: REF from an ideal pulse through a sky130_fd_sc_hd__clkbuf_2 on VDDL.
- `loads`: OUT into 0.3 pF, DIVOUT into a sky130_fd_sc_hd__clkbuf_4.
- `deck`: a whole deck around a body and a .control block, with the simulator settings that every
  transient bench uses (one thread, binary raw, xtrtol 7 where XSPICE devices are present).

Models come from $SIGNOFF_HEADER and leaf blocks from $SIGNOFF_NETLIST (signoff's), the parents
(xro, bbpd, mdll) from circuits/ (`parents_text`), kit cells from the kit (`spice.std_cells`).
"""
from __future__ import annotations

import re
from pathlib import Path

from tandemrail import spice

KIT_CELLS = ["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__clkbuf_4", "sky130_fd_sc_hd__buf_2"]

# A sky130_fd_sc_hd__buf_2 pulls its output with about 1 to 2 kohm (tt, 1.8 V); a bench source
# on an IP pin goes through the middle of that range, with edges no faster than a buffer's.
SOURCE_OHMS = 1500.0
EDGE_S = 100e-12

# The fine path's zero code (tandemrail.model.FinePath.MID): fdac's F0..F6 at 64, F6 high.
FINE_ZERO = 64
FINE_BITS = 7


class DeckError(RuntimeError):
    """A deck piece was asked for something it cannot build (a missing subcircuit, a bad value)."""


def parents_text(folder: Path | None = None) -> str:
    """The parents (xro, bbpd, mdll) as one text, from circuits/ or a development folder."""
    folder = Path(folder) if folder else spice.CIRCUITS
    return "\n".join((folder / f"{p}.spice").read_text() for p in spice.PARENTS)


def subckt_body(netlist_text: str, name: str) -> list[str]:
    """The lines of one subcircuit (continuation lines joined)."""
    m = re.search(rf"^\.subckt\s+{name}\s.*?^\.ends", netlist_text, re.M | re.S | re.I)
    if not m:
        raise DeckError(f"the netlist has no subcircuit {name}")
    text = re.sub(r"\n\+", " ", m.group(0))
    return text.splitlines()


def internal_nodes(netlist_text: str, name: str) -> list[str]:
    """Nets of a leaf subcircuit that are not its ports (for .save and .ic)."""
    lines = subckt_body(netlist_text, name)
    ports = {p.lower() for p in lines[0].split()[2:] if "=" not in p}
    nodes: set[str] = set()
    for ln in lines[1:]:
        tok = ln.split()
        if not tok or tok[0].startswith(("*", ".")):
            continue
        kind = tok[0][0].lower()
        plain = [t for t in tok[1:] if "=" not in t]
        if kind == "x":
            nets = plain[:-1]
        elif kind in "rcl":
            nets = plain[:2]
        elif kind == "m":
            nets = plain[:4]
        else:
            continue
        nodes.update(n.lower() for n in nets)
    nodes -= ports
    nodes -= {"0", "gnd"}
    return sorted(n for n in nodes if "#" not in n)


def supplies(vdd: float) -> list[str]:
    """VDD (analog blocks) and VDDL (the bench's kit cells), each from its source through 1 ohm."""
    return [
        f"vsup vsrc 0 dc {vdd}",
        "rsup vsrc VDD 1",
        f"vlog vlsrc 0 dc {vdd}",
        "rlog vlsrc VDDL 1",
    ]


def _pwl_edges_ok(value: str) -> bool:
    """True when every change of a PWL takes EDGE_S or longer."""
    nums = [float(x) for x in re.findall(r"[-+0-9.eE]+", value[value.index("(") + 1:-1])]
    if len(nums) % 2:
        raise DeckError(f"a PWL with an odd number of values: {value}")
    pts = list(zip(nums[0::2], nums[1::2]))
    for (t0, v0), (t1, v1) in zip(pts, pts[1:]):
        if t1 < t0:
            raise DeckError(f"a PWL whose time goes back: {value}")
        if abs(v1 - v0) > 1e-9 and t1 - t0 < EDGE_S * (1 - 1e-6):
            return False
    return True


def driven(name: str, node: str, value: float | str) -> list[str]:
    """A digital input of the IP held or stepped by a bench source through SOURCE_OHMS.

    value: a DC level, or a "pwl(...)" whose every change takes EDGE_S or longer (a one-point PWL
    becomes a DC level)."""
    if isinstance(value, str):
        m = re.fullmatch(r"pwl\(0 ([-0-9.e+]+)\)", value)
        if m:
            value = float(m.group(1))
        elif not value.startswith("pwl("):
            raise DeckError(f"input {node}: a DC level or a PWL, not {value!r}")
        elif not _pwl_edges_ok(value):
            raise DeckError(f"input {node}: an edge faster than {EDGE_S * 1e12:.0f} ps: {value}")
    src = f"v_{name} n_{name}_src 0 " + (value if isinstance(value, str) else f"dc {value}")
    return [src, f"r_{name} n_{name}_src {node} {SOURCE_OHMS:g}"]


def schedule_pwl(schedule: list[tuple[float, int]], on, vdd: float, edge: float = EDGE_S) -> str:
    """PWL of one digital input for a schedule of (start time, code); on(code) says if it is 1."""
    if edge < EDGE_S:
        raise DeckError(f"edges of {edge * 1e12:.0f} ps are faster than a buffer's")
    pts = []
    prev = None
    for t, code in schedule:
        v = vdd if on(code) else 0.0
        if prev is None:
            pts.append((0.0, v))
        elif v != prev:
            pts.append((t, prev))
            pts.append((t + edge, v))
        prev = v
    return "pwl(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in pts) + ")"


def levels_pwl(schedule: list[tuple[float, int]], bit: int, vdd: float) -> str:
    """Thermometer bit `bit` of the DAC: on at every level above it."""
    return schedule_pwl(schedule, lambda level: level > bit, vdd)


def bands_pwl(schedule: list[tuple[float, int]], bit: int, vdd: float) -> str:
    """Binary bit `bit` of the band code."""
    return schedule_pwl(schedule, lambda band: (band >> bit) & 1, vdd)


def ref_source(vdd: float, fref_hz: float, t0: float = 2e-9, node: str = "REF") -> list[str]:
    """REF: an ideal pulse with 100 ps edges into the kit's clkbuf_2 on VDDL."""
    per = 1.0 / fref_hz
    edge = 100e-12
    return [
        f"vref refsrc 0 pulse(0 {vdd} {t0:.6g} {edge:.3g} {edge:.3g} {per / 2 - edge:.6g} {per:.6g})",
        f"xrefdrv refsrc 0 0 VDDL VDDL {node} sky130_fd_sc_hd__clkbuf_2",
    ]


def loads() -> list[str]:
    """OUT into 0.3 pF; DIVOUT into the core's clkbuf_4 (with 5 fF after it)."""
    return [
        "cout OUT 0 0.3p",
        "xdivload DIVOUT 0 0 VDDL VDDL divcore sky130_fd_sc_hd__clkbuf_4",
        "cdivcore divcore 0 5f",
    ]


def mdll_instance() -> str:
    t = " ".join(f"T{i}" for i in range(14))
    f = " ".join(f"F{k}" for k in range(FINE_BITS))
    return (f"xmdll VDD 0 REF OUT DIVOUT REFCK EARLY {t} B0 B1 B2 B3 MODE LDOEN BIASEN RSTB {f} "
            "mdll")


def fine_inputs(vdd: float, code: int = FINE_ZERO, prefix: str = "f") -> list[str]:
    """F0..F6, the fine current DAC's code (F6 the MSB), held at `code` through `driven`."""
    if not 0 <= code < 2 ** FINE_BITS:
        raise DeckError(f"fine code {code} is outside 0..{2 ** FINE_BITS - 1}")
    out: list[str] = []
    for k in range(FINE_BITS):
        out += driven(f"{prefix}{k}", f"F{k}", vdd if (code >> k) & 1 else 0.0)
    return out


def static_inputs(vdd: float, band: int | str, level: int | None, mode: int = 0,
                  ldoen: float | str | None = None, biasen: float | str | None = None,
                  rstb: float | str | None = None, fine: int | None = FINE_ZERO) -> list[str]:
    """Every digital input of mdll held through SOURCE_OHMS: the band code (an int, or per-bit
    PWL strings are built by the caller), the DAC level as a thermometer code (None: the caller
    drives T0..T13 itself), MODE, the enables and reset (default: on) and the fine code F0..F6
    (default FINE_ZERO; None: the caller drives F0..F6 itself)."""
    out = driven("mode", "MODE", vdd if mode else 0.0)
    out += driven("rstb", "RSTB", vdd if rstb is None else rstb)
    out += driven("ldoen", "LDOEN", vdd if ldoen is None else ldoen)
    out += driven("biasen", "BIASEN", vdd if biasen is None else biasen)
    if isinstance(band, int):
        for k in range(4):
            out += driven(f"b{k}", f"B{k}", vdd if (band >> k) & 1 else 0.0)
    if level is not None:
        for i in range(14):
            out += driven(f"t{i}", f"T{i}", vdd if level > i else 0.0)
    if fine is not None:
        out += fine_inputs(vdd, fine)
    return out


def ring_kick() -> list[str]:
    """A differential start for the ring in the whole mdll: FB high / low, so that it cannot sit
    at its metastable point."""
    return [".ic v(xmdll.fbp)=0 v(xmdll.fbn)=1.0"]


def deck(title: str, includes: list[Path | str], body: list[str], control: list[str],
         klu: bool = True, xspice: bool = True) -> str:
    """A whole deck: title, includes (header first), body, options and a .control block.

    klu: KLU gives the same waveforms as Sparse to about 1 ps of phase over 100 ns of the ring and
    runs some 12-25 % faster; it breaks .noise, so a deck with .noise passes klu=False.
    xspice: `set xtrtol=7`, so that an XSPICE device (bridges, d_cosim) does not cut trtol to 1
    for the whole circuit."""
    parts = [f"* {title}"]
    parts += [f".include {p}" for p in includes]
    parts += body
    if klu:
        parts.append(".options klu")
    parts += [".control", "set num_threads=1", "set filetype=binary"]
    if xspice:
        parts.append("set xtrtol=7")
    parts += [*control, ".endc", ".end"]
    return "\n".join(parts) + "\n"


def stop_time(t_stop: float) -> str:
    """A transient's stop time (s) as a deck's `tran` line writes it (6 significant digits): the
    time that its raw file's time vector must reach, float() of this text
    (tandemrail.rawfile.check_stop)."""
    return f"{t_stop:.6g}"


def prepare(run_dir: Path, parents_dir: Path | None = None) -> tuple[Path, Path]:
    """Write the kit cells and the parents into a run folder; return their two paths."""
    run_dir = Path(run_dir)
    run_dir.mkdir(parents=True, exist_ok=True)
    kc = run_dir / "kitcells.spice"
    kc.write_text(spice.std_cells(KIT_CELLS))
    pa = run_dir / "parents.spice"
    pa.write_text(parents_text(parents_dir))
    return kc, pa
