"""The product's controller rtl/mdll_ctrl.sv inside an ngspice deck via d_cosim.

`build` compiles mdll_ctrl (the file list of benches/rtl.py) with Icarus Verilog into a run folder,
under the bench's top tandemrail/sv/ctrl_start.sv, and returns the SPICE text of one d_cosim
instance with its bridges:

    clk, rst_n, early, div (analog, VDD swing)  -> adc_bridge (one threshold) -> d_cosim (Icarus)
    reg_we, reg_addr[3:0], reg_wdata[15:0]      <- held at 0 (the deck's ground through the bridge)
    d_cosim dac_t[13:0] -> dac_bridge -> sky130_fd_sc_hd__buf_2 -> T0..T13 (analog)
    d_cosim fine[6:0]   -> dac_bridge -> sky130_fd_sc_hd__buf_2 -> F0..F6 (analog, when given;
                           else observation nodes)
    d_cosim band, mode, ldo_en, bias_en, div_rstb, lock, lol, cal_fail, reg_rdata
                        -> dac_bridge -> observation nodes <prefix>_<name> (nothing else on them)

The controller runs with the start-up bypass and the band, K and preset overrides from its
parameters (`ctrl_params`): from its reset release it goes straight to S_ACQ (bias wait, soft
start, band search and gain trim skipped), loads the preset, blanks for ACQ_BLANK edges and then
steps at K << gear, down to K, with the lock watch of the product: the loop datapath of the
product, with the calibration that this bench makes by simulation in its place. Latency: early
sampled at edge n changes the code at edge n, the modulator's input at n + 1 and the DAC level and
the fine code at n + 2 (tandemrail.model.LoopLogic).

The IDAC inputs therefore see the edges and drive of a kit buffer on VDD/VSS, never an ideal
bridge. Tool facts this relies on (shared/known.md): d_cosim maps the module's ports in declaration
order, inputs then outputs, each bus MSB first; XSPICE bridges and d_cosim default to 1 ns delays,
so every delay here is set explicitly; adc_bridge gets one threshold (in_low = in_high) so that a
clock never passes through x and clocks twice. Nothing is printed by the Verilog side: the
per-edge log (MDLL_CTRL_LOG, "time_ns code level early fine gear state") goes to a file
(`read_code`), never to ngspice's output.

Behaviour measured with benches/blocks/dcosim_smoke.py (tt, ss, ff):
- d_cosim gives the Verilog inputs their t = 0 levels without an event, so a low rst_n at t = 0
  does not fire the asynchronous reset: the registers stay x (the bridged outputs then sit at 0 V)
  until a rising clk edge arrives with rst_n low. A deck must hold rst_n low over at least one
  rising clk edge. The outputs that the Verilog holds at t = 0 (a variable's initial value) reach
  the bridges at once (within d_cosim's delay), so the bench's top holds dac_t at the reset level
  and fine at 64 until the first clock edge: at 0 V the DAC's output net fell 5.6 mV in those
  4 ns and every realigned deck began with that dip (docs/failures/79). From the first edge
  until mdll_ctrl's modulator takes its first step (two edges after rst_n's release, when its
  reset synchroniser lets go) the top drives dac_t from a first-order modulator of the preset,
  where mdll_ctrl holds the preset's whole level, so that the DAC's mean is the preset's level
  from the start (docs/failures/85).
- REFCK (50 %) to T0..T13 after the kit buffers (5 fF each) takes about 100-135 ps; the spread
  is the adc_bridge's time-step quantisation.
- Once any XSPICE device is in a deck, ngspice forces trtol to 1 for the whole circuit ("Reducing
  trtol to 1 for xspice 'A' devices"); `set xtrtol=7` in .control keeps the default instead.
"""
from __future__ import annotations

import re
import subprocess
from dataclasses import dataclass
from pathlib import Path

from tandemrail.spice import ROOT, std_cells

RTL = ROOT / "rtl"
# mdll_ctrl's files (benches/rtl.py's LOGIC, the order Icarus needs: the package first)
RTL_FILES = ["mdll_pkg.sv", "acc.sv", "dsm2.sv", "therm.sv", "udiv.sv", "fcount.sv",
             "bandsearch.sv", "gaintrim.sv", "lockdet.sv", "seq.sv", "regs.sv", "fine.sv",
             "mdll_ctrl.sv"]
SV = Path(__file__).resolve().parent / "sv"
BENCH_FILES = ["ctrl_start.sv"]     # the bench's top: the DAC at its reset level before the first
TOP = "mdll_ctrl_start"             # clock edge, then at the preset's mean until the controller's
                                    # modulator runs (docs/failures/79, 85)
LEVEL_UNIT = 1024 * 16      # accumulator LSBs per DAC level (10 fraction bits + 4 dropped LSBs)
FINE_BITS = 7
FINE_MID = 64               # the fine DAC's zero
# observation outputs in declaration order after dac_t: (name, width)
OBS_PORTS = [("band", 4), ("mode", 1), ("ldo_en", 1), ("bias_en", 1), ("div_rstb", 1),
             ("lock", 1), ("lol", 1), ("cal_fail", 1), ("reg_rdata", 16)]
STATES = {"S_BIAS": 0, "S_SOFT": 1, "S_BAND": 2, "S_TRIM": 3, "S_ACQ": 4, "S_TRACK": 5,
          "S_FAIL": 6}


def preset_for_level(level: float) -> int:
    """The 18-bit accumulator preset that puts the modulator input at a DAC level (e.g. 7.25)."""
    code = int(round(level * LEVEL_UNIT))
    if not 0 <= code < 1 << 18:
        raise ValueError(f"level {level} is outside the 18-bit accumulator")
    return code


def ctrl_params(preset: int, k: int, band: int, fine: dict | None = None) -> dict[str, int]:
    """mdll_ctrl's parameters for the transistor loop: the start-up bypass, the band, K and
    preset overrides on, the calibration's values in them; the fine path's fields (en, s1, s2,
    gain) from `fine`, else the product's reset (mdll_pkg). Raises ValueError outside the
    register fields' ranges."""
    if not 0 <= preset < 1 << 18:
        raise ValueError(f"preset {preset} does not fit the 18-bit accumulator")
    kw = pkg_int("KW")
    if not 0 <= k < 1 << kw:
        raise ValueError(f"step K = {k} does not fit K_OVR's {kw} bits")
    if not 0 <= band < 16:
        raise ValueError(f"band {band} is not one of 0..15")
    out = {"BYPASS": 1, "BAND_OVR_EN": 1, "BAND_OVR": int(band), "K_OVR_EN": 1, "K_OVR": int(k),
           "PRESET_OVR_EN": 1, "PRESET_OVR": int(preset)}
    names = {"en": ("FINE_EN", 0, 1), "s1": ("FINE_S1", 0, 7), "s2": ("FINE_S2", 0, 7),
             "gain": ("FINE_GAIN", 0, 255)}
    for key, val in (fine or {}).items():
        if key not in names:
            raise ValueError(f"fine path field {key!r} is not one of {sorted(names)}")
        name, lo, hi = names[key]
        if not lo <= int(val) <= hi:
            raise ValueError(f"fine path {key} = {val} is outside {lo}..{hi}")
        out[name] = int(val)
    return out


def compile_rtl(run_dir: Path, params: dict[str, int], name: str = "ctrl",
                log_file: Path | None = None) -> Path:
    """Compile mdll_ctrl under the bench's top with iverilog into run_dir/<name>.vvp, with
    `params` (`ctrl_params`) as its parameters and, with log_file, the per-edge log on."""
    run_dir = Path(run_dir).resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    out = run_dir / f"{name}.vvp"
    cmd = ["iverilog", "-g2012", "-s", TOP, "-o", str(out)]
    cmd += [f"-P{TOP}.{k}={int(v)}" for k, v in params.items()]
    if log_file is not None:
        # a quoted string macro; passed without a shell, so the quotes reach the preprocessor
        cmd.append(f'-DMDLL_CTRL_LOG="{Path(log_file).resolve()}"')
    cmd += [str(RTL / f) for f in RTL_FILES] + [str(SV / f) for f in BENCH_FILES]
    proc = subprocess.run(cmd, capture_output=True, text=True, timeout=120)
    if proc.returncode != 0 or not out.is_file():
        raise RuntimeError(f"iverilog failed (exit {proc.returncode}): {proc.stderr.strip()}")
    return out


def pkg_int(name: str) -> int:
    """The constant `localparam int NAME = <integer>;` of rtl/mdll_pkg.sv; RuntimeError when the
    package lacks it."""
    text = (RTL / "mdll_pkg.sv").read_text()
    m = re.search(rf"^\s*localparam\s+int\s+{name}\s*=\s*(\d+)\s*;", text, re.M)
    if not m:
        raise RuntimeError(f"rtl/mdll_pkg.sv has no `localparam int {name} = <integer>;`")
    return int(m.group(1))


def acq_constants() -> tuple[int, int, int]:
    """(ACQ_SHIFT, ACQ_FLIPS, ACQ_BLANK) of rtl/mdll_pkg.sv: the acquisition gear and its
    blanking (rtl/seq.sv's S_ACQ)."""
    return pkg_int("ACQ_SHIFT"), pkg_int("ACQ_FLIPS"), pkg_int("ACQ_BLANK")


def gear_steps(earlies: list[int], k: int, blank: int | None = None,
               run: int | None = None) -> list[int]:
    """The accumulator step that the loop datapath applies at each edge from the preset's load
    (rtl/seq.sv's S_ACQ and S_TRACK with rtl/lockdet.sv's run rule, as
    tandemrail.model.LoopLogic), for the decisions `earlies` sampled at those edges: 0 at the
    first `blank` edges (ACQ_BLANK when None: the blanking, code held at the preset, the gear
    held), then K << gear, with the gear starting at ACQ_SHIFT and dropping by one after every
    ACQ_FLIPS reversals of early (the first compared with the decision before it, 0 at the load:
    the blanked decisions count as the previous one); at an edge with the gear at 0 the sequencer
    goes to S_TRACK and the lock watch opens; there `run` (LOL_RUN_CYCLES when None) equal
    decisions in a row, the first being the one before the watch opened, give lockdet's run pulse
    at the next edge and the sequencer's re-entry into S_ACQ at the one after (the gear back at
    ACQ_SHIFT, the flips at 0, the watch closed; no load, no blanking). The step is registered, so
    the step at edge j follows the gear before edge j - 1. blank=0 gives the steps from the first
    edge that steps."""
    shift, per_gear, n_blank = acq_constants()
    n_run = pkg_int("LOL_RUN_CYCLES") if run is None else int(run)
    if blank is not None:
        n_blank = int(blank)
    gear, flips, prev, k_reg = shift, 0, 0, k << shift
    tracking = watch = pulse = False
    count = 1                              # lockdet's run count (1 while the watch is closed)
    out = []
    for j, e in enumerate(earlies):
        if j < n_blank:
            out.append(0)
            if j == n_blank - 1 and gear == 0:     # only with ACQ_SHIFT = 0
                tracking = watch = True
            prev = e
            continue
        out.append(k_reg)
        k_reg = k << gear
        fire = watch and count >= n_run
        if not watch or fire or e != prev:
            next_count = 1
        else:
            next_count = min(count + 1, n_run)
        if tracking:
            if pulse:
                tracking = watch = False
                gear, flips = shift, 0
        elif gear == 0:
            tracking = watch = True
        elif e != prev:
            if flips == per_gear - 1:
                gear, flips = gear - 1, 0
            else:
                flips += 1
        count, pulse, prev = next_count, fire, e
    return out


@dataclass
class CosimBlock:
    spice: str            # instance text (bridges, d_cosim, kit buffers, kit cell subckts)
    vvp: Path             # compiled simulation
    log_file: Path | None  # per-edge log written by the Verilog side
    params: dict          # mdll_ctrl's parameters
    obs: dict             # observation name -> analog node names (MSB last: index i = bit i)

    @property
    def lines(self) -> list[str]:
        """The SPICE text as a list of lines."""
        return self.spice.splitlines()

    def read_log(self) -> list["Edge"]:
        """Every logged rising clk edge (`read_code`)."""
        if self.log_file is None:
            raise RuntimeError("built with log=False: no trajectory was written")
        return read_code(self.log_file)

    def read_trace(self, run_dir: Path | None = None) -> tuple[list[float], list[int], list[int]]:
        """(times, codes, earlies), one entry per rising clk edge, including those before the
        code is defined (code -1): the edge's time (s), the code before the edge and the early
        sampled at it (see `read_code`). run_dir is accepted for callers that pass it; the log
        file's own path is used."""
        edges = self.read_log()
        return [e.time for e in edges], [e.code for e in edges], [e.early for e in edges]


def build(run_dir: Path, preset: int, k: int, band: int, *, clk: str = "REFCK",
          early: str = "EARLY", rst_n: str = "RSTB", div: str | None = None, vdd: str = "VDD",
          vss: str = "VSS", t_nodes: list[str] | None = None, f_nodes: list[str] | None = None,
          fine: dict | None = None, prefix: str = "dlf", vdd_level: float = 1.8,
          threshold: float | None = None, cosim_delay: float = 10e-12,
          bridge_delay: float = 1e-12, edge: float = 20e-12, log: bool = True,
          include_cells: bool = True, outs: list[str] | None = None) -> CosimBlock:
    """Compile mdll_ctrl with the transistor loop's parameters (`ctrl_params`: bypass, band, K,
    preset) and return the SPICE text of its d_cosim instance and bridges.

    clk, early, rst_n, div: analog nodes at VDD swing (rst_n low = reset); div None ties the
    controller's DIV input low (a deck without the divider's output). reg_we, reg_addr and
    reg_wdata are held at 0 (no register write).
    t_nodes: the 14 analog outputs T0..T13 (after the kit buffers), index i = dac_t[i].
    f_nodes: the 7 analog outputs F0..F6 (after kit buffers), index i = fine[i]; None puts the
    fine code on observation nodes <prefix>_fine0..6 instead (a mdll without the fine DAC).
    Every other output goes to observation nodes <prefix>_<port><bit> (CosimBlock.obs).
    vdd_level: dac_bridge high level (the corner's VDD); threshold: adc_bridge threshold
    (default vdd_level / 2). cosim_delay: d_cosim output delay after an input event.
    log: have the Verilog side write its per-edge log to run_dir/<prefix>_code.txt.
    include_cells: append the kit buffer subckt (set False if the deck already has it).
    outs: another name for t_nodes.
    """
    run_dir = Path(run_dir).resolve()
    if outs is not None and t_nodes is not None and list(outs) != list(t_nodes):
        raise ValueError("give t_nodes or outs, not two different lists")
    t_nodes = list(t_nodes or outs or [f"T{i}" for i in range(14)])
    if len(t_nodes) != 14:
        raise ValueError("t_nodes needs 14 names, T0..T13")
    if f_nodes is not None and len(f_nodes) != FINE_BITS:
        raise ValueError("f_nodes needs 7 names, F0..F6")
    params = ctrl_params(preset, k, band, fine)
    log_file = run_dir / f"{prefix}_code.txt" if log else None
    if log_file is not None and log_file.exists():
        log_file.unlink()
    vvp = compile_rtl(run_dir, params, name=prefix, log_file=log_file)
    th = vdd_level / 2 if threshold is None else threshold
    p = prefix
    msb_first = lambda names: " ".join(reversed(names))  # noqa: E731
    # digital (event) node names; inputs in declaration order: clk rst_n early div reg_we
    # reg_addr[3:0] reg_wdata[15:0]
    d_in = [f"{p}_clk_d", f"{p}_rstn_d", f"{p}_early_d", f"{p}_div_d"]
    d_zero = f"{p}_zero_d"
    a_in = [clk, rst_n, early, div if div is not None else "0"]
    d_reg = [d_zero] * (1 + 4 + 16)
    d_t = [f"{p}_t{i}_d" for i in range(14)]
    a_t = [f"{p}_t{i}_a" for i in range(14)]
    d_f = [f"{p}_f{i}_d" for i in range(FINE_BITS)]
    obs = {}
    d_obs = []
    for name, width in OBS_PORTS:
        bits = [f"{p}_{name}{i}" for i in range(width)] if width > 1 else [f"{p}_{name}"]
        obs[name] = bits
        d_obs.append([b + "_d" for b in bits])
    if f_nodes is None:
        obs["fine"] = [f"{p}_fine{i}" for i in range(FINE_BITS)]
    outs_d = msb_first(d_t) + " " + " ".join(msb_first(b) for b in d_obs) + " " + msb_first(d_f)
    dac = (f"dac_bridge out_low=0 out_high={vdd_level:.4g} out_undef={vdd_level / 2:.4g} "
           f"t_rise={edge:.4g} t_fall={edge:.4g}")
    lines = [
        f"* mdll_ctrl (rtl/mdll_ctrl.sv) by d_cosim + Icarus under tandemrail/sv/ctrl_start.sv: "
        + " ".join(f"{k}={v}" for k, v in params.items())
        + ("" if div is not None else "; DIV tied low (no divider output in this deck)"),
        f"a{p}_in [{' '.join(a_in)} 0] [{' '.join(d_in)} {d_zero}] {p}_adc",
        f".model {p}_adc adc_bridge in_low={th:.4g} in_high={th:.4g} "
        f"rise_delay={bridge_delay:.4g} fall_delay={bridge_delay:.4g}",
        # ports in declaration order, buses MSB first: clk rst_n early div reg_we reg_addr
        # reg_wdata | dac_t band mode ldo_en bias_en div_rstb lock lol cal_fail reg_rdata fine
        f"a{p}_core [{' '.join(d_in)} {' '.join(d_reg)}] [{outs_d}] {p}_cosim",
        f'.model {p}_cosim d_cosim simulation="ivlng" sim_args=["{vvp}"] delay={cosim_delay:.4g}',
        f"a{p}_out [{' '.join(d_t)}] [{' '.join(a_t)}] {p}_dac",
        f".model {p}_dac {dac}",
    ]
    for i in range(14):
        lines.append(f"x{p}_buf{i} {a_t[i]} {vss} {vss} {vdd} {vdd} {t_nodes[i]} "
                     "sky130_fd_sc_hd__buf_2")
    if f_nodes is not None:
        a_f = [f"{p}_f{i}_a" for i in range(FINE_BITS)]
        lines.append(f"a{p}_fout [{' '.join(d_f)}] [{' '.join(a_f)}] {p}_dac")
        for i in range(FINE_BITS):
            lines.append(f"x{p}_fbuf{i} {a_f[i]} {vss} {vss} {vdd} {vdd} {f_nodes[i]} "
                         "sky130_fd_sc_hd__buf_2")
    else:
        lines.append(f"a{p}_fobs [{' '.join(d_f)}] [{' '.join(obs['fine'])}] {p}_dac")
    obs_d = [b for bits in d_obs for b in bits]
    obs_a = [b for name, _ in OBS_PORTS for b in obs[name]]
    lines.append(f"a{p}_obs [{' '.join(obs_d)}] [{' '.join(obs_a)}] {p}_dac")
    text = "\n".join(lines) + "\n"
    if include_cells:
        text += std_cells(["sky130_fd_sc_hd__buf_2"])
    return CosimBlock(spice=text, vvp=vvp, log_file=log_file, params=params, obs=obs)


@dataclass
class Edge:
    time: float    # s, the rising clk edge
    code: int      # accumulator before this edge (the value the previous edge produced)
    level: int     # modulator level (dac_t count) before this edge
    early: int     # early as sampled at this edge (-1 if x/z)
    fine: int      # the fine code before this edge
    gear: int      # the acquisition gear before this edge
    state: int     # the sequencer's state code before this edge (STATES)


class TraceError(ValueError):
    """A trajectory file that cannot be read completely (truncated, garbled or empty)."""


_UNKNOWN = {"x", "X", "z", "Z"}
LOG_FIELDS = ("time_ns", "code", "level", "early", "fine", "gear", "state")


def read_code(log_file: Path) -> list[Edge]:
    """The controller's per-edge log, one entry per rising clk edge, from the file that
    `build(..., log=True)` has the Verilog side write ("time_ns code level early fine gear state"
    a line: mdll_ctrl's MDLL_CTRL_LOG). A value that was x or z (before reset) reads as -1;
    anything else must be a whole line of seven fields: a line of another length, a field that
    is not a number, a time that does not increase, a last line without its line end (a truncated
    write) or an empty file raise TraceError."""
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
    n = len(LOG_FIELDS)
    for k, ln in enumerate(text.splitlines(), 1):
        tok = ln.split()
        if len(tok) != n:
            raise TraceError(f"{path}: line {k} has {len(tok)} fields, not {n}: {ln[:60]!r}")
        try:
            t = float(tok[0]) * 1e-9
        except ValueError:
            raise TraceError(f"{path}: line {k}: time {tok[0]!r} is not a number") from None
        if out and t <= out[-1].time:
            raise TraceError(f"{path}: line {k}: time {tok[0]} ns does not increase")
        out.append(Edge(t, *(num(x, k) for x in tok[1:])))
    return out


def bits_value(bits, threshold: float = 0.9) -> list[int]:
    """Integers from bridged bit nodes: bits holds one sequence of node voltages a bit (bit 0
    first), sampled at the same instants away from the bridges' edges; a bit is 1 above
    `threshold` (half the dac_bridge's high level). Returns one integer an instant."""
    import numpy as np
    b = np.asarray(bits, dtype=float)
    if b.ndim != 2 or b.shape[0] < 1:
        raise ValueError("need one or more bits, each a sequence of samples")
    weights = (1 << np.arange(b.shape[0], dtype=np.int64)).reshape(-1, 1)
    return [int(v) for v in ((b > threshold).astype(np.int64) * weights).sum(axis=0)]
