"""The closed-loop bench on transistors (bench loop).

One run at one corner and one reference frequency:

1. Calibration, on the whole mdll netlist (`calibrate`): an open-loop deck (MODE = 0) holds DAC
   level 7 while the band steps through 15, 10, 0 and 5 (400 MHz: 0, 5, 15, 10), from its own
   operating point (`_scan_part`, `start_nodeset`; SCAN_PARTS decks side by side could split the
   bands, but a split's short last part leaves the settle decks a ring still recovering from its
   start), beside the tuning path's DC solution at every DAC level (`tuning_dc`); a
   line through the four periods gives every band's frequency, and the band nearest 8 x fref is
   taken. Two settle decks then continue the scan's running ring side by side: the band deck in
   that band at level 7, the slope deck at a level near the target (`near_level`, from the
   scan's line) with its tuning path started at that level's DC solution (`move_tuning`: the
   post filter and the regulator's reference filter, some 300 ns, start settled); where the
   band deck shows another band nearer, both run again there. The two frequencies give the
   band's slope, the level for 8 x fref is interpolated from the near one (the preset), and the
   logic's gain trim (its bit-exact copy in tandemrail.model) gives the integral step K.
   Every frequency is the asymptote of its deck's approach (`measure.settled_approach`: the
   tail of its windows' frequencies fitted with one exponential, read once the record ends
   within 0.1 % of it), not a reading after a fixed wait or of windows that merely agree (which
   called a ring still 0.7 % off settled: docs/runs/loop.md run 48); a deck that has not settled
   is continued, longer. The settle decks start from the scan's end (`state_nodes`: the ring's
   nets and the tuning path as initial conditions), so the ring keeps running, as it does in the
   product through its band search and gain trim. The scan runs at Setup.steps_freq steps a ring
   cycle; the settle decks at the closed loop's time step. A short realigned deck (`align`) then
   finds the divider's release that puts the first select pulse on the ring edge nearest a
   reference edge. (The product's own band search and gain trim count DIV in the logic over
   thousands of reference cycles; this bench's calibration is the same search made by
   simulation at this corner.) No held deck corrects the level: the closed loop acquires from
   the preset, as the row lock defines its start.
2. The model's side, before the closed loop: the tuning path's decks for the agreement
   (`tuning_fit`, with the running ring's stand-in from bench reg's staircase, `ring_stand_in`)
   and the acquisition they size (`acquisition`: tandemrail.acqstudy, the phase-domain model's
   own acquisition from this run's preset, K and tuning over seeded starts), Setup.acq_cycles.
3. Closed loop (MODE = 1): every analog block as transistors, the product's controller
   rtl/mdll_ctrl.sv in ngspice's d_cosim on Icarus (tandemrail.cosim: its start-up bypass and its
   band, K and preset overrides set from the calibration, so that it goes from its reset release
   straight to S_ACQ: the blanking, the acquisition gear, acc, dsm2, therm and the fine path, and
   S_TRACK with its lock watch), kit buffers between the bridges and the analog inputs (T0..T13,
   and F0..F6 where mdll has the fine DAC), DIVOUT into its DIV input, the logic's kit cells on
   REFCK and EARLY (`logic_input_loads`). The run starts from the calibrated band, DAC preset
   and K, continuing the slope deck's ring with its tuning path moved to the preset level; the
   divider is released where the first select pulse meets the ring edge nearest a reference
   edge, with the phase error between them left in. After Setup.acq_cycles of acquisition and
   LOCK_WINDOW cycles in lock, the reference frequency steps by REF_STEP (the bench's source
   changes its period at a reference edge, still through the kit clkbuf_2), and the run goes on
   for AFTER_STEP cycles (and two more, so that the last code is logged).
4. Figures, as the limits file defines them: locked (the last 32 cycles before the step against
   the 32 before them); only when locked = 1 (`figure_lines`): spur_dbc, power_mw (the last 32
   cycles before the step) and agree_pct (the integral code's trajectory over the 30 cycles after
   the step against the model's); for an unlocked run each withheld figure's reason is printed
   instead (`withheld`).

Every deck's models come from $SIGNOFF_HEADER and the leaf blocks from $SIGNOFF_NETLIST (or, in a
development run, from the caller); the parents (xro, bbpd, mdll) are included from circuits/.
Each deck's CPU time (the simulator's own process), wall time and the simulator's accepted and
rejected time points (ngspice's rusage) are logged and written to decks.json in the run folder; the
bench prints each deck's CPU time as a progress line (`deck_cpu_lines`) and the run's total. At most
Setup.procs (MAX_PROCS, 3) ngspice processes run at once (`side_by_side`).
"""
from __future__ import annotations

import json
import math
import re
import resource
import threading
import time
from concurrent.futures import ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np

from tandemrail import cosim
from tandemrail import deck
from tandemrail import spice
from tandemrail import measure
from tandemrail import rawfile

ROOT = spice.ROOT
N_DIV = 8
ACC_BITS = 18
LEVEL_LSB = 1 << (ACC_BITS - 4)        # accumulator counts per DAC level (top 14 bits = level * 1024)

ACQ_BLANK = cosim.acq_constants()[2]   # the logic's blanking after the loop closes (rtl/mdll_pkg.sv)
ACQ_CYCLES = 56 + ACQ_BLANK  # closed loop: reference cycles of acquisition before the lock
                       # window where the phase-domain model gives no size (`acquisition` sets
                       # Setup.acq_cycles from tandemrail.acqstudy otherwise): the bench's former
                       # fixed acquisition, the logic's blanking and 56 (docs/runs/loop.md runs 21
                       # and 30-36)
LOCK_WINDOW = 2 * measure.LOCK_CYCLES   # the 32 judged cycles and the 32 before them
AFTER_STEP = measure.AGREE_CYCLES       # cycles recorded after the reference step
REF_STEP = 1e-3        # the reference step: +0.1 % of frequency
F_LOOP_STEP = 640e6    # the realigned and settle decks' step: steps_loop a cycle of 640 MHz at every
                       # reference. At 400 MHz, steps of 1/35 of the ring's own cycle (71 ps) took
                       # 7.8 Newton iterations a time point and a quarter of the points rejected;
                       # at 44.6 ps the ring's edges converge in fewer (docs/runs/simulator.md)


MAX_PROCS = 3          # ngspice processes of one run at once at most: the run shares CI's cores with
                       # the other five points, and signoff's -j counts the bench as one job


class LoopBenchError(RuntimeError):
    """The bench could not produce its figures (a failed simulation or an unreadable result)."""


class DesignMiss(RuntimeError):
    """The design cannot reach the operating point (no band brackets 8 x fref): a measured miss."""


@dataclass
class Setup:
    header: Path                 # model header (signoff's $SIGNOFF_HEADER)
    netlist: Path                # leaf blocks (signoff's $SIGNOFF_NETLIST)
    run_dir: Path
    corner: str
    vdd: float
    fref_mhz: float
    k_step: int | None = None    # integral step (accumulator counts a decision): None takes
                                 # the gain trim's K from the calibration
    acq_cycles: int = ACQ_CYCLES  # closed loop: cycles before the 64-cycle lock window (the
                                  # bench sets it from the model's acquisition, `acquisition`)
    steps_freq: int = 20         # time steps a ring cycle (at F_SCAN_MAX) in the band scan
    steps_loop: int = 35         # time steps a ring cycle at F_LOOP_STEP in the realigned and
                                 # settle decks (`loop_f_step`)
    procs: int = MAX_PROCS       # ngspice processes of this run at once at most (`side_by_side`)
    parents_dir: Path | None = None   # development runs only: parents from another folder
    extra_saves: list = field(default_factory=list)   # development runs only: more vectors
    log: list = field(default_factory=list)
    decks: list = field(default_factory=list)          # each deck's wall time and time points

    @property
    def fout(self) -> float:
        return N_DIV * self.fref_mhz * 1e6

    @property
    def tref(self) -> float:
        return 1e-6 / self.fref_mhz

    @property
    def loop_f_step(self) -> float:
        """The frequency whose cycle the realigned and settle decks' time step divides into
        steps_loop steps: the fastest output, F_LOOP_STEP, at every reference (44.6 ps), so that
        a slower ring gets more steps a cycle, not longer steps."""
        return max(self.fout, F_LOOP_STEP)

    @property
    def n_cycles(self) -> int:
        """Closed-loop reference cycles: the release's two, acquisition, the lock window, the 30
        after the step and two more, so that the last code after the step is logged."""
        return 2 + self.acq_cycles + LOCK_WINDOW + AFTER_STEP + 2

    def say(self, text: str) -> None:
        """Progress lines: never of the form 'name = number', which signoff reads as figures."""
        line = f"loop: {text}"
        self.log.append(line)
        print(line, flush=True)


# ---------------------------------------------------------------------------------------------
# Deck pieces (tandemrail/deck.py holds those that every bench shares)

internal_nodes = deck.internal_nodes

RUSAGE = "rusage time traniter tranpoints accept rejected trantime"


def sim_stats(log_text: str) -> dict:
    """The simulator's own count of a transient run, from the lines that RUSAGE prints:
    {"accepted", "rejected", "iterations", "tran_s"}. Raises LoopBenchError when one is missing."""
    keys = {"accepted": r"Accepted timepoints\s*=\s*(\d+)",
            "rejected": r"Rejected timepoints\s*=\s*(\d+)",
            "iterations": r"Transient iterations\s*=\s*(\d+)",
            "tran_s": r"Transient analysis time\s*=\s*([0-9.eE+-]+)"}
    out = {}
    for k, pat in keys.items():
        m = re.findall(pat, log_text)
        if len(m) != 1:
            raise LoopBenchError(f"the simulator's log gives {len(m)} values of {k}, not one "
                                 "(rusage missing from the deck, or two analyses)")
        out[k] = float(m[0]) if k == "tran_s" else int(m[0])
    return out


def _deck(s: Setup, title: str, body: list[str], control: list[str]) -> str:
    return deck.deck(title, [s.header, s.netlist, s.run_dir / "kitcells.spice",
                             s.run_dir / "parents.spice"], body, control)


def _prepare(s: Setup) -> None:
    deck.prepare(s.run_dir, s.parents_dir)


# Every deck bounds ngspice's fallback for an operating point that does not converge (a transient
# of 50 steps instead of the default 10 us, which runs with the ring oscillating in it: the ff
# scan deck spent over 30 minutes of CPU there, docs/failures/83) and fails when it was used.
OPTRAN = "optran 1 1 1 400p 20n 0"
OPTRAN_NOTE = "Transient op started"


def check_op(log_text: str, tag: str) -> None:
    """Raise LoopBenchError when a deck's operating point needed ngspice's transient fallback
    (OPTRAN_NOTE in its log): its start is then not a DC solution."""
    if OPTRAN_NOTE in log_text:
        raise LoopBenchError(f"{tag}: the DC operating point did not converge (ngspice fell back "
                             "on its transient operating point, which is not a DC solution)")


def _transient(s: Setup, tag: str, title: str, body: list[str], saves: list[str], tmax: float,
               t_stop: float) -> tuple[np.ndarray, dict]:
    """Write, run and read one transient deck; log its wall time and time points. A raw file
    whose time ends before the deck's stop time fails (rawfile.check_stop)."""
    raw = s.run_dir / f"{tag}.raw"
    stop = deck.stop_time(t_stop)
    control = [OPTRAN, "save " + " ".join(saves), f"tran {tmax:.4g} {stop} 0 {tmax:.4g}",
               RUSAGE, f"write {raw} " + " ".join(saves)]
    deck_path = s.run_dir / f"{tag}.sp"
    deck_path.write_text(_deck(s, title, body, control))
    text, wall, cpu = _run_timed(s, deck_path)
    check_op(text, tag)
    st = sim_stats(text)
    st.update({"deck": tag, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1),
               "t_stop_ns": round(t_stop * 1e9, 3), "tmax_ps": round(tmax * 1e12, 3)})
    _log_deck(s, st)
    s.say(f"{tag}: {cpu:.0f} s of CPU ({wall:.0f} s wall), {st['accepted']} accepted and "
          f"{st['rejected']} rejected time points over {t_stop * 1e9:.0f} ns")
    return rawfile.read(raw, t_stop=float(stop))


def _run_timed(s: Setup, deck_path: Path) -> tuple[str, float, float]:
    """Run one deck; returns (the simulator's output, wall s, CPU s). The CPU time is the
    simulator process's own (user + system, from that process's resource usage, so that decks
    run side by side are each charged their own; d_cosim's Icarus runs inside it), the steadier
    measure on a shared machine."""
    t0 = time.monotonic()
    text, cpu = spice.run_timed(deck_path, s.run_dir, timeout_s=None)
    wall = time.monotonic() - t0
    return text, wall, cpu


_DECKS_LOCK = threading.Lock()


def _log_deck(s: Setup, st: dict) -> None:
    with _DECKS_LOCK:
        s.decks.append(st)
        (s.run_dir / "decks.json").write_text(json.dumps(s.decks, indent=1))


def side_by_side(s: Setup, jobs: list) -> list:
    """Run the callables `jobs` (each an independent deck or chain of decks) side by side, at most
    Setup.procs at once, and return their results in order; the first exception raised by any of
    them is raised here once all have ended."""
    if len(jobs) <= 1 or s.procs <= 1:
        return [j() for j in jobs]
    with ThreadPoolExecutor(max_workers=min(len(jobs), s.procs)) as ex:
        futs = [ex.submit(j) for j in jobs]
        wait(futs)
    return [f.result() for f in futs]


def deck_cpu_lines(decks: list[dict]) -> list[str]:
    """Progress lines of each deck's CPU time, in the order they ran (decks.json), grouped by the
    deck's kind (calib_band_3 and its continuation calib_band_3_more1 under one name), never of
    the form `name = number`."""
    groups: dict[str, float] = {}
    for d in decks:
        name = re.sub(r"_more\d+$", "", str(d.get("deck", "?")))
        groups[name] = groups.get(name, 0.0) + float(d.get("cpu_s", 0.0))
    return [f"CPU of deck {name}: {cpu:.0f} s" for name, cpu in groups.items()]


def run_cpu_s(decks: list[dict]) -> float:
    """The run's simulation CPU time (s): the sum over its decks (decks.json)."""
    return float(sum(d.get("cpu_s", 0.0) for d in decks))


# ---------------------------------------------------------------------------------------------
# Calibration

# Differential edges are counted with this hysteresis (V): a pair that wiggles through zero near
# an edge (the reference pair as the multiplexer switches) gives one edge, not two; a ring's
# differential swing is about +-1 V.
EDGE_HYST = 0.1


def _ring_edges(t: np.ndarray, vp: np.ndarray, vn: np.ndarray) -> np.ndarray:
    return measure.crossings(t, vp - vn, 0.0, "rise", EDGE_HYST)


def _open_loop(s: Setup, tag: str, bands: list[tuple[float, int]],
               levels: list[tuple[float, int]], t_stop: float, save_nodes: list[str],
               f_max: float, steps: int, preset: dict | None = None,
               extra: list[str] | None = None):
    """An open-loop deck (MODE = 0): the band and DAC codes follow their schedules; the time step
    gives `steps` steps a cycle up to the ring frequency f_max. The static control
    inputs are bench sources on the blocks' digital inputs (a register's levels, through
    deck.driven); the reference still comes through its kit buffer. extra: lines added to the
    body (the scan's .nodeset, `start_nodeset`)."""
    body = open_loop_body(s, bands, levels, preset) + list(extra or [])
    tmax = 1.0 / f_max / steps
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)"] + [f"v({n})" for n in save_nodes]
    saves = list(dict.fromkeys(saves))
    s.say(f"running {tag} ({t_stop * 1e9:.0f} ns, {steps} steps a cycle up to "
          f"{f_max / 1e6:.0f} MHz)")
    return _transient(s, tag, f"loop bench: {tag}, open loop, {s.corner}", body, saves, tmax,
                      t_stop)


def logic_input_loads() -> list[str]:
    """The logic's inputs on mdll's REFCK and EARLY, as the product has them there (and bench
    detector loads them, tandemrail/detbench.py): a kit clkbuf_2 (the logic's clock tree) on
    REFCK and a kit buf_2 on EARLY, on the kit cells' supply VDDL. d_cosim's adc_bridge beside
    them draws nothing."""
    return ["xle EARLY 0 0 VDDL VDDL earlyl sky130_fd_sc_hd__buf_2",
            "xlc REFCK 0 0 VDDL VDDL refckl sky130_fd_sc_hd__clkbuf_2"]


def open_loop_body(s: Setup, bands: list[tuple[float, int]],
                   levels: list[tuple[float, int]], preset: dict | None = None) -> list[str]:
    """The open-loop deck's circuit: supplies, REF through its kit buffer, the loads, every
    digital input of mdll through deck.driven (band and DAC codes on their schedules), mdll,
    and the node voltages of `preset` (node -> V) as initial conditions: a running ring's state
    (`state_nodes`, from an earlier deck's end) continues that ring; without one the ring is
    kicked from the operating point."""
    vdd = s.vdd
    body = (deck.supplies(vdd) + deck.ref_source(vdd, s.fref_mhz * 1e6) + deck.loads()
            + logic_input_loads())
    body += deck.driven("mode", "MODE", 0.0) + deck.driven("rstb", "RSTB", vdd)
    body += deck.driven("ldoen", "LDOEN", vdd) + deck.driven("biasen", "BIASEN", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", deck.bands_pwl(bands, k, vdd))
    for i in range(14):
        body += deck.driven(f"t{i}", f"T{i}", deck.levels_pwl(levels, i, vdd))
    body += fine_zero(s, vdd)
    body.append(deck.mdll_instance())
    return body + initial_state(preset)


def initial_state(preset: dict | None) -> list[str]:
    """.ic lines for `preset` (node -> V), six nodes a line; the ring's differential kick
    (deck.ring_kick) when the preset holds no running ring."""
    items = [f"v({n})={x:.5f}" for n, x in (preset or {}).items()]
    lines = [("+ " if i else ".ic ") + " ".join(items[i:i + 6]) for i in range(0, len(items), 6)]
    return lines if _continues(preset) else lines + deck.ring_kick()


def tuning_nodes(s: Setup) -> list[str]:
    text = Path(s.netlist).read_text()
    nodes = ["xmdll.vctrl", "xmdll.vddr", "xmdll.idac", "xmdll.nbias"]
    for inst, cell in (("xlpf", "lpf"), ("xldo", "ldo")):
        nodes += [f"xmdll.{inst}.{n}" for n in internal_nodes(text, cell)]
    return nodes


# The ring's own nets (xro's feedback loop: the multiplexer's outputs, the four stages, the taps,
# the feedback pair), the multiplexer's feedback-side inner nets and the inner nets of the banks on
# those nets. With the tuning path's nodes they are a running ring's state: a deck whose .ic holds
# their values at the end of an earlier deck continues that ring (phase, supply, post filter), where
# a start from the operating point (a static ring that draws no current) would make the regulator
# recover from the ring's start for some 0.6 us (docs/failures/14). The select line and the
# divider are in the state too (SELECT_NETS below), as the last open-loop deck left them (every
# realigned deck continues an open-loop one); the reference path and the detector are left to the
# operating point: each deck starts with REF low and the divider in reset or counting.
RING_NETS = ["xmdll.fbp", "xmdll.fbn", "xmdll.tapp", "xmdll.tapn", "xmdll.xro.mp", "xmdll.xro.mn",
             "xmdll.xro.d1p", "xmdll.xro.d1n", "xmdll.xro.d2p", "xmdll.xro.d2n",
             "xmdll.xro.xmux.fin", "xmdll.xro.xmux.fip"]
RING_BANKS = ["xbk_mp", "xbk_mn", "xbk_d1p", "xbk_d1n", "xbk_d2p", "xbk_d2n", "xbk_outp",
              "xbk_outn", "xbk_fbp", "xbk_fbn"]


# The select line and the divider, which the ring's taps clock (sel on D1P/D1N and DIV, div8 on
# D2P/D2N): left to the operating point, sel's latches could start with SEL high, so that the
# multiplexer passed the reference pair (low until the first reference edge) in place of the
# ring's feedback and held the ring for some 2 ns at a deck's start; the ring's load dropped and
# VDDR rose 11 mV, from which the regulator took over 150 ns to recover (ss 80 MHz, calib_slope_1
# of docs/runs/loop.md run 55).
SELECT_NETS = ["xmdll.xro.sel", "xmdll.xro.selb", "divout"]
SELECT_CELLS = [("xsel", "sel"), ("xdiv8", "div8")]


def select_nodes(s: Setup) -> list[str]:
    """The select logic's nodes: SELECT_NETS and the inner nets of sel and div8 (SELECT_CELLS)."""
    text = Path(s.netlist).read_text()
    return SELECT_NETS + [f"xmdll.xro.{inst}.{n}" for inst, cell in SELECT_CELLS
                          for n in internal_nodes(text, cell)]


def state_nodes(s: Setup) -> list[str]:
    """The nodes whose values at a deck's end let the next deck continue its running ring: the
    ring's nets, its banks' inner nets, the select line and the divider (`select_nodes`) and the
    tuning path (`tuning_nodes`)."""
    text = Path(s.netlist).read_text()
    banks = [f"xmdll.xro.{b}.{n}" for b in RING_BANKS for n in internal_nodes(text, "bank")]
    return RING_NETS + banks + select_nodes(s) + tuning_nodes(s)


def end_state(vec: dict, nodes: list[str]) -> dict:
    """The node voltages at a deck's last time point (node -> V), for the next deck's .ic."""
    return {n: float(vec[f"v({n})"][-1]) for n in nodes}


def slow_nodes(s: Setup) -> list[str]:
    """The tuning path's nodes whose settled value depends on the DAC level alone, not on the
    ring's load: the DAC's output net and the post filter (VCTRL carries no DC current), the
    regulator's reference filter (VCF1, VCF: gates and a high-value RC; with the post filter
    the slow part of the path, some 300 ns: a slope deck started from the last level's state
    was still 0.7 % off at its end, docs/runs/loop.md run 48). A deck at a new level takes them
    from the tuning path's DC solution at that level (`move_tuning`). The regulator's cascode
    bias PCAS (behind RPC, some 0.4 us) is not among them: a running ring holds it about 0.9 mV
    below its DC value (run 49), so it keeps the running ring's value."""
    text = Path(s.netlist).read_text()
    return (["xmdll.idac", "xmdll.vctrl"]
            + [f"xmdll.xlpf.{n}" for n in internal_nodes(text, "lpf")]
            + [f"xmdll.xldo.{n}" for n in ("vcf1", "vcf") if n in internal_nodes(text, "ldo")])


DC_LEVELS = list(range(2, 13))    # the DC table's DAC levels: the modulator's range
TUNING_CELLS = ("bias", "idac", "lpf", "ldo", "fdac")   # mdll's instances on the tuning path
RING_LOAD_OHMS = 600.0            # the running ring's stand-in on VDDR in the DC table (about its
                                  # 1.9 mA at 1.15 V, tt 640 MHz): only the change of the
                                  # load-dependent nodes from level to level is taken from it


def tuning_circuit(parents: str) -> tuple[list[str], list[str]]:
    """mdll's tuning path alone, as a subcircuit mdll_tuning of the ports it uses, with the same
    instance and net names (so that its nodes read xmdll.vctrl, xmdll.xldo.vcf, ... as in the
    whole mdll) and RING_LOAD_OHMS on VDDR for the ring; taken from mdll's own text, so that it
    follows mdll's connections. Returns (the subcircuit's lines, mdll's ports that it keeps)."""
    lines = deck.subckt_body(parents, "mdll")
    ports = lines[0].split()[2:]
    keep, used = [], set()
    for ln in lines[1:]:
        tok = ln.split()
        if tok and tok[0][0].lower() == "x" and tok[-1].lower() in TUNING_CELLS:
            keep.append(ln)
            used.update(t.upper() for t in tok[1:-1])
    cells = {ln.split()[-1].lower() for ln in keep}
    if not {"idac", "lpf", "ldo"} <= cells or "VDDR" not in used:
        raise LoopBenchError(f"mdll's tuning path lacks idac, lpf or ldo (found {sorted(cells)})")
    kept = [p for p in ports if p.upper() in used]
    sub = [f".subckt mdll_tuning {' '.join(kept)}", *keep,
           f"rringload VDDR VSS {RING_LOAD_OHMS:g}", ".ends mdll_tuning"]
    return sub, kept


def tuning_dc(s: Setup, levels: list[int] | None = None, tag: str = "calib_dc"
              ) -> dict[int, dict]:
    """The tuning path's DC solution at each DAC level: mdll's tuning path alone
    (`tuning_circuit`, the ring's stand-in on VDDR), one deck of operating points, the
    thermometer inputs moved with alter between them, each writing the tuning path's nodes
    (`tuning_nodes`). The slow nodes (`slow_nodes`) do not depend on the load; the others (VDDR,
    the regulator's amplifier) differ from a running ring's by its load, and `move_tuning` takes
    only their change from level to level from here. Returns level -> {node: V}."""
    levels = list(DC_LEVELS if levels is None else levels)
    nodes = tuning_nodes(s)
    vdd = s.vdd
    parents = (s.run_dir / "parents.spice").read_text()
    sub, kept = tuning_circuit(parents)
    top = dict(zip(deck.subckt_body(parents, "mdll")[0].split()[2:],
                   deck.mdll_instance().split()[1:-1]))
    body = deck.supplies(vdd) + sub
    fixed = {"BIASEN": vdd, "LDOEN": vdd, "F6": vdd}      # F0..F6: the fine path's zero, 64
    for p in kept:
        u = p.upper()
        if u in ("VDD", "VSS"):
            continue
        if re.fullmatch(r"T\d+", u):
            body += deck.driven(u.lower(), top[p], vdd if levels[0] > int(u[1:]) else 0.0)
        elif u in fixed or re.fullmatch(r"F\d", u):
            body += deck.driven(u.lower(), top[p], fixed.get(u, 0.0))
        else:
            raise LoopBenchError(f"the tuning path uses mdll's port {p}, which the DC table "
                                 "does not drive")
    body.append("xmdll " + " ".join(top[p] for p in kept) + " mdll_tuning")
    control, files = [], {}
    vecs = " ".join(f"v({n})" for n in nodes)
    for lv in levels:
        for i in range(14):
            control.append(f"alter v_t{i} dc = {vdd if lv > i else 0.0:.4g}")
        files[lv] = s.run_dir / f"{tag}_{lv}.raw"
        control += ["op", f"write {files[lv]} {vecs}"]
    deck_path = s.run_dir / f"{tag}.sp"
    deck_path.write_text(deck.deck(f"loop bench: {tag}, the tuning path's DC solution, "
                                   f"{s.corner}", [s.header, s.netlist], body, control,
                                   xspice=False))
    s.say(f"running {tag}: the tuning path's operating points at DAC levels "
          f"{levels[0]}..{levels[-1]}")
    _, wall, cpu = _run_timed(s, deck_path)
    _log_deck(s, {"deck": tag, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1),
                  "operating_points": len(levels)})
    out = {}
    for lv, path in files.items():
        _, vec = rawfile.read_raw(path, [f"v({n})" for n in nodes], "op")
        out[lv] = {n: float(vec[f"v({n})"][0]) for n in nodes}
    check_dc(out)
    s.say(f"{tag}: {cpu:.0f} s of CPU; VCTRL " + ", ".join(
        f"{out[lv]['xmdll.vctrl'] * 1e3:.1f}" for lv in (levels[0], levels[-1]))
          + f" mV at levels {levels[0]} and {levels[-1]}")
    return out


def check_dc(dc: dict[int, dict]) -> None:
    """A DC table must hold two or more integer levels with the same nodes, and VCTRL must rise
    with the level (the post filter follows the DAC current); raises LoopBenchError otherwise."""
    lv = sorted(dc)
    if len(lv) < 2 or any(int(x) != x for x in lv):
        raise LoopBenchError(f"the tuning path's DC table holds levels {lv}: two or more whole "
                             "levels are needed")
    keys = set(dc[lv[0]])
    if "xmdll.vctrl" not in keys or any(set(dc[x]) != keys for x in lv):
        raise LoopBenchError("the tuning path's DC table lacks VCTRL or its levels hold "
                             "different nodes")
    v = np.array([dc[x]["xmdll.vctrl"] for x in lv])
    if not np.isfinite(v).all() or not (np.diff(v) > 0).all():
        raise LoopBenchError(f"VCTRL does not rise with the DAC level in the DC table: "
                             f"{np.round(v * 1e3, 2)} mV at levels {lv}")


def dc_at(dc: dict[int, dict], level: float) -> dict:
    """The DC table's node voltages at a (fractional) DAC level, linear between its whole
    levels (the post filter averages a dithered DAC's current, which is linear in the level);
    a level outside the table raises LoopBenchError."""
    lv = sorted(dc)
    if not lv[0] <= level <= lv[-1]:
        raise LoopBenchError(f"DAC level {level:.3f} is outside the DC table's {lv[0]}..{lv[-1]}")
    k = min(int(np.searchsorted(lv, level, side="right")) - 1, len(lv) - 2)
    a, b = lv[k], lv[k + 1]
    w = (level - a) / (b - a)
    return {n: (1 - w) * dc[a][n] + w * dc[b][n] for n in dc[a]}


def _dc_of(cal: dict) -> dict[int, dict]:
    """The calibration's DC table (`tuning_dc`), its levels as integers again (calibration.json
    writes them as strings)."""
    return {int(k): v for k, v in cal["tuning_dc"].items()}


def move_tuning(state: dict, level_from: float, level_to: float, dc: dict[int, dict],
                slow: list[str]) -> dict:
    """A running ring's state (settled, or nearly, at level_from) with its tuning path moved to
    level_to: the `slow` nodes take the DC solution at level_to outright (their settled value
    depends on the level alone), every other node of the DC table moves by its DC change from
    level_from to level_to (VDDR and the regulator's amplifier: their offset from the DC
    solution is the running ring's load, which the new level hardly changes). The ring's own
    nets are left as they are (they follow VDDR within a ring cycle)."""
    a, b = dc_at(dc, level_from), dc_at(dc, level_to)
    missing = [n for n in b if n not in state]
    if missing:
        raise LoopBenchError(f"the state lacks tuning-path nodes {missing[:4]}")
    out = dict(state)
    slow = set(slow)
    for n in b:
        out[n] = b[n] if n in slow else state[n] + b[n] - a[n]
    return out


def _continues(preset: dict | None) -> bool:
    """Whether a preset holds a running ring's state (then the ring is not kicked)."""
    return bool(preset) and "xmdll.fbp" in preset


SCAN_LEVEL = 7
F_SCAN_MAX = 1.25e9             # the scan's time step gives steps_freq steps a cycle up to this
SCAN_FIRST = 120e-9             # the first band's span: the ring's start from the operating point,
                                # whose tuning path is the DC solution already; the regulator
                                # recovers from the ring's start in some 100 ns (band 15 read
                                # 339.94 MHz over its first 120 ns against 340.35 over 180 ns:
                                # docs/runs/loop.md run 48), and the scan needs 1 %
SCAN_SPAN = 60e-9               # every later band's span (the regulator follows the band's load)
SCAN_WINDOW = 6                 # ring cycles a settle window in the scan
SCAN_TOL = 1e-2                 # the scan picks a band (bands lie 4 to 10 % apart): 1 % will do
SETTLE_BAND = 120e-9            # a settle deck at the scan's level after a change of band only
                                # (the regulator recovers from the ring's new load with a tail
                                # of some 40 ns: the fit reads its asymptote)
SETTLE_LEVEL = 200e-9           # a settle deck after a change of DAC level, its tuning path
                                # started at the new level's DC solution (`move_tuning`): the
                                # ring settles to 0.03 % in some 120 ns (docs/runs/loop.md run 49;
                                # from the last level's state it was 0.7 % off after 320 ns)
SETTLE_MORE = 160e-9            # a continuation deck where a settle deck has not settled
SETTLE_TRIES = 2                # continuations at most
SETTLE_WINDOW = 8               # ring cycles a settle window in a settle deck: one reference
                                # period, over which the reference path's disturbance averages
SETTLE_MIN_WINDOWS = 6          # windows in the fitted tail at least
SETTLE_FIT_TOL = 5e-4           # the tail fit's rms residual at most 0.05 %: a free-running ring's
                                # windows scatter by some 0.02 % against the reference path's
                                # disturbance (ff 50 MHz: 0.0246 % on a settled slope deck,
                                # docs/runs/loop.md run 53); a ringing or stepped record leaves more
SETTLE_TOL = 1e-3               # the record's end within 0.1 % of its asymptote; no reading is
SETTLE_EXTRAPOLATE = 0.0        # extrapolated beyond that: a band deck whose record ended 0.115 %
                                # below its fitted asymptote read 653.01 MHz, where one that had
                                # settled read 651.93 (the regulator's recovery from the band's
                                # load is not one exponential: docs/runs/loop.md runs 50 and 52)
SETTLE_FROM = 20e-9             # settle windows start this long after a deck's start
BAND_HOPS = 3                   # band changes at the scan's level at most
LONGER = 1.5                    # an unsettled scan runs again this much longer, at most twice
LEVEL_MIN_STEP = 2              # the near level lies at least this far from the scan's level
REL_NOMINAL = 0.014             # relative frequency a DAC level (tt, band 3, docs/runs/loop.md):
                                # only to pick the settle deck's near level before it is measured


def scan_bands(fout: float) -> list[int]:
    """The scan's bands, in order: 15, 10, 5 and 0, ending on the one nearest the band that 8 x
    fref usually needs (640 MHz near band 4, 400 MHz near band 10 at level 7), so that the settle
    deck, which continues the scan's ring, starts with a small change of band."""
    return [15, 10, 0, 5] if fout > 520e6 else [0, 5, 15, 10]


START_OP_TRAN = "tran 1e-11 2e-11"  # calib_op: its initial transient solution is the known state


# The logic's latches held at an operating point of a ring at rest (node, 1 = VDD / 0 = VSS): the
# level shifters of sel, div8 and outbuf, bistable at the symmetric point, in one latched state and
# sel's flip-flops as MODE = 0 leaves them (SEL low): a DC solution at every corner
# (docs/failures/75; bench osc's start and this bench's calib_op hold it).
START_LATCH = (("xmdll.xro.xsel.lsn", 1), ("xmdll.xro.xsel.lsp", 0),
               ("xmdll.xro.xsel.wlsn", 1), ("xmdll.xro.xsel.wlsp", 0),
               ("xmdll.xro.xdiv8.lsn", 1), ("xmdll.xro.xdiv8.lsp", 0),
               ("xmdll.xob.lsn", 1), ("xmdll.xob.lsp", 0),
               ("xmdll.xro.xsel.q1", 0), ("xmdll.xro.xsel.q2", 0))


def start_nodeset(s: Setup, bands: list[tuple[float, int]],
                  levels: list[tuple[float, int]], tag: str = "calib_op") -> list[str]:
    """The scan deck's .nodeset (the one deck that starts from an operating point): deck
    calib_op, the scan's body (its ring kicked) with the logic's latches held in a known state
    by .ic (START_LATCH, as bench osc's start: at a ring at rest the level shifters of sel, div8
    and outbuf are bistable, docs/failures/75), whose initial transient solution gives every node's
    voltage. Without it the whole mdll's operating point did not converge at ff 1.89 V -40 C
    (dynamic gmin, true gmin and source stepping failed: docs/failures/83). Fails when that
    operating point needed ngspice's transient fallback."""
    latch = START_LATCH
    raw = s.run_dir / f"{tag}.raw"
    body = open_loop_body(s, bands[:1], levels[:1], None)
    body += [f".ic v({n})={(s.vdd if hi else 0.0):.4f}" for n, hi in latch]
    control = [OPTRAN, START_OP_TRAN, f"write {raw}"]
    deck_path = s.run_dir / f"{tag}.sp"
    deck_path.write_text(_deck(s, f"loop bench: {tag} (the scan's start with the logic's "
                                  f"latches held), {s.corner}", body, control))
    s.say(f"running {tag} (the scan's operating point with the logic's latches held)")
    text, wall, cpu = _run_timed(s, deck_path)
    check_op(text, tag)
    _log_deck(s, {"deck": tag, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1),
                  "t_stop_ns": 0.0})
    volts = rawfile.first_node_voltages(raw)
    missing = [n for n, _ in latch if n not in volts]
    if missing:
        raise LoopBenchError(f"{tag}: the netlist has no node {', '.join(missing)}")
    lines = [f"v({n})={x:.6g}" for n, x in volts.items()]
    s.say(f"{tag}: {len(lines)} node voltages for the scan's .nodeset, {cpu:.0f} s of CPU")
    return [".nodeset " + " ".join(lines[i:i + 6]) for i in range(0, len(lines), 6)]


SCAN_PARTS = 1                  # decks the scan's bands are split over, run side by side. Two
                                # (bands 15, 10 and 0, 5, each part from its own operating point)
                                # left the last part's ring 180 ns from its start where the one
                                # deck gives it 300: at ss 80 MHz the band deck that continued it
                                # then did not settle in two continuations, its asymptote
                                # wandering 658.6 to 665.5 MHz, where after the one deck it
                                # settled in one (docs/failures/103, docs/runs/loop.md runs 109,
                                # 113). The scan runs beside the DC table all the same


def _scan_part(s: Setup, nodes: list[str], order: list[int], part: str,
               stretch: float = 1.0) -> dict:
    """One deck of the band scan, calib_scan<part>: the ring at SCAN_LEVEL while the band steps
    through `order`, from its own operating point (calib_op<part>, `start_nodeset`). Each band's
    frequency is read once successive windows of SCAN_WINDOW cycles agree within SCAN_TOL
    (`measure.settled_frequency`); a deck in which one band has not settled runs again with every
    span LONGER times as long, at most twice. Returns the bands' frequencies and the running
    ring's state at the deck's end."""
    t, bands, spans = 0.0, [], []
    for b in order:
        span = (SCAN_FIRST if not bands else SCAN_SPAN) * stretch
        bands.append((t, b))
        spans.append((b, t, t + span))
        t += span
    suffix = part + ("" if stretch == 1.0 else f"_x{stretch:g}")
    known = start_nodeset(s, bands, [(0.0, SCAN_LEVEL)], tag="calib_op" + suffix)
    tvec, vec = _open_loop(s, "calib_scan" + suffix, bands, [(0.0, SCAN_LEVEL)], t, nodes,
                           F_SCAN_MAX, s.steps_freq, extra=known)
    edges = _ring_edges(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"])
    f = {}
    try:
        for b, t0, t1 in spans:
            e = edges[(edges >= t0) & (edges <= t1)]
            if len(e) < 2 * SCAN_WINDOW + 1:
                raise DesignMiss(f"the ring did not oscillate in band {b} at DAC level "
                                 f"{SCAN_LEVEL}")
            f[b] = measure.settled_frequency(e, t0, SCAN_WINDOW, SCAN_TOL)["f_hz"]
    except measure.MeasureError as exc:
        if stretch >= LONGER ** 2:
            raise LoopBenchError(f"the band scan did not settle in {stretch:.2f} times its "
                                 f"spans: {exc}") from None
        s.say(f"band scan{part} not settled ({exc}): run again with spans {LONGER} times as "
              "long")
        return _scan_part(s, nodes, order, part, stretch * LONGER)
    return {"f": f, "end": end_state(vec, nodes)}


def scan_parts(order: list[int], parts: int = SCAN_PARTS) -> list[list[int]]:
    """The scan's bands in `parts` consecutive groups (the last ends on order's last band)."""
    n = max(1, min(parts, len(order)))
    cuts = [round(k * len(order) / n) for k in range(n + 1)]
    return [order[cuts[k]:cuts[k + 1]] for k in range(n)]


def _scan(s: Setup, nodes: list[str], extra_jobs: list | None = None) -> tuple[dict, list]:
    """Deck calib_scan: the bands of `scan_bands` split over SCAN_PARTS decks run side by side
    (`_scan_part`, each from its own operating point), beside `extra_jobs` (independent decks,
    whose results are returned second). Returns the bands' frequencies, a line through their
    periods for every band, and the running ring's state at the end of the deck that ends on the
    scan's last band."""
    order = scan_bands(s.fout)
    groups = scan_parts(order)
    names = [f"_{chr(ord('a') + k)}" if len(groups) > 1 else "" for k in range(len(groups))]
    jobs = [lambda g=g, nm=nm: _scan_part(s, nodes, g, nm) for g, nm in zip(groups, names)]
    res = side_by_side(s, jobs + list(extra_jobs or []))
    parts, extra = res[:len(groups)], res[len(groups):]
    f = {}
    for r in parts:
        f.update(r["f"])
    s.say("band scan at level %d: " % SCAN_LEVEL
          + ", ".join(f"band {b} {f[b] / 1e6:.1f} MHz" for b in sorted(f)))
    bs = sorted(f)
    fb = np.array([f[b] for b in bs])
    if not np.all(np.diff(fb) < 0):
        raise DesignMiss(f"the bands are not monotonic: {fb / 1e6} MHz for bands {bs}")
    if fb.max() > F_SCAN_MAX:
        s.say(f"the fastest scanned band ran at {fb.max() / 1e6:.0f} MHz, above the scan's "
              f"{F_SCAN_MAX / 1e6:.0f} MHz of {s.steps_freq} steps a cycle: its point is coarse")
    period = np.polyfit(bs, 1.0 / fb, 1)
    return {"f_scan": {str(b): x for b, x in f.items()}, "last_band": order[-1],
            "f_band": {b: 1.0 / np.polyval(period, b) for b in range(16)},
            "end": parts[-1]["end"]}, extra


def _settle(s: Setup, tag: str, band: int, level: int, start: dict, nodes: list[str],
            span: float, tol: float) -> dict:
    """A settle deck: the ring of `start` (a running ring's state, `state_nodes`, its tuning path
    already at this level's DC solution where the level changed: `move_tuning`) continued in
    `band` at DAC `level`, MODE 0, at the closed loop's time step (Setup.steps_loop a cycle of
    Setup.loop_f_step: trap integration slows a ring by a fraction of a percent that grows with
    the step, docs/runs/loop.md, so the settle decks and the loop must share it for the level to
    hold in the loop). The frequency is the asymptote of its approach (`measure.settled_approach`: windows of
    SETTLE_WINDOW cycles from SETTLE_FROM on, the tail fitted with one exponential), read once the
    record ends within `tol` of it (and, were SETTLE_EXTRAPOLATE above it, within that over a tail
    that spans the fit's time constant); a deck that has not settled, or whose approach the fit
    does not follow,
    is continued from its end by a deck of SETTLE_MORE, at most SETTLE_TRIES times. Returns the
    frequency, the fit and the ring's state at the end."""
    cur, t_span = start, span
    for more in range(SETTLE_TRIES + 1):
        name = tag if more == 0 else f"{tag}_more{more}"
        tvec, vec = _open_loop(s, name, [(0.0, band)], [(0.0, level)], t_span, nodes,
                               s.loop_f_step, s.steps_loop, cur)
        edges = _ring_edges(tvec, vec["v(xmdll.fbp)"], vec["v(xmdll.fbn)"])
        if len(edges) < 2 * SETTLE_WINDOW + 1:
            raise DesignMiss(f"the ring did not oscillate in band {band} at DAC level {level}")
        cur = end_state(vec, nodes)
        try:
            fit = measure.settled_approach(edges, SETTLE_FROM, SETTLE_WINDOW, tol,
                                           SETTLE_MIN_WINDOWS, fit_tol_rel=SETTLE_FIT_TOL,
                                           extrapolate_rel=SETTLE_EXTRAPOLATE)
            break
        except measure.MeasureError as exc:
            if more == SETTLE_TRIES:
                raise LoopBenchError(f"{tag} did not settle in band {band} at level {level} "
                                     f"after {SETTLE_TRIES} continuations: {exc}") from None
            s.say(f"{name} not settled ({exc}): continued for {SETTLE_MORE * 1e9:.0f} ns")
            t_span = settle_span(SETTLE_MORE, s.fout)
    f = fit["f_hz"]
    s.say(f"{tag}: band {band}, level {level}: {f / 1e6:.3f} MHz (the record ends "
          f"{100 * fit['offset_end_rel']:+.3f} % from it; tail fit from "
          f"{fit['t_tail'] * 1e9:.0f} ns, tau {fit['tau_s'] * 1e9:.0f} ns, residual "
          f"{100 * fit['resid_rel']:.4f} % rms)")
    keep = ("offset_end_rel", "tau_s", "resid_rel", "t_tail", "n_tail")
    return {"f": f, "end": cur, "fit": {k: fit[k] for k in keep}, "deck": name}


def settle_span(span: float, f_ring: float) -> float:
    """A settle deck's length: `span`, or as long as SETTLE_FROM and SETTLE_MIN_WINDOWS + 2
    windows of SETTLE_WINDOW ring cycles at f_ring where that is longer (at 400 MHz a window is
    20 ns)."""
    return max(span, SETTLE_FROM + (SETTLE_MIN_WINDOWS + 2) * SETTLE_WINDOW / f_ring)


def near_level(target: float, f7: float) -> int:
    """The settle deck's near level: the integer level nearest the target by a nominal slope from
    the band's frequency f7 at SCAN_LEVEL, inside 2..12 and at least LEVEL_MIN_STEP from
    SCAN_LEVEL (so that the two parts give the slope)."""
    guess = SCAN_LEVEL + math.log(target / f7) / math.log(1.0 + REL_NOMINAL)
    near = int(min(12, max(2, round(guess))))
    if abs(near - SCAN_LEVEL) < LEVEL_MIN_STEP:
        near = SCAN_LEVEL + (LEVEL_MIN_STEP if guess >= SCAN_LEVEL else -LEVEL_MIN_STEP)
    return near


def trim_step(band: int, f_near: float, near: int, rel: float, fref_hz: float) -> dict:
    """The integral step K and preset that the logic's gain trim (rtl/gaintrim.sv, through its
    bit-exact copy tandemrail.model.gain_trim) sets in `band` for the ring that the settle deck
    measured: f = f_near (1 + rel)^(level - near) at every DAC level of that band."""
    from tandemrail import model
    levels = np.arange(model.N_LEVELS, dtype=float)
    # every band the same line (the trim reads only `band`; the table must be positive throughout)
    f = np.tile(f_near * (1.0 + rel) ** (levels - near), (model.N_BANDS, 1))
    pkg = model.read_pkg(ROOT / "rtl" / "mdll_pkg.sv")
    return model.gain_trim(model.DcoTable(f), band, fref_hz, pkg, n_div=N_DIV)


def calibrate(s: Setup) -> dict:
    """Band, DAC preset and integral step for 8 x fref at this corner, and the running ring's
    state that the closed loop starts from. Every deck after the scan continues the ring of the
    deck before it (`state_nodes`).

    1. calib_scan: the band steps through 15, 10, 5, 0 (`scan_bands`) at level 7; the ring's
       period is close to linear in the band code (each band adds the same capacitance), so a
       line through the four periods gives every band's frequency at level 7, and the band
       nearest the target is taken.
    2. calib_band_<b>: that band at level 7 (a change of band only). The scan's line, scaled
       through this settled point, is asked again for the band nearest the target; where that is
       another band, it is settled the same way (BAND_HOPS at most).
    3. calib_dc: the tuning path's DC solution at every DAC level 2..12 (`tuning_dc`), from which
       every later deck at another level starts its tuning path (`move_tuning`): the post
       filter and the regulator's reference filter (some 300 ns) start settled, and no deck
       waits for them.
    4. calib_slope_<b>: the near level (`near_level`: the integer level nearest the target by a
       nominal slope, two or more from 7); the two settled frequencies (each the asymptote of its
       deck's approach, `measure.settled_approach`) give the band's relative slope a level, and
       the level for the target is interpolated from the near one. A level outside 2..12 is a
       miss (no band holds the target).
    5. The integral step K: the logic's gain trim on that band's tuning (`trim_step`), unless the
       run sets Setup.k_step.
    6. `align` (the divider's release) and `held`: the realigned deck with the step held at zero,
       continued from the slope deck's ring with its tuning path at the level's DC solution,
       which corrects the level by the settled slope; the closed loop starts from its end, its
       tuning path moved to the corrected level, with the release aligned again.
    """
    target = s.fout
    nodes = state_nodes(s)
    slow = slow_nodes(s)
    scan, (dc,) = _scan(s, nodes, [lambda: tuning_dc(s)])
    f_line = dict(scan["f_band"])
    band = min(range(16), key=lambda b: abs(math.log(f_line[b] / target)))
    s.say(f"band {band} (line through the scan: {f_line[band] / 1e6:.1f} MHz at level "
          f"{SCAN_LEVEL})")
    cur, hops, f7 = scan["end"], [], None
    for hop in range(BAND_HOPS + 1):
        # the band deck (level 7) and the slope deck (the near level, its tuning path at that
        # level's DC solution) both continue the same running ring, side by side
        near = near_level(target, f_line[band])
        start = move_tuning(cur, SCAN_LEVEL, near, dc, slow)
        bd, sl = side_by_side(s, [
            lambda b=band, c=cur: _settle(s, f"calib_band_{b}", b, SCAN_LEVEL, c, nodes,
                                          settle_span(SETTLE_BAND, s.fout), SETTLE_TOL),
            lambda b=band, c=start, nr=near: _settle(s, f"calib_slope_{b}", b, nr, c, nodes,
                                                     settle_span(SETTLE_LEVEL, s.fout),
                                                     SETTLE_TOL)])
        f7 = bd["f"]
        hops.append({"band": band, "f_hz": f7, "fit": bd["fit"]})
        scale = f7 / f_line[band]
        f_line = {b: x * scale for b, x in f_line.items()}
        nxt = min(range(16), key=lambda b: abs(math.log(f_line[b] / target)))
        if nxt == band or any(h["band"] == nxt for h in hops) or hop == BAND_HOPS:
            break
        s.say(f"band {band} runs at {f7 / 1e6:.2f} MHz at level {SCAN_LEVEL}: band {nxt} is "
              "nearer the target")
        cur = bd["end"]
        band = nxt
    st = sl
    cur, f_near = st["end"], st["f"]
    rel = (f_near / f7) ** (1.0 / (near - SCAN_LEVEL)) - 1.0
    if rel <= 0:
        raise DesignMiss(f"the ring does not speed up with the DAC level in band {band}")
    level = near + math.log(target / f_near) / math.log(1.0 + rel)
    if not 2.0 <= level <= 12.0:
        raise DesignMiss(f"8 x fref = {target / 1e6:.1f} MHz needs DAC level {level:.2f} in band "
                         f"{band} ({100 * rel:.2f} % a level), outside the held range 2..12")
    trim = trim_step(band, f_near, near, rel, s.fref_mhz * 1e6)
    if trim["fail"]:
        raise DesignMiss(f"the gain trim fails in band {band} (counts {trim['c_lo']} and "
                         f"{trim['c_hi']} at its two levels)")
    k = s.k_step if s.k_step is not None else trim["k"]
    s.say(f"calibration: band {band}, {100 * rel:.3f} % a level (settled levels {SCAN_LEVEL} "
          f"and {near}), DAC level {level:.3f}; the gain trim's K {trim['k']} (counts "
          f"{trim['c_lo']}, {trim['c_hi']})"
          + ("" if k == trim["k"] else f", K {k} set for this run"))
    cal = {"band": band, "level": float(level), "start_level": near,
           "rel_slope_per_level": rel, "k_step": int(k), "k_trim": int(trim["k"]),
           "trim_counts": [trim["c_lo"], trim["c_hi"]], "band_hops": hops,
           "f_scan": scan["f_scan"], "f_band_level7": {str(b): x for b, x in f_line.items()},
           "f_settle": {str(SCAN_LEVEL): f7, str(near): f_near}, "slope_fit": st["fit"],
           "tuning_dc": {str(lv): v for lv, v in dc.items()}}
    # the align deck and the closed loop start with their tuning path at the preset level's DC
    # solution, so that the DAC's move from the settled level to the dithered one does not start
    # the loop with a tuning-path transient (docs/failures/73, 74)
    cal["preset_v"] = move_tuning(cur, near, level, dc, slow)
    # no held deck: the closed loop acquires from the preset (the level interpolated from the
    # settled decks) with the phase error that the release leaves, as the row lock defines its
    # start; its acquisition is sized by the phase-domain model (tandemrail.acqstudy)
    cal["t_release"], cal["phase_s"] = align(s, cal)
    (s.run_dir / "calibration.json").write_text(json.dumps(cal, indent=1))
    return cal


# ---------------------------------------------------------------------------------------------
# Closed loop

T_REF0 = 2e-9          # the bench's first reference edge (the controller's reset acts at it)
EDGE = 100e-12         # the reference source's edges (into the kit clkbuf_2)


def default_release(s: Setup) -> float:
    """The divider's and the controller's release before any alignment is known: mid-way between
    the second and third reference edges, which leaves room to move it by up to half a reference
    period either way."""
    return T_REF0 + 1.5 * s.tref


def ref_step_edges(tref: float, n_before: int, n_after: int, rel_step: float,
                   t0: float = T_REF0) -> np.ndarray:
    """Rising edges of the bench's reference source: n_before periods of tref from t0, then
    n_after periods of tref / (1 + rel_step) (a frequency step of rel_step at edge n_before).
    Returns n_before + n_after + 1 edge times."""
    if n_before < 1 or n_after < 0:
        raise LoopBenchError("a reference step needs at least one period before it")
    before = t0 + tref * np.arange(n_before + 1)
    after = before[-1] + tref / (1.0 + rel_step) * np.arange(1, n_after + 1)
    return np.concatenate([before, after])


def ref_step_source(vdd: float, edges: np.ndarray, node: str = "REF") -> list[str]:
    """REF from a bench PWL with a rising edge at each of `edges` (100 ps edges, high for half of
    each period), through the kit clkbuf_2 on VDDL, as deck.ref_source drives it."""
    pts = [(0.0, 0.0)]
    for a, b in zip(edges[:-1], edges[1:]):
        half = a + (b - a) / 2
        pts += [(a, 0.0), (a + EDGE, vdd), (half, vdd), (half + EDGE, 0.0)]
    text = " ".join(f"{t:.9g} {v:g}" for t, v in pts)
    return [f"vref refsrc 0 pwl({text})",
            f"xrefdrv refsrc 0 0 VDDL VDDL {node} sky130_fd_sc_hd__clkbuf_2"]


def fine_register(fref_hz: float) -> dict:
    """The fine path's register fields as the SoC programs them for its reference
    (tandemrail.model.fine_fields: rtl/mdll_pkg.sv FINE_* from FINE_LOW_BELOW_MHZ up, FINE_LOW_*
    below), for mdll_ctrl's reset values in the run."""
    from tandemrail import model
    s1, s2, gain = model.fine_fields(model.read_pkg(ROOT / "rtl" / "mdll_pkg.sv"), fref_hz)
    return {"en": 1, "s1": s1, "s2": s2, "gain": gain}


def fine_ports(s: Setup) -> list[str]:
    """mdll's fine-DAC inputs F0..F6 where its ports have them (the fine DAC, fdac), else []."""
    ports = deck.subckt_body(deck.parents_text(s.parents_dir), "mdll")[0].split()[2:]
    return [p for p in ports if re.fullmatch(r"F\d", p, re.I)]


def fine_zero(s: Setup, vdd: float) -> list[str]:
    """F0..F6 held at the fine DAC's zero, code 64 (F6 high, the rest low), through deck.driven,
    for the decks that do not run the loop; none where mdll has no fine DAC."""
    out = []
    for p in fine_ports(s):
        out += deck.driven(p.lower(), p, vdd if p.upper() == "F6" else 0.0)
    return out


def loop_body(s: Setup, cal: dict, tag: str, mode: int, k_step: int, t_release: float,
              src_edges: np.ndarray | None, t_ref0: float = T_REF0):
    """The realigned deck's circuit and its d_cosim block: supplies, REF through its kit buffer
    (a plain pulse from t_ref0, or the stepped source when src_edges is given), the loads, MODE, the
    releases, the enables and the band through deck.driven, the product's controller mdll_ctrl in
    d_cosim (tandemrail.cosim: the start-up bypass, the band, K and preset overrides) with
    T0..T13 (and F0..F6, where mdll has the fine DAC) from its kit buffers and DIVOUT into its DIV
    input, mdll, and the preset voltages. Returns (lines, CosimBlock)."""
    vdd = s.vdd
    preset = int(round(cal["level"] * LEVEL_LSB))
    if src_edges is None:
        ref = deck.ref_source(vdd, s.fref_mhz * 1e6, t_ref0)
    else:
        ref = ref_step_source(vdd, src_edges)
    body = deck.supplies(vdd) + ref + deck.loads() + logic_input_loads()
    body += deck.driven("mode", "MODE", vdd if mode else 0.0)
    rel = f"pwl(0 0 {t_release:.6g} 0 {t_release + EDGE:.6g} {vdd})"
    body += deck.driven("rstb", "RSTB", rel) + deck.driven("rstn", "RSTN", rel)
    body += deck.driven("ldoen", "LDOEN", vdd) + deck.driven("biasen", "BIASEN", vdd)
    for k in range(4):
        body += deck.driven(f"b{k}", f"B{k}", vdd if (cal["band"] >> k) & 1 else 0.0)
    fp = fine_ports(s)
    cos = cosim.build(s.run_dir, preset=preset, k=k_step, band=cal["band"], clk="REFCK",
                      early="EARLY", rst_n="RSTN", div="DIVOUT", vdd="VDDL", vss="0",
                      outs=[f"T{i}" for i in range(14)],
                      f_nodes=[f"F{i}" for i in range(7)] if fp else None,
                      fine=fine_register(s.fref_mhz * 1e6),
                      vdd_level=vdd, include_cells=False, prefix=f"dlf_{tag}")
    body += cos.lines
    body.append(deck.mdll_instance())
    return body + initial_state(cal["preset_v"]), cos


def _loop_deck(s: Setup, cal: dict, tag: str, mode: int, k_step: int, n_cycles: int,
               save_nodes: list[str], title: str, t_release: float | None = None,
               step_at: int | None = None, t_ref0: float = T_REF0):
    """The whole mdll with the controller in d_cosim; MODE = 1 closes the loop, MODE = 0 with
    k_step = 0 holds the modulator at the preset code with the ring free-running. RSTB (divider)
    and RSTN (the controller) are released together at t_release. step_at: the reference source's edge
    (counted from T_REF0) after which its frequency is REF_STEP higher (None: no step).
    t_ref0: the plain reference source's first edge (a calibration round moves it to meet the
    ring's phase)."""
    preset = int(round(cal["level"] * LEVEL_LSB))
    if t_release is None:
        t_release = default_release(s)
    if step_at is None:
        t_stop = t_ref0 + n_cycles * s.tref
        src_edges = None
    else:
        src_edges = ref_step_edges(s.tref, step_at, n_cycles - step_at, REF_STEP)
        t_stop = float(src_edges[-1])
    body, cos = loop_body(s, cal, tag, mode, k_step, t_release, src_edges, t_ref0)
    tmax = 1.0 / s.loop_f_step / s.steps_loop
    saves = ["v(xmdll.fbp)", "v(xmdll.fbn)", REFP_V, REFN_V,
             "v(refck)", "v(early)", "v(out)", "i(vsup)", "v(xmdll.vddr)", "v(xmdll.vctrl)",
             "v(xmdll.xro.sel)"]
    saves += [f"v({n})" for n in save_nodes]
    saves += [x for x in s.extra_saves if x not in saves]
    saves = list(dict.fromkeys(saves))
    s.say(f"running {tag}: {n_cycles} reference cycles, MODE {mode}, band {cal['band']}, "
          f"preset {preset} (level {cal['level']:.3f}), step {k_step}, {s.steps_loop} steps a "
          f"cycle of {s.loop_f_step / 1e6:.0f} MHz"
          + ("" if step_at is None else f", reference step at edge {step_at}"))
    tvec, vec = _transient(s, tag, title, body, saves, tmax, t_stop)
    try:
        log = cos.read_log()
    except cosim.TraceError as exc:
        raise LoopBenchError(f"the logic's trajectory of {tag} cannot be read: {exc}") from None
    return {"t": tvec, "v": vec, "clk_times": [e.time for e in log],
            "codes": [e.code for e in log], "early": [e.early for e in log], "log": log,
            "t_release": t_release, "t_stop": t_stop, "src_edges": src_edges,
            "step_at": step_at}


def first_select(t: np.ndarray, sel: np.ndarray, fb_edges: np.ndarray, ref_edges: np.ndarray,
                 t_release: float, vdd: float, t_ring: float) -> dict:
    """Where the first select pulse after the release fell against the reference.

    sel: the select line (xro's SEL, VDD swing); fb_edges, ref_edges: rising differential edges of
    the ring's feedback pair and of the reference pair at the multiplexer inputs; t_ring: the
    ring's period (a fallback when too few free-running edges precede the pulse).
    Returns the first SEL rise, the feedback edge inside that pulse (the ring edge that the
    multiplexer replaces), the reference edge nearest it, their difference (the phase error that
    the first realignment meets, feedback minus reference), the ring period measured before the
    pulse, and `shift`: the whole number of ring periods by which a later release would put the
    pulse on the ring edge nearest the reference edge (the release picks which ring edge is
    replaced; the ring's own phase sets where its edges lie)."""
    rises = measure.crossings(t, sel, vdd / 2, "rise")
    rises = rises[rises > t_release]
    if len(rises) == 0:
        raise LoopBenchError("no select pulse followed the divider's release")
    t_sel = float(rises[0])
    after = fb_edges[fb_edges >= t_sel]
    if len(after) == 0 or len(ref_edges) == 0:
        raise LoopBenchError("no feedback or reference edge near the first select pulse")
    e_s = float(after[0])
    free = fb_edges[(fb_edges > t_release) & (fb_edges < t_sel)]
    period = float(np.median(np.diff(free))) if len(free) >= 3 else float(t_ring)
    t_r = float(ref_edges[np.argmin(np.abs(ref_edges - e_s))])
    return {"t_sel": t_sel, "fb_edge": e_s, "ref_edge": t_r, "phase_error": e_s - t_r,
            "period": period, "shift": int(round((t_r - e_s) / period))}


def select_errors(sel_rises: np.ndarray, fb_edges: np.ndarray,
                  ref_edges: np.ndarray) -> np.ndarray:
    """For each select pulse (its rising edge), the feedback edge that it covers (the first after
    the rise: the ring edge that the multiplexer replaces) minus the reference edge nearest that
    feedback edge (s)."""
    fb = np.asarray(fb_edges, dtype=float)
    ref = np.asarray(ref_edges, dtype=float)
    out = []
    for t_sel in np.asarray(sel_rises, dtype=float):
        after = fb[fb >= t_sel]
        if len(after) == 0 or len(ref) == 0:
            raise LoopBenchError(f"no feedback or reference edge after the select pulse at "
                                 f"{t_sel:.6g} s")
        out.append(after[0] - ref[np.argmin(np.abs(ref - after[0]))])
    return np.array(out)


# the multiplexer's reference pair: xro's REFP/REFN ports, nets RFP/RFN of mdll
REFP_V, REFN_V = "v(xmdll.rfp)", "v(xmdll.rfn)"


def _mux_edges(t: np.ndarray, v: dict) -> tuple[np.ndarray, np.ndarray]:
    """Rising differential edges at the multiplexer inputs: (reference pair, ring feedback pair)."""
    ref = measure.crossings(t, v[REFP_V] - v[REFN_V], 0.0, "rise", EDGE_HYST)
    fb = measure.crossings(t, v["v(xmdll.fbp)"] - v["v(xmdll.fbn)"], 0.0, "rise", EDGE_HYST)
    return ref, fb


def _select_of(s: Setup, res: dict) -> dict:
    t, v = res["t"], res["v"]
    ref, fb = _mux_edges(t, v)
    return first_select(t, v["v(xmdll.xro.sel)"], fb, ref, res["t_release"], s.vdd, 1.0 / s.fout)


ALIGN_CYCLES = 3     # the alignment deck: reference cycles, enough for the first select pulse


def align(s: Setup, cal: dict) -> tuple[float, float]:
    """The release time that puts the first select pulse on the ring edge nearest a reference
    edge, and the phase error that the pulse then meets. A short deck (MODE = 1, step 0, the
    preset of `cal`: the settle deck's running ring) releases at `default_release` and shows which
    ring edge the first pulse took; the release moves by that many ring periods. The closed loop
    starts from the same state with the same sources up to the release, so the ring's phase at the
    release is the same in both. Without it the first pulses can miss the reference edge by up to
    half a reference period, and the multiplexer then pulls the ring toward it by only a fraction
    of a period each cycle (up to about 30 cycles at 640 MHz). Returns (release, phase): phase is
    the covered feedback edge minus the reference edge after the move (within half a ring
    period), the phase error with which the closed loop starts."""
    n = sum(1 for d in s.decks if re.fullmatch(r"calib_align(_\d+)?", str(d.get("deck"))))
    tag = "calib_align" if n == 0 else f"calib_align_{n}"     # each its own raw file and record
    res = _loop_deck(s, cal, tag, mode=1, k_step=0, n_cycles=ALIGN_CYCLES, save_nodes=[],
                     title=f"loop bench: {tag}, MODE 1, {s.corner}")
    sel = _select_of(s, res)
    t_rel = res["t_release"] + sel["shift"] * sel["period"]
    phase = sel["phase_error"] + sel["shift"] * sel["period"]
    s.say(f"first select pulse: feedback - reference edge {sel['phase_error'] * 1e12:.0f} ps; "
          f"release moved by {sel['shift']} ring periods to {t_rel * 1e9:.3f} ns, leaving "
          f"{phase * 1e12:.0f} ps")
    return t_rel, phase


def check_select(rises: np.ndarray, tref: float, tol: float = 0.1) -> None:
    """The select line must pulse once a reference cycle after the release: every interval
    between its rising edges within tol of tref (after the first, which the release sets).
    Raises DesignMiss (the divider or the select logic miscounts: a measured miss of the design,
    not a bench failure) otherwise."""
    r = np.asarray(rises, dtype=float)
    if r.size < 3:
        raise DesignMiss(f"the select line pulsed {r.size} times after the release")
    gaps = np.diff(r[1:])
    bad = np.abs(gaps / tref - 1.0) > tol
    if bad.any():
        k = int(np.argmax(bad))
        raise DesignMiss(f"the select line does not pulse once a reference cycle: "
                         f"{int(bad.sum())} of {gaps.size} intervals off by more than "
                         f"{100 * tol:.0f} %, the first {gaps[k] * 1e9:.2f} ns at "
                         f"{r[k + 1] * 1e9:.1f} ns")


def closed_loop(s: Setup, cal: dict) -> dict:
    """The closed loop: acquisition, the 64-cycle lock window, the reference step at the source's
    edge 2 + acq_cycles + 64 and AFTER_STEP (+2) cycles after it."""
    step_at = 2 + s.acq_cycles + LOCK_WINDOW
    res = _loop_deck(s, cal, "closed_loop", mode=1, k_step=cal["k_step"], n_cycles=s.n_cycles,
                     save_nodes=[], title=f"loop bench: closed loop, {s.corner}, "
                                          f"fref {s.fref_mhz} MHz",
                     t_release=cal.get("t_release"), step_at=step_at)
    sel = _select_of(s, res)
    rises = measure.crossings(res["t"], res["v"]["v(xmdll.xro.sel)"], s.vdd / 2, "rise",
                              EDGE_HYST)
    check_select(rises[rises > res["t_release"]], s.tref)
    s.say(f"closed loop: the first select pulse met a phase error of "
          f"{sel['phase_error'] * 1e12:.0f} ps (feedback - reference edge)")
    return res


def step_index(ref_edges: np.ndarray, t_step_src: float, tref: float) -> int:
    """The index of the reference edge at the multiplexer inputs that carries the source's step
    edge (the first edge from the step on): the first edge at or after the source's edge, which
    must follow it by less than half a reference period (the clkbuf_2 and the reference buffer's
    delay)."""
    ref = np.asarray(ref_edges, dtype=float)
    k = int(np.searchsorted(ref, t_step_src))
    if k >= ref.size or not ref[k] - t_step_src < tref / 2:
        raise LoopBenchError(f"no reference edge at the multiplexer within half a period of the "
                             f"source's step edge at {t_step_src * 1e9:.3f} ns")
    return k


def code_after_step(clk_times, codes, t_step_edge: float, tref: float,
                    n: int = AFTER_STEP) -> np.ndarray:
    """The integral code over the reference cycles from the step on: entry k is the code that
    the logic's update at the clock edge of reference edge k after the step produced (k = 0 the
    step's own edge), k = 0..n. The log gives at each clock edge the code before it, so the code
    after clock edge j is the one logged at edge j + 1. t_step_edge: the step's reference edge
    at the multiplexer inputs; the clock edge nearest it (within a quarter period) is k = 0."""
    clk = np.asarray(clk_times, dtype=float)
    code = np.asarray(codes, dtype=float)
    if clk.size != code.size or clk.size == 0:
        raise LoopBenchError("the logic's log has unequal or no times and codes")
    j = int(np.argmin(np.abs(clk - t_step_edge)))
    if abs(clk[j] - t_step_edge) > tref / 4:
        raise LoopBenchError(f"no clock edge of the logic within a quarter period of the step "
                             f"edge at {t_step_edge * 1e9:.3f} ns")
    seg = code[j + 1:j + 2 + n]
    if seg.size != n + 1 or (seg < 0).any():
        raise LoopBenchError(f"the log holds {seg.size} defined codes after the step, "
                             f"{n + 1} are needed")
    return seg


def ring_gain(cal: dict, fout: float) -> dict:
    """The ring's gain from the calibration decks: relative frequency a DAC level (the static
    decks), Hz a level and Hz an accumulator count (LEVEL_LSB counts a level) at fout."""
    rel = float(cal["rel_slope_per_level"])
    return {"rel_per_level": rel, "hz_per_level": rel * fout,
            "hz_per_count": rel * fout / LEVEL_LSB}


def figures(s: Setup, res: dict, cal: dict | None = None) -> dict:
    """The bench's figures from the closed loop's result (`closed_loop`).

    locked: `measure.lock_decision` on the 64 reference edges before the step's edge (the last 32
    judged, the 32 before them for the settle test), each paired with the detector decision that
    judged it (`measure.decisions_for_edges`). spur_dbc: OUT over those 64 periods, ending at the
    step's edge; None unless locked (an unlocked run has no spur figure). power_mw: the mean over
    the 32 judged cycles. code_step: the integral code over the 30 cycles after the step
    (`code_after_step`), with the ring's gain from the calibration (`ring_gain`) for the model.
    trace.json holds the per-cycle record and what tandemrail.agree needs to replay the run's
    logic (its log, K, the preset, the fine path's fields, the step edge, the ring's gain)."""
    t, v = res["t"], res["v"]
    ref_edges, fb_edges = _mux_edges(t, v)
    src = res.get("src_edges")
    if src is None or res.get("step_at") is None:
        raise LoopBenchError("the closed loop ran without the reference step")
    k_step = step_index(ref_edges, float(src[res["step_at"]]), s.tref)
    before = ref_edges[:k_step]
    before = before[before > res["t_release"] + s.tref]
    if len(before) < LOCK_WINDOW:
        raise LoopBenchError(f"only {len(before)} reference cycles before the step were "
                             f"recorded; {LOCK_WINDOW} are needed")
    dec = measure.decisions_for_edges(before, res["clk_times"], res["early"], s.tref)
    locked, sub = measure.lock_decision(before, fb_edges, dec, n_div=N_DIV)
    t_step = float(ref_edges[k_step])
    t_lo = float(before[-measure.LOCK_CYCLES])
    power = measure.power_mw(t, v["i(vsup)"], s.vdd, t_lo, t_step)
    spur = None
    if locked:
        spur = measure.spur_dbc(t, v["v(out)"], s.fref_mhz * 1e6, s.fout,
                                n_periods=LOCK_WINDOW, t_end=t_step)
    code_step = code_after_step(res["clk_times"], res["codes"], t_step, s.tref)
    gain = ring_gain(cal, s.fout) if cal is not None else None
    # the per-cycle trace for the lock-transient plot and the model comparison
    all_ref = ref_edges[ref_edges > res["t_release"] + s.tref]
    err = (measure.edge_errors(all_ref, fb_edges) * 1e12).tolist()
    dec_all = measure.decisions_for_edges(all_ref, res["clk_times"], res["early"], s.tref)
    codes = [c for c in res["codes"] if c >= 0]
    k_used = cal.get("k_step", s.k_step) if cal is not None else s.k_step
    log = res.get("log") or []
    # the preset and the fine path's fields that the run's logic had (loop_body), for the
    # model's replay of it (tandemrail.agree)
    preset = int(round(cal["level"] * LEVEL_LSB)) if cal and "level" in cal else None
    trace = {"fref_mhz": s.fref_mhz, "corner": s.corner, "k_step": k_used, "preset": preset,
             "fine_register": fine_register(s.fref_mhz * 1e6),
             "ref_edges_s": all_ref.tolist(), "edge_error_ps": err,
             "decisions": dec_all.tolist(), "codes": codes,
             "ctrl_log": {"fields": ["time_s", "code", "level", "early", "fine", "gear", "state"],
                          "edges": [[e.time, e.code, e.level, e.early, e.fine, e.gear, e.state]
                                    for e in log]},
             "step_edge_s": t_step, "ref_step_rel": REF_STEP,
             "code_after_step": code_step.tolist(), "ring_gain": gain,
             "sub": {k: x for k, x in sub.items() if k != "errors_ps"}}
    (s.run_dir / "trace.json").write_text(json.dumps(trace))
    return {"locked": int(locked), "spur_dbc": spur, "power_mw": power, "sub": sub,
            "code_step": code_step, "gain": gain, "k_step": k_used}


def add_to_trace(s: Setup, items: dict) -> None:
    """Add entries (e.g. the model's code after the step) to the run's trace.json."""
    path = s.run_dir / "trace.json"
    trace = json.loads(path.read_text())
    trace.update(items)
    path.write_text(json.dumps(trace))


def figure_lines(fig: dict, agree: float | None) -> list[str]:
    """The lines `name = number` that the bench prints, as signoff reads them. locked always;
    spur_dbc, power_mw and agree_pct only when locked = 1: the rows define the spur "of the locked
    output", the power "locked at 640 MHz out" over the lock window, and the agreement "after
    lock", so an unlocked run has none of them (its rows fail on the missing figure, and
    `withheld` says why). agree_pct also needs the model's trajectory (agree None: not printed).
    Raises LoopBenchError when a locked run's figure is missing or not finite."""
    locked = int(fig["locked"])
    if locked not in (0, 1):
        raise LoopBenchError(f"locked is {fig['locked']!r}, not 0 or 1")
    out = [f"locked = {locked}"]
    if not locked:
        return out
    for name in ("spur_dbc", "power_mw"):
        x = fig.get(name)
        if x is None or not math.isfinite(x):
            raise LoopBenchError(f"locked, but the {name} figure is {x!r}")
    if not fig["power_mw"] > 0:
        raise LoopBenchError(f"locked, but the power is {fig['power_mw']!r} mW")
    out.append(f"spur_dbc = {fig['spur_dbc']:.2f}")
    out.append(f"power_mw = {fig['power_mw']:.3f}")
    if agree is not None:
        if not math.isfinite(agree):
            raise LoopBenchError(f"agree_pct is {agree!r}")
        out.append(f"agree_pct = {agree:.2f}")
    return out


def withheld(fig: dict, agree: float | None) -> list[str]:
    """The plain reasons for every loop figure that `figure_lines` does not print (progress lines,
    never of the form `name = number`): spur_dbc, power_mw and agree_pct of an unlocked run, and
    agree_pct when the model gave no trajectory."""
    out = []
    if not int(fig["locked"]):
        out.append("spur_dbc withheld: the run did not lock, and the row judges the spur of the "
                   "locked output")
        out.append("power_mw withheld: the run did not lock, and the row states the power locked "
                   "at the output frequency over the lock window")
        out.append("agree_pct withheld: the run did not lock, and the row compares the integral "
                   "code after a reference step made after lock")
    elif agree is None:
        out.append("agree_pct withheld: the phase-domain model gave no trajectory to compare "
                   "with")
    return out


# ---------------------------------------------------------------------------------------------
# The tuning path's fit for the agreement (tandemrail.agree)

def _timed_block(s: Setup, tag: str, fn, **info):
    """Run one block measurement (its deck through spice.run) and log its CPU time (the
    simulator's: the children's rusage around it) and wall time as a deck of this run."""
    r0 = resource.getrusage(resource.RUSAGE_CHILDREN)
    t0 = time.monotonic()
    out = fn()
    wall = time.monotonic() - t0
    r1 = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (r1.ru_utime - r0.ru_utime) + (r1.ru_stime - r0.ru_stime)
    _log_deck(s, {"deck": tag, "wall_s": round(wall, 1), "cpu_s": round(cpu, 1), **info})
    s.say(f"{tag}: {cpu:.1f} s of CPU ({wall:.1f} s wall)")
    return out


def deck_stop(raw_path: Path) -> float:
    """The stop time (s) of the deck that wrote `raw_path`, from the `tran` line of the deck beside
    it (the same name, .sp), so that a raw file read again after its deck ran is held to the same
    stop time (rawfile.check_stop). Raises LoopBenchError where the deck or its line is missing."""
    deck_path = Path(raw_path).with_suffix(".sp")
    if not deck_path.is_file():
        raise LoopBenchError(f"no deck {deck_path.name} beside {Path(raw_path).name}")
    for line in deck_path.read_text().splitlines():
        words = line.split()
        if len(words) >= 3 and words[0] == "tran":
            return float(words[2])
    raise LoopBenchError(f"{deck_path.name} has no tran line")


def cycle_vddr(raw_path: Path, ref_edges_s) -> list:
    """VDDR's mean over each reference cycle of a closed-loop deck's waveform (its raw file's
    v(xmdll.vddr), the trapezoid rule between successive reference edges at the multiplexer
    inputs): entry k the cycle that ends at reference edge k, entry 0 None (no edge before it).
    Raises rawfile.RawFileError where the file lacks VDDR, LoopBenchError where a cycle lies
    outside the waveform or holds fewer than two of its points."""
    t, v = rawfile.read(raw_path, ["v(xmdll.vddr)"], t_stop=deck_stop(raw_path))
    x = v["v(xmdll.vddr)"]
    ref = np.asarray(ref_edges_s, dtype=float)
    out = [None]
    for a, b in zip(ref[:-1], ref[1:]):
        if not (t[0] <= a < b <= t[-1]):
            raise LoopBenchError(f"the reference cycle {a * 1e9:.3f} to {b * 1e9:.3f} ns lies "
                                 f"outside {raw_path.name}'s waveform")
        inside = int(((t > a) & (t < b)).sum())
        if inside < 2:
            raise LoopBenchError(f"the reference cycle ending at {b * 1e9:.3f} ns holds "
                                 f"{inside} points of {raw_path.name}")
        out.append(measure.window_mean(t, x, a, b))
    return out


CALIB_VDDR_WINDOWS = 3     # settle windows at a settle deck's end over which its VDDR is read


def settle_deck_raw(run_dir: Path, tag: str) -> Path:
    """The raw file of a settle deck's last part (`_settle`: `tag`, then tag_more1, tag_more2 where
    it was continued), the one whose record gave the settled frequency."""
    names = [tag] + [f"{tag}_more{k}" for k in range(1, SETTLE_TRIES + 1)]
    found = [run_dir / f"{n}.raw" for n in names if (run_dir / f"{n}.raw").is_file()]
    if not found:
        raise LoopBenchError(f"no raw file of the settle deck {tag} in {run_dir}")
    return found[-1]


def settle_vddr(raw_path: Path) -> float:
    """VDDR at a settle deck's end: its mean (the trapezoid rule) over the last CALIB_VDDR_WINDOWS
    windows of SETTLE_WINDOW whole ring periods, ending at the record's last rising ring edge,
    where the settled fit's windows end (the record ends within SETTLE_TOL of its asymptote).
    Raises rawfile.RawFileError where the file lacks a node, LoopBenchError where the ring has
    too few edges."""
    t, v = rawfile.read(raw_path, ["v(xmdll.vddr)", "v(xmdll.fbp)", "v(xmdll.fbn)"],
                        t_stop=deck_stop(raw_path))
    e = _ring_edges(t, v["v(xmdll.fbp)"], v["v(xmdll.fbn)"])
    n = CALIB_VDDR_WINDOWS * SETTLE_WINDOW
    if len(e) < n + 1:
        raise LoopBenchError(f"{raw_path.name} holds {len(e)} rising ring edges, {n + 1} needed")
    a, b = float(e[-1 - n]), float(e[-1])
    return measure.window_mean(t, v["v(xmdll.vddr)"], a, b)


def calib_ring_gain(run_dir: Path, cal: dict) -> dict:
    """The ring's free-running gain a volt of VDDR from the calibration's open-loop settle decks
    (`calibrate`'s calib_band_<b> at SCAN_LEVEL and calib_slope_<b> at the near level): their
    settled frequencies (calibration.json's f_settle) against their VDDR at the end of each record
    (`settle_vddr`), a chord. Not the judged closed loop's cycles: the agreement's model runs at
    this gain times the tuning path's VDDR a level at the lock level (tandemrail.agree). Returns
    {"hz_per_v", "levels", "f_hz", "vddr_v", "decks"}; LoopBenchError where VDDR or the frequency
    does not rise between the two levels."""
    band = int(cal["band"])
    levels = [SCAN_LEVEL, int(cal["start_level"])]
    f = [float(cal["f_settle"][str(lv)]) for lv in levels]
    raws = [settle_deck_raw(run_dir, f"calib_band_{band}"),
            settle_deck_raw(run_dir, f"calib_slope_{band}")]
    v = [settle_vddr(r) for r in raws]
    dv, df = v[1] - v[0], f[1] - f[0]
    if not (levels[1] - levels[0]) * dv > 0 or not dv * df > 0:
        raise LoopBenchError(f"the calibration's decks give {df / 1e6:+.3f} MHz for "
                             f"{dv * 1e3:+.3f} mV of VDDR from level {levels[0]} to "
                             f"{levels[1]}: no free-running gain a volt")
    return {"hz_per_v": df / dv, "levels": levels, "f_hz": f, "vddr_v": v,
            "decks": [r.stem for r in raws]}


def ring_stand_in(s: Setup, cal: dict) -> dict:
    """The running ring's stand-in on VDDR for the tuning path's decks of the agreement, as bench
    reg makes it (tandemrail.regbench: `ring_iv`, the multiplexed ring's current against a VDDR
    staircase in the calibrated band, realignment off; `operating_point` at 8 x fref; the load a
    resistor 1/g to a source at V - I / g: the ring's current at its VDDR with its dI/dV), run in
    the subfolder ring_iv of this run's folder and logged as deck ring_iv. Returns {"vddr_v",
    "current_a", "g_s", "band", "lines"}; regbench.RegBenchError where the staircase does not
    bracket 8 x fref."""
    from tandemrail import regbench
    sub = s.run_dir / "ring_iv"
    sub.mkdir(exist_ok=True)
    rs = regbench.Setup(header=s.header, netlist=s.netlist, run_dir=sub, corner=s.corner,
                        vdd=s.vdd, parents_dir=s.parents_dir)
    rs.say = s.say
    regbench.prepare(rs)
    band = int(cal["band"])
    v, f, i = _timed_block(s, "ring_iv", lambda: regbench.ring_iv(rs, band, s.fref_mhz * 1e6,
                                                                  "ring_iv"), band=band)
    vr, ir, g = regbench.operating_point(v, f, i, s.fout)
    s.say(f"the ring's stand-in on VDDR: {ir * 1e3:.3f} mA at {vr:.4f} V, {g * 1e3:.3f} mS "
          f"(band {band}, {s.fout / 1e6:.0f} MHz)")
    return {"vddr_v": vr, "current_a": ir, "g_s": g, "band": band,
            "lines": regbench.ring_load_lines(vr, ir, g)}


def closed_loop_diagnostic(s: Setup, fit: dict) -> dict:
    """The closed loop's VDDR a reference cycle (`cycle_vddr` on closed_loop.raw at trace.json's
    reference edges, which loopbench.figures wrote) added to tuning_fit's record, and the ring's
    gain that tandemrail.agree reads from the judged run's own cycles printed: a diagnostic that
    never enters the figure."""
    from tandemrail import agree
    trace = json.loads((s.run_dir / "trace.json").read_text())
    fit["vddr_cycle_v"] = cycle_vddr(s.run_dir / "closed_loop.raw", trace["ref_edges_s"])
    ring = fit["calib_ring"]
    try:
        diag = agree.ring_window_gain(dict(trace, tuning_fit=fit), s.fref_mhz * 1e6)
    except agree.AgreeError as exc:
        s.say(f"diagnostic, not the model's gain: the closed loop's cycles give no ring gain "
              f"({exc})")
    else:
        s.say(f"diagnostic, not the model's gain: the closed loop's {diag['n']} cycles before "
              f"the step follow VDDR by {diag['hz_per_v'] / 1e9:.4f} GHz a volt (+- "
              f"{diag['se_hz_per_v'] / 1e9:.4f}; r {diag['r']:.3f}, {diag['resid_ps']:.2f} ps rms "
              f"of edge error unexplained by VDDR), {diag['hz_per_v'] / ring['hz_per_v']:.3f} x "
              "the calibration's free-running gain a volt")
    return fit


def acquisition(s: Setup, cal: dict, fit: dict) -> dict:
    """The closed loop's acquisition cycles from the phase-domain model (tandemrail.acqstudy) on
    this run's own loop: K, the preset, the fine register, this corner's tuning path (`fit`,
    tuning_fit's) and the ring's gain at the preset's level (the calibration's decks' Hz a volt
    times the DC table's VDDR a level, as tandemrail.agree runs the model). Sets
    Setup.acq_cycles and returns the study's record (without its per-start rows)."""
    from tandemrail import acqstudy, agree, model
    pkg = model.read_pkg(ROOT / "rtl" / "mdll_pkg.sv")
    preset = int(round(cal["level"] * LEVEL_LSB))
    hz = float(fit["calib_ring"]["hz_per_v"]) * agree.volts_per_level_at(
        fit["vddr_at_levels"], float(cal["level"]))
    pt = acqstudy.point_from_fit(s.fref_mhz * 1e6, cal["k_step"], preset, fit,
                                 fine_register(s.fref_mhz * 1e6), pkg, hz)
    st = acqstudy.study(pt)
    s.acq_cycles = int(st["acq_cycles"])
    s.say(f"acquisition from the model over {st['starts']} starts (preset level error within "
          f"+-{st['level_max']:.2f} level, phase error within half a ring period, seed "
          f"{st['seed']}; ring gain {hz / 1e6:.3f} MHz a level): the worst start "
          f"({st['worst']['level_err']:+.3f} level, {st['worst']['phase_ps']:+.0f} ps) settles "
          f"after {st['worst']['acq']} cycles, the median {st['median_acq']:.0f}; with margin "
          f"{st['margin']:g} and {st['entry']} entry edges the closed loop acquires for "
          f"{s.acq_cycles} cycles before its 64-cycle lock window")
    return {k: v for k, v in st.items() if k != "per_start"} | {"hz_per_level": hz}


def tuning_fit(s: Setup, cal: dict) -> dict:
    """This corner's tuning path for the agreement (tandemrail.agree.path_fit): bench model's
    decks of the tuning path alone (tandemrail.blockmeas: bias, idac, lpf, ldo and fdac as in
    mdll, the running ring's stand-in on VDDR, `ring_stand_in`) at the whole DAC level
    nearest the calibrated one: the .ac from the DAC's current and from a current sunk from FB to
    VDDR (`blockmeas.tuning_ac`, with its .noise), VDDR at the levels either side
    (`blockmeas.tuning_levels`) and at fine codes 56, 64 and 72 (`blockmeas.fine_step_dc`),
    fitted as bench model fits them. Operating points and .ac only, seconds of CPU, each logged
    as a deck (decks.json). With them, the ring's free-running gain a volt from the
    calibration's open-loop decks (`calib_ring_gain`), at which with the DC table's VDDR a level
    tandemrail.agree runs the model's ring. It needs no closed loop: the bench runs it before the
    closed loop, whose acquisition it sizes (`acquisition`); `closed_loop_diagnostic` adds the
    closed loop's VDDR a cycle afterwards. Returns path_fit's record with the level, calib_ring
    and ring_stand_in. A failed deck raises spice.SimulationError or
    blockmeas.BlockMeasError; a calibration's or closed loop's record that cannot be read,
    rawfile.RawFileError or LoopBenchError."""
    from tandemrail import agree, blockmeas
    if not blockmeas.has_fdac(s.netlist):
        raise LoopBenchError(f"the leaf netlist {s.netlist} has no fdac: the tuning path's fine "
                             "DAC cannot be measured")
    # bench model's block-measurement setup in this run's folder (its kit cells and parents),
    # with this bench's progress lines
    env = blockmeas.Env(s.header, s.netlist, s.run_dir, s.corner, s.vdd, s.parents_dir)
    env.say = s.say
    level = min(max(int(round(cal["level"])), 3), 11)
    ring_eq = ring_stand_in(s, cal)
    load = ring_eq["lines"]
    ac = _timed_block(s, "agree_ac", lambda: blockmeas.tuning_ac(env, level, load, "agree_ac"),
                      level=level)
    dc = _timed_block(s, "agree_dc", lambda: blockmeas.tuning_levels(
        env, [level - 1, level, level + 1], load, "agree_dc"), operating_points=3)
    fine = _timed_block(s, "agree_fine_dc", lambda: blockmeas.fine_step_dc(
        env, level, load, tag="agree_fine_dc"), operating_points=len(blockmeas.FINE_STEP_CODES))
    fit = agree.path_fit(ac.f_hz, ac.iout, ac.fb, {lv: v[1] for lv, v in dc.items()}, fine)
    fit["level"] = level
    s.say(f"tuning path at level {level} for the agreement: VDDR {fit['v_per_level'] * 1e3:.3f} "
          f"mV a level, {fit['v_per_code'] * 1e6:.3f} uV a fine code; the fits' rms error "
          f"{100 * fit['slow_err']:.2f} % (slow path) and {100 * fit['fine_err']:.2f} % (fine)")
    rel_cal = cal.get("rel_slope_per_level")
    v_lock = agree.volts_per_level_at(fit["vddr_at_levels"], float(cal["level"]))
    ring = calib_ring_gain(s.run_dir, cal)
    fit["calib_ring"] = ring
    s.say(f"the model's ring gain: {ring['hz_per_v'] / 1e9:.4f} GHz a volt of VDDR from the "
          f"calibration's decks {ring['decks'][0]} and {ring['decks'][1]} (levels "
          f"{ring['levels'][0]} and {ring['levels'][1]}: VDDR {ring['vddr_v'][0]:.5f} and "
          f"{ring['vddr_v'][1]:.5f} V), times the DC table's {v_lock * 1e3:.3f} mV a level at "
          f"level {float(cal['level']):.3f}: {100 * ring['hz_per_v'] * v_lock / s.fout:.3f} % a "
          "level" + ("" if rel_cal is None else
                     f" against the calibration's chord of {100 * rel_cal:.3f} %"))
    fit["ring_stand_in"] = {k: v for k, v in ring_eq.items() if k != "lines"}
    return fit
