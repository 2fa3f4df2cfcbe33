"""The loop datapath (rtl/dfilt.sv: acquisition blanking and gear, acc -> dsm2 -> therm) inside an ngspice deck via
d_cosim.

`build` compiles the RTL with Icarus Verilog into a run folder and returns the SPICE text of one
d_cosim instance with its bridges:

    clk, rst_n, early (analog, VDD swing) -> adc_bridge (one threshold) -> d_cosim (Icarus, vvp)
    d_cosim dac_t[13:0] -> dac_bridge -> sky130_fd_sc_hd__buf_2 -> T0..T13 (analog)
    d_cosim code[17:0]  -> dac_bridge -> code nodes (observation only, optional)

The IDAC inputs therefore see the edges and drive of a kit buffer on VDD/VSS, never an ideal
bridge. Tool facts this relies on (shared/known.md): d_cosim maps the module's ports in declaration
order, inputs then outputs, each bus MSB first; XSPICE bridges and d_cosim default to 1 ns delays,
so every delay here is set explicitly; adc_bridge gets one threshold (in_low = in_high) so that a
clock never passes through x and clocks twice. Nothing is printed by the Verilog side: the
accumulator trajectory goes to a file (`read_code`), never to ngspice's output.

Behaviour measured with benches/blocks/dcosim_smoke.py (tt, ss, ff):
- d_cosim gives the Verilog inputs their t = 0 levels without an event, so a low rst_n at t = 0
  does not fire the asynchronous reset: the registers stay x (the bridged outputs then sit at 0 V)
  until a rising clk edge arrives with rst_n low. A deck must hold rst_n low over at least one
  rising clk edge; the code steps from the third edge after rst_n rises (two-flop release).
  The outputs that the Verilog holds at t = 0 (a variable's initial value) reach the bridges at
  once (within d_cosim's delay), so the bench's top (tandemrail/sv/dfilt_start.sv) holds dac_t
  at the preset's level until the first clock edge: at 0 V the DAC's output net fell 5.6 mV in
  those 4 ns and every realigned deck began with that dip (docs/failures/79).
- REFCK (50 %) to the bridged code nodes takes about 28-36 ps, to T0..T13 after the kit buffers
  (5 fF each) about 100-135 ps; the spread is the adc_bridge's time-step quantisation.
- Once any XSPICE device is in a deck, ngspice forces trtol to 1 for the whole circuit ("Reducing
  trtol to 1 for xspice 'A' devices"); `set xtrtol=7` in .control keeps the default instead.
"""
from __future__ import annotations

import subprocess
from dataclasses import dataclass
from pathlib import Path

from tandemrail.spice import ROOT, std_cells

RTL = ROOT / "rtl"
RTL_FILES = ["mdll_pkg.sv", "acc.sv", "dsm2.sv", "therm.sv", "dfilt.sv"]
SV = Path(__file__).resolve().parent / "sv"
BENCH_FILES = ["dfilt_start.sv"]    # the bench's top: DAC at the preset before the first clock edge
TOP = "dfilt_start"
LEVEL_UNIT = 1024 * 16      # accumulator LSBs per DAC level (10 fraction bits + 4 dropped LSBs)


def preset_for_level(level: float) -> int:
    """The 18-bit accumulator preset that puts the modulator input at a DAC level (e.g. 7.25)."""
    code = int(round(level * LEVEL_UNIT))
    if not 0 <= code < 1 << 18:
        raise ValueError(f"level {level} is outside the 18-bit accumulator")
    return code


def compile_rtl(run_dir: Path, preset: int, k: int, name: str = "dfilt",
                log_file: Path | None = None) -> Path:
    """Compile rtl/{mdll_pkg,acc,dsm2,therm,dfilt}.sv under the bench's top
    tandemrail/sv/dfilt_start.sv (dfilt with its DAC outputs at the preset's level before the
    first rising clk edge) with iverilog into run_dir/<name>.vvp."""
    if not 0 <= preset < 1 << 18:
        raise ValueError(f"preset {preset} does not fit the 18-bit accumulator")
    if not 0 <= k < 1 << 6:
        raise ValueError(f"step K = {k} does not fit the accumulator's 6-bit step")
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-s", TOP, "-o", str(out),
           f"-P{TOP}.PRESET={preset}", f"-P{TOP}.K={k}"]
    if log_file is not None:
        # a quoted string macro; passed without a shell, so the quotes reach the preprocessor
        cmd.append(f'-DDFILT_LOG="{Path(log_file).resolve()}"')
    cmd += [str(RTL / f) for f in RTL_FILES] + [str(SV / f) for f in BENCH_FILES]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    if proc.returncode != 0 or not out.is_file():
        raise RuntimeError(f"iverilog failed (exit {proc.returncode}): {proc.stderr.strip()}")
    return out


def acq_constants() -> tuple[int, int, int]:
    """(ACQ_SHIFT, ACQ_FLIPS, ACQ_BLANK) of rtl/mdll_pkg.sv, the acquisition gear and its blanking
    that dfilt shares with mdll_ctrl."""
    import re
    text = (RTL / "mdll_pkg.sv").read_text()
    out = []
    for name in ("ACQ_SHIFT", "ACQ_FLIPS", "ACQ_BLANK"):
        m = re.search(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.M)
        if not m:
            raise RuntimeError(f"rtl/mdll_pkg.sv has no `localparam int {name} = <integer>;`")
        out.append(int(m.group(1)))
    return out[0], out[1], out[2]


def gear_steps(earlies: list[int], k: int, blank: int | None = None) -> list[int]:
    """The accumulator step that dfilt applies at each edge after its reset release, for the
    decisions `earlies` sampled at those edges: 0 at the first `blank` edges (ACQ_BLANK when None:
    the blanking, code held at the preset, the gear held as at the release), then K << gear, with
    the gear starting at ACQ_SHIFT and dropping by one after every ACQ_FLIPS reversals of early
    (the first compared with the decision before it, 0 at the release: the blanked decisions count as
    the previous one, as in rtl/seq.sv); the step is registered, so the step at edge j follows the gear
    before edge j - 1 (rtl/dfilt.sv). blank=0 gives the steps from the first edge that steps."""
    shift, per_gear, n_blank = acq_constants()
    if blank is not None:
        n_blank = int(blank)
    gear, flips, prev, k_reg = shift, 0, 0, k << shift
    out = []
    for j, e in enumerate(earlies):
        if j < n_blank:
            out.append(0)
            prev = e
            continue
        out.append(k_reg)
        k_reg = k << gear
        if gear and e != prev:
            if flips == per_gear - 1:
                gear, flips = gear - 1, 0
            else:
                flips += 1
        prev = e
    return out


@dataclass
class CosimBlock:
    spice: str            # instance text (bridges, d_cosim, kit buffers, kit cell subckts)
    vvp: Path             # compiled simulation
    log_file: Path | None  # per-edge trajectory written by the Verilog side

    @property
    def lines(self) -> list[str]:
        """The SPICE text as a list of lines."""
        return self.spice.splitlines()

    def read_trace(self, run_dir: Path | None = None) -> tuple[list[float], list[int], list[int]]:
        """(times, codes, earlies), one entry per rising clk edge, including those before the
        code is defined (code -1): the edge's time (s), the code before the edge and the early
        sampled at it (see `read_code`). run_dir is accepted for callers that pass it; the log
        file's own path is used."""
        if self.log_file is None:
            raise RuntimeError("built with log=False: no trajectory was written")
        edges = read_code(self.log_file)
        return [e.time for e in edges], [e.code for e in edges], [e.early for e in edges]


def build(run_dir: Path, preset: int, k: int, *, clk: str = "REFCK", early: str = "EARLY",
          rst_n: str = "RSTB", vdd: str = "VDD", vss: str = "VSS",
          t_nodes: list[str] | None = None, code_nodes: list[str] | None = None,
          prefix: str = "dlf", vdd_level: float = 1.8, threshold: float | None = None,
          cosim_delay: float = 10e-12, bridge_delay: float = 1e-12, edge: float = 20e-12,
          log: bool = True, include_cells: bool = True,
          outs: list[str] | None = None) -> CosimBlock:
    """Compile the loop filter and return the SPICE text of its d_cosim instance and bridges.

    clk, early, rst_n: analog nodes at VDD swing (rst_n low = reset).
    t_nodes: the 14 analog outputs T0..T13 (after the kit buffers), index i = dac_t[i].
    code_nodes: optional 18 analog nodes code[0]..code[17] (index i = bit i, 0 V / vdd_level),
    straight from dac_bridges, for observation only.
    vdd_level: dac_bridge high level (the corner's VDD); threshold: adc_bridge threshold
    (default vdd_level / 2). cosim_delay: d_cosim output delay after an input event.
    log: have the Verilog side write its per-edge trajectory to run_dir/<prefix>_code.txt.
    include_cells: append the kit buffer subckt (set False if the deck already has it).
    outs: another name for t_nodes.
    """
    run_dir = Path(run_dir).resolve()
    if outs is not None and t_nodes is not None and list(outs) != list(t_nodes):
        raise ValueError("give t_nodes or outs, not two different lists")
    t_nodes = list(t_nodes or outs or [f"T{i}" for i in range(14)])
    if len(t_nodes) != 14:
        raise ValueError("t_nodes needs 14 names, T0..T13")
    if code_nodes is not None and len(code_nodes) != 18:
        raise ValueError("code_nodes needs 18 names, code[0]..code[17]")
    log_file = run_dir / f"{prefix}_code.txt" if log else None
    if log_file is not None and log_file.exists():
        log_file.unlink()
    vvp = compile_rtl(run_dir, preset, k, name=prefix, log_file=log_file)
    th = vdd_level / 2 if threshold is None else threshold
    p = prefix
    # digital (event) node names
    d_in = [f"{p}_clk_d", f"{p}_rstn_d", f"{p}_early_d"]
    d_t = [f"{p}_t{i}_d" for i in range(14)]
    d_code = [f"{p}_c{i}_d" for i in range(18)]
    a_t = [f"{p}_t{i}_a" for i in range(14)]
    msb_first = lambda names: " ".join(reversed(names))  # noqa: E731
    lines = [
        f"* digital loop filter (rtl/dfilt.sv) by d_cosim + Icarus, PRESET={preset} K={k}",
        f"a{p}_in [{clk} {rst_n} {early}] [{' '.join(d_in)}] {p}_adc",
        f".model {p}_adc adc_bridge in_low={th:.4g} in_high={th:.4g} "
        f"rise_delay={bridge_delay:.4g} fall_delay={bridge_delay:.4g}",
        # ports in declaration order: clk rst_n early | dac_t[13:0] code[17:0], buses MSB first
        f"a{p}_core [{' '.join(d_in)}] [{msb_first(d_t)} {msb_first(d_code)}] {p}_cosim",
        f'.model {p}_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={cosim_delay:.4g}',
        f"a{p}_out [{' '.join(d_t)}] [{' '.join(a_t)}] {p}_dac",
        f".model {p}_dac dac_bridge out_low=0 out_high={vdd_level:.4g} out_undef={vdd_level / 2:.4g} "
        f"t_rise={edge:.4g} t_fall={edge:.4g}",
    ]
    for i in range(14):
        lines.append(f"x{p}_buf{i} {a_t[i]} {vss} {vss} {vdd} {vdd} {t_nodes[i]} "
                     "sky130_fd_sc_hd__buf_2")
    if code_nodes is not None:
        lines.append(f"a{p}_code [{' '.join(d_code)}] [{' '.join(code_nodes)}] {p}_dac")
    text = "\n".join(lines) + "\n"
    if include_cells:
        text += std_cells(["sky130_fd_sc_hd__buf_2"])
    return CosimBlock(spice=text, vvp=vvp, log_file=log_file)


@dataclass
class Edge:
    time: float    # s, the rising clk edge
    code: int      # accumulator before this edge (the value the previous edge produced)
    level: int     # modulator level (dac_t count) before this edge
    early: int     # early as sampled at this edge (-1 if x/z)


class TraceError(ValueError):
    """A trajectory file that cannot be read completely (truncated, garbled or empty)."""


_UNKNOWN = {"x", "X", "z", "Z"}


def read_code(log_file: Path) -> list[Edge]:
    """The accumulator code trajectory, one entry per rising reference edge, from the log file that
    `build(..., log=True)` has the Verilog side write ("time_ns code level early" a line). A value
    that was x or z (before reset) reads as -1; anything else must be a whole line of four fields:
    a line of another length, a field that is not a number, a time that does not increase, a last
    line without its line end (a truncated write) or an empty file raise TraceError."""
    path = Path(log_file)
    try:
        text = path.read_text()
    except OSError as exc:
        raise TraceError(f"{path}: cannot be read ({exc.strerror})") from None
    if not text.strip():
        raise TraceError(f"{path}: empty: the logic logged no clock edge")
    if not text.endswith("\n"):
        raise TraceError(f"{path}: the last line has no line end: a truncated write")

    def num(tok: str, k: int) -> int:
        if tok in _UNKNOWN:
            return -1
        try:
            return int(tok)
        except ValueError:
            raise TraceError(f"{path}: line {k}: {tok!r} is not a number") from None
    out = []
    for k, ln in enumerate(text.splitlines(), 1):
        tok = ln.split()
        if len(tok) != 4:
            raise TraceError(f"{path}: line {k} has {len(tok)} fields, not 4: {ln[:60]!r}")
        try:
            t = float(tok[0]) * 1e-9
        except ValueError:
            raise TraceError(f"{path}: line {k}: time {tok[0]!r} is not a number") from None
        if out and t <= out[-1].time:
            raise TraceError(f"{path}: line {k}: time {tok[0]} ns does not increase")
        out.append(Edge(t, num(tok[1], k), num(tok[2], k), num(tok[3], k)))
    return out


def code_from_nodes(bits, threshold: float = 0.9) -> list[int]:
    """Accumulator codes from the 18 bridged code nodes (build(..., code_nodes=...)).

    bits: 18 sequences, code[0]..code[17], of node voltages sampled at the same instants (mid-cycle,
    away from the bridges' edges); a bit is 1 above `threshold` (half the dac_bridge high level).
    Returns one integer per instant."""
    import numpy as np
    b = np.asarray(bits, dtype=float)
    if b.ndim != 2 or b.shape[0] != 18:
        raise ValueError("need 18 code bits, each a sequence of samples")
    weights = (1 << np.arange(18, dtype=np.int64)).reshape(18, 1)
    return [int(v) for v in ((b > threshold).astype(np.int64) * weights).sum(axis=0)]
