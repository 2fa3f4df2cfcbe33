#!/usr/bin/env python3
"""Block-development bench, not a sign-off bench: the product's controller rtl/mdll_ctrl.sv in
ngspice through d_cosim (tandemrail.cosim), as the transistor loop runs it (start-up bypass, band,
K and preset overrides), with kit cells at its edges.

Deck: an ideal 80 MHz pulse through a sky130_fd_sc_hd__clkbuf_2 clocks the controller; rst_n and
early come from ideal PWL sources through sky130_fd_sc_hd__buf_2 cells (early changes at the
falling clock edge); DIV is tied low (no divider in this deck: the bypass skips the band search and
gain trim, the only users of DIV); reg_we, reg_addr and reg_wdata are held at 0. T0..T13 and
F0..F6 leave through the kit buffers that tandemrail.cosim puts in, each loaded by 5 fF as a
stand-in for the DAC's gates; the other outputs on observation nodes. VDD through 1 ohm. The early
pattern is alternating for the first half (the code dithers around the preset) and 2-of-3 early
for the second half (the code falls).

Checks (exit 1 on any failure):
  - before the first clock edge, T0..T13 carry the preset's level and F0..F6 the fine path's zero,
    64 (the bench's top, tandemrail/sv/ctrl_start.sv: the registers are still x there);
  - the log's codes, DAC levels, fine codes and gears equal tandemrail.model.LoopLogic's (with
    its FinePath at mdll_pkg's reset fields) fed with the logged decisions, from the second edge
    after the one that enters S_ACQ (mdll_ctrl's entry edge steps nothing and its ACQ_BLANK + 1
    loads follow; LoopLogic blanks ACQ_BLANK edges from its start), LoopLogic's modulator first
    stepped from the reset release at the preset as mdll_ctrl's runs;
  - the early that the Verilog side sampled equals the pattern driven;
  - the sequencer enters S_ACQ within 4 edges of the release and reaches S_TRACK;
  - at each mid-cycle, T0..T13 form a thermometer code whose level equals the modulator level in
    the log, and F0..F6 read the fine code in the log (the bridges and buffers pass them
    unchanged), every line at a rail;
  - the observation nodes read the band override, mode, ldo_en, bias_en and div_rstb at 1 and
    cal_fail at 0 once the loop runs;
  - the mean level of T0..T13 from S_ACQ's entry through the blanking and the alternating half is
    within 0.1 of the mean code / 16384 and of the preset level.
Scratch (deck, log, waveforms) in build/blocks/rtl/dcosim_smoke_<corner>/.
"""
from __future__ import annotations

import argparse
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[2]))
from tandemrail import cosim  # noqa: E402
from tandemrail import model  # noqa: E402
from tandemrail.spice import CORNERS, SimulationError, run, std_cells, write_header  # noqa: E402

T_REF = 12.5e-9      # 80 MHz
T0 = 2e-9            # first rising edge of the ideal clock
N_RST = 3            # edges with rst_n low
BAND = 5


def pattern(n: int) -> list[int]:
    half = n // 2
    return [(i + 1) % 2 for i in range(half)] + [1 if i % 3 else 0 for i in range(n - half)]


def pwl(points: list[tuple[float, float]]) -> str:
    return "PWL(" + " ".join(f"{t:.6g} {v:.4g}" for t, v in points) + ")"


def main() -> int:
    ap = argparse.ArgumentParser()
    ap.add_argument("--corner", default="tt", choices=sorted(CORNERS))
    ap.add_argument("--cycles", type=int, default=60)
    ap.add_argument("--level", type=float, default=7.3, help="preset DAC level")
    ap.add_argument("--k", type=int, default=40)
    ap.add_argument("--out", default="build/blocks/rtl")
    args = ap.parse_args()

    run_dir = Path(args.out) / f"dcosim_smoke_{args.corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[args.corner]["vdd"]
    preset = cosim.preset_for_level(args.level)
    pkg = model.read_pkg(cosim.RTL / "mdll_pkg.sv")
    n_blank = cosim.acq_constants()[2]
    n = args.cycles
    n_edges = N_RST + 4 + n_blank + n          # reset, release, the blanking and n stepping edges
    pat = pattern(n)
    t_stop = T0 + (n_edges + 0.5) * T_REF

    hdr = write_header(run_dir / "header.spice", args.corner)
    t_nodes = [f"T{i}" for i in range(14)]
    f_nodes = [f"F{i}" for i in range(7)]
    blk = cosim.build(run_dir, preset, args.k, BAND, clk="REFCK", early="EARLY", rst_n="RSTB",
                      div=None, vdd="VDD", vss="VSS", t_nodes=t_nodes, f_nodes=f_nodes,
                      vdd_level=vdd, include_cells=False)

    edge = lambda j: T0 + j * T_REF  # noqa: E731  ideal clock's rising edge number j
    rst_t = edge(N_RST - 1) + T_REF / 2        # released between edges N_RST-1 and N_RST
    # early for stepping edge j (the first after the blanking) is set half a cycle before it;
    # before that it alternates, as the pattern's first half
    first_step = N_RST + 3 + n_blank           # an estimate; the log gives the real one
    e_pts = [(0.0, 0.0)]
    seq = [(i + 1) % 2 for i in range(first_step)] + pat
    for j, b in enumerate(seq):
        t = edge(j) - T_REF / 2
        if t <= 0:
            continue
        e_pts += [(t, e_pts[-1][1]), (t + 50e-12, b * vdd)]
    obs_all = [b for bits in blk.obs.values() for b in bits]
    lines = [
        "* dcosim_smoke: block-development deck (not sign-off) for mdll_ctrl in d_cosim",
        f".include {hdr}",
        f"Vsup vsup 0 {vdd}", "Rsup vsup VDD 1", "VSS VSS 0 0",
        f"Vck ckin 0 PULSE(0 {vdd} {T0 - 25e-12:.6g} 50p 50p {T_REF / 2 - 50e-12:.6g} {T_REF:.6g})",
        "xck ckin VSS VSS VDD VDD REFCK sky130_fd_sc_hd__clkbuf_2",
        f"Vrst rstin 0 {pwl([(0, 0), (rst_t, 0), (rst_t + 50e-12, vdd)])}",
        "xrst rstin VSS VSS VDD VDD RSTB sky130_fd_sc_hd__buf_2",
        f"Vearly earlyin 0 {pwl(e_pts)}",
        "xearly earlyin VSS VSS VDD VDD EARLY sky130_fd_sc_hd__buf_2",
        blk.spice,
        *[f"cl{i} T{i} VSS 5f" for i in range(14)],
        *[f"clf{i} F{i} VSS 5f" for i in range(7)],
        std_cells(["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_2"]),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        "set xtrtol=7",
        f"tran 100p {t_stop:.6g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {run_dir}/wave.txt v(REFCK) v(EARLY) v(RSTB) "
        + " ".join(f"v({x})" for x in t_nodes + f_nodes + obs_all),
        ".endc",
        ".end",
    ]
    deck = run_dir / "dcosim_smoke.cir"
    deck.write_text("\n".join(lines) + "\n")
    t_start = time.time()
    try:
        run(deck, run_dir, timeout_s=900)
    except SimulationError as exc:
        print(f"FAIL: {exc}", file=sys.stderr)
        return 1
    wall = time.time() - t_start
    fails: list[str] = []

    # ---- Verilog-side log
    edges = cosim.read_code(blk.log_file)
    if len(edges) < n_edges:
        print(f"FAIL: {len(edges)} clock edges logged, expected {n_edges}", file=sys.stderr)
        return 1
    acq = cosim.STATES["S_ACQ"]
    states = [e.state for e in edges]
    try:
        a0 = states.index(acq)          # the first edge whose state before it is S_ACQ
    except ValueError:
        print(f"FAIL: the sequencer never entered S_ACQ (states {states[:12]} ...)",
              file=sys.stderr)
        return 1
    if a0 > N_RST + 4:
        fails.append(f"S_ACQ entered only at edge {a0}, {a0 - N_RST} after the release")
    if cosim.STATES["S_TRACK"] not in states:
        fails.append("the sequencer never reached S_TRACK")
    # LoopLogic from the second edge after the one that enters S_ACQ (edge a0 - 1): mdll_ctrl
    # steps no code at the entry edge (its step register still 0), loads the preset at the next
    # ACQ_BLANK + 1 edges and first steps at the 18th from the entry; LoopLogic blanks
    # ACQ_BLANK edges from its start. Its modulator has run from the reset release at the preset,
    # so LoopLogic's is stepped over the two edges before the start first.
    start = a0 + 1
    fine0 = model.FinePath(pkg["FINE_S1"], pkg["FINE_S2"], pkg["FINE_GAIN"], x0=preset >> 4)
    logic = model.LoopLogic(preset, args.k, pkg, fine0)
    for _ in range(start - (a0 - 1)):
        logic.dsm.step(preset)
    for j in range(start, len(edges) - 1):
        got = edges[j + 1]
        level, fine = logic.edge(edges[j].early)
        want = (logic.code, level, fine, logic.gear)
        have = (got.code, got.level, got.fine, got.gear)
        if have != want:
            fails.append(f"edge {j}: code, level, fine, gear after it {have}, LoopLogic's "
                         f"{want}")
            break
    if not any(edges[j].code != preset for j in range(start, len(edges))):
        fails.append("the code never left the preset")
    # sampled early against the pattern driven
    for j, b in enumerate(seq):
        if 0 <= j < len(edges) and j > N_RST and edges[j].early != b:
            fails.append(f"edge {j}: sampled early={edges[j].early}, driven {b}")
            break

    # ---- analog outputs
    w = np.loadtxt(run_dir / "wave.txt", skiprows=1)
    t = w[:, 0]
    col = {name: 4 + k for k, name in enumerate(t_nodes + f_nodes + obs_all)}
    tv = w[:, [col[x] for x in t_nodes]]
    fv = w[:, [col[x] for x in f_nodes]]
    t_edges = np.array([e.time for e in edges])
    l0 = min(max(int((preset + 8192) // 16384), 2), 12)
    pre = (t >= 0.5e-9) & (t < t_edges[0] - 0.2e-9)
    if not pre.any():
        fails.append("no sample between 0.5 ns and the first clock edge")
    for k in np.nonzero(pre)[0][::10]:
        bits = [tv[k, b] > vdd / 2 for b in range(14)]
        fine_k = cosim.bits_value([[fv[k, b]] for b in range(7)], vdd / 2)[0]
        if bits != [b < l0 for b in range(14)] or fine_k != cosim.FINE_MID:
            fails.append(f"t={t[k] * 1e9:.2f} ns, before the first clock edge: T0..T13 "
                         f"{''.join('1' if x else '0' for x in bits)}, fine {fine_k}: not "
                         f"level {l0} and 64")
            break
    levels_a = []
    for i in range(a0, len(edges) - 1):
        tm = 0.5 * (t_edges[i] + t_edges[i + 1])
        k = int(np.searchsorted(t, tm))
        bits = [tv[k, b] > vdd / 2 for b in range(14)]
        lev = sum(bits)
        if bits != [b < lev for b in range(14)]:
            fails.append(f"t={tm * 1e9:.2f} ns: T0..T13 not a thermometer code: {bits}")
        if lev != edges[i + 1].level:
            fails.append(f"t={tm * 1e9:.2f} ns: T level {lev}, modulator level {edges[i + 1].level}")
        levels_a.append(lev)
        f_k = cosim.bits_value([[fv[k, b]] for b in range(7)], vdd / 2)[0]
        if f_k != edges[i + 1].fine:
            fails.append(f"t={tm * 1e9:.2f} ns: F0..F6 read {f_k}, log {edges[i + 1].fine}")
        rail = list(tv[k]) + list(fv[k])
        if max(abs(r - vdd * (r > vdd / 2)) for r in rail) > 0.05 * vdd:
            fails.append(f"t={tm * 1e9:.2f} ns: a T or F output is not at a rail")
        obs = {name: cosim.bits_value([[w[k, col[b]]] for b in bits], vdd / 2)[0]
               for name, bits in blk.obs.items() if name != "fine"}
        want = {"band": BAND, "mode": 1, "ldo_en": 1, "bias_en": 1, "div_rstb": 1,
                "cal_fail": 0}
        bad = {x: obs[x] for x in want if obs[x] != want[x]}
        if bad:
            fails.append(f"t={tm * 1e9:.2f} ns: observation nodes {bad}, want "
                         f"{ {x: want[x] for x in bad} }")
    # mean level of T0..T13 from S_ACQ's entry through the blanking and the alternating half
    # (the code held, then dithering about the preset: the modulator's running error is bounded,
    # so the mean over these some 27 to 47 cycles follows the code's within 0.1)
    half = n // 2
    s0 = a0 + n_blank + 2
    lev_alt = levels_a[:s0 - a0 + half]
    code_alt = [edges[j].code for j in range(a0, s0 + half)]
    mean_lev = float(np.mean(lev_alt))
    mean_code = float(np.mean(code_alt)) / cosim.LEVEL_UNIT
    if abs(mean_lev - mean_code) > 0.1:
        fails.append(f"alternating half: mean level {mean_lev:.3f}, mean code {mean_code:.3f}")
    if abs(mean_lev - args.level) > 0.1:
        fails.append(f"alternating half: mean level {mean_lev:.3f}, preset level {args.level}")

    print(f"corner {args.corner}: {len(edges)} edges, S_ACQ from edge {a0}, "
          f"{len(edges) - 1 - a0} edges checked against LoopLogic, mean level (alternating "
          f"half) {mean_lev:.3f} against code {mean_code:.3f}, ngspice wall {wall:.1f} s for "
          f"{t_stop * 1e9:.0f} ns ({wall / (t_stop / T_REF) * 1e3:.0f} ms per reference cycle)")
    for f in fails[:20]:
        print("FAIL:", f, file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
