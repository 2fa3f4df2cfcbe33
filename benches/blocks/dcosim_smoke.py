#!/usr/bin/env python3
"""Block-development bench, not a sign-off bench: the digital loop filter (rtl/dfilt.sv) in ngspice
through d_cosim (tandemrail.cosim), with kit cells at its edges.

Deck: an ideal 80 MHz pulse through a sky130_fd_sc_hd__clkbuf_2 clocks the filter; rst_n and early
come from ideal PWL sources through sky130_fd_sc_hd__buf_2 cells (early changes at the falling clock
edge); T0..T13 leave through the kit buffers that tandemrail.cosim puts in, each loaded by 5 fF as
a stand-in for the IDAC's gates. VDD through 1 ohm. The early pattern is alternating for the first
half (the code dithers around the preset) and 2-of-3 early for the second half (the code falls).

Checks (exit 1 on any failure):
  - before the first clock edge, T0..T13 carry the preset's level (the bench's top,
    tandemrail/sv/dfilt_start.sv: the registers are still x there);
  - every accumulator step in the Verilog-side log equals -K (early) or +K (late) shifted by the
    acquisition gear (tandemrail.cosim.gear_steps), clamped;
  - the early that the Verilog side sampled equals the pattern driven;
  - at each mid-cycle, T0..T13 form a thermometer code whose level equals the modulator level
    in the log (the bridges and buffers pass the code unchanged);
  - at each mid-cycle, the 18 bridged code nodes read back the code in the log;
  - the mean level of T0..T13 over the alternating half is within 0.1 of the mean code / 16384
    and of the preset level;
  - the code falls over the biased half by the expected amount.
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
from tandemrail.spice import CORNERS, SimulationError, run, std_cells, write_header  # noqa: E402

T_REF = 12.5e-9      # 80 MHz
T0 = 2e-9            # first rising edge of the ideal clock
N_RST = 3            # edges with rst_n low
A0 = N_RST + 2       # first edge that steps the code (two-flop release synchroniser in dfilt)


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
    ap.add_argument("--xtrtol", type=float, default=None,
                    help="set xtrtol (ngspice otherwise forces trtol to 1 once XSPICE devices exist)")
    args = ap.parse_args()

    run_dir = Path(args.out) / f"dcosim_smoke_{args.corner}"
    run_dir.mkdir(parents=True, exist_ok=True)
    vdd = CORNERS[args.corner]["vdd"]
    preset = cosim.preset_for_level(args.level)
    n = args.cycles
    pat = pattern(n)
    t_stop = T0 + (A0 + n + 1) * T_REF

    hdr = write_header(run_dir / "header.spice", args.corner)
    t_nodes = [f"T{i}" for i in range(14)]
    blk = cosim.build(run_dir, preset, args.k, clk="REFCK", early="EARLY", rst_n="RSTB",
                      vdd="VDD", vss="VSS", t_nodes=t_nodes, vdd_level=vdd, include_cells=False,
                      code_nodes=[f"C{i}" for i in range(18)])

    # early for edge A0 + j (the first edges that step the code) is set half a cycle before it
    edge = lambda j: T0 + j * T_REF  # noqa: E731  ideal clock's rising edge number j
    e_pts = [(0.0, 0.0)]
    for j, b in enumerate(pat):
        t = edge(A0 + j) - T_REF / 2
        e_pts += [(t, e_pts[-1][1]), (t + 50e-12, b * vdd)]
    rst_t = edge(N_RST - 1) + T_REF / 2        # released between edges N_RST-1 and N_RST
    lines = [
        "* dcosim_smoke: block-development deck (not sign-off) for the d_cosim loop filter",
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
        std_cells(["sky130_fd_sc_hd__clkbuf_2", "sky130_fd_sc_hd__buf_2"]),
        ".options method=trap",
        ".control",
        "set num_threads=1",
        *([f"set xtrtol={args.xtrtol:g}"] if args.xtrtol else []),
        f"tran 100p {t_stop:.6g}",
        "set wr_singlescale", "set wr_vecnames",
        f"wrdata {run_dir}/wave.txt v(REFCK) v(EARLY) v(RSTB) " + " ".join(f"v(T{i})" for i in range(14))
        + " " + " ".join(f"v(C{i})" for i in range(18)),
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

    # ---- Verilog-side trajectory
    edges = cosim.read_code(blk.log_file)
    if len(edges) < A0 + n + 1:
        print(f"FAIL: {len(edges)} clock edges logged, expected {A0 + n + 1}", file=sys.stderr)
        return 1
    codes = [e.code for e in edges]
    # log entry i: the code before edge i; the first edge (rst_n low) resets it to the preset,
    # which holds until edge A0 steps it
    for i in range(1, A0 + 1):
        if codes[i] != preset:
            fails.append(f"edge {i}: code {codes[i]} during / just after reset, preset {preset}")
    first = A0
    lo, hi = 2 * cosim.LEVEL_UNIT, 12 * cosim.LEVEL_UNIT + 15
    n_step = 0
    steps = cosim.gear_steps([edges[i].early for i in range(first, len(edges))], args.k)
    for i in range(first, len(edges) - 1):
        e = edges[i].early
        k_i = steps[i - first]
        want = min(max(codes[i] + (-k_i if e else k_i), lo), hi)
        if codes[i + 1] != want:
            fails.append(f"edge {i}: code {codes[i]} -> {codes[i + 1]} with early={e}, want {want}")
        n_step += 1
    # sampled early against the pattern: edge A0 + j samples pat[j]
    for j, b in enumerate(pat):
        i = A0 + j
        if i < len(edges) and edges[i].early != b:
            fails.append(f"edge {i}: sampled early={edges[i].early}, driven {b}")
            break

    # ---- analog outputs at mid-cycle
    w = np.loadtxt(run_dir / "wave.txt", skiprows=1)
    t = w[:, 0]
    tv = w[:, 4:18]                                  # T0..T13
    cv = w[:, 18:36]                                 # C0..C17
    t_edges = np.array([e.time for e in edges])
    # before the first clock edge (the registers still x) the bench's top holds the DAC at the
    # preset's level: from 0.5 ns to just before the first edge, T0..T13 carry that level
    l0 = min(max(int((preset + 8192) // 16384), 2), 12)
    pre = (t >= 0.5e-9) & (t < t_edges[0] - 0.2e-9)
    if not pre.any():
        fails.append("no sample between 0.5 ns and the first clock edge")
    for k in np.nonzero(pre)[0][::10]:
        bits = [tv[k, b] > vdd / 2 for b in range(14)]
        if bits != [b < l0 for b in range(14)]:
            fails.append(f"t={t[k] * 1e9:.2f} ns, before the first clock edge: T0..T13 "
                         f"{''.join('1' if x else '0' for x in bits)}, not level {l0}")
            break
    levels_a = []
    for i in range(first, len(edges) - 1):
        tm = 0.5 * (t_edges[i] + t_edges[i + 1])
        bits = [np.interp(tm, t, tv[:, b]) > vdd / 2 for b in range(14)]
        lev = sum(bits)
        if bits != [b < lev for b in range(14)]:
            fails.append(f"t={tm * 1e9:.2f} ns: T0..T13 not a thermometer code: {bits}")
        if lev != edges[i + 1].level:
            fails.append(f"t={tm * 1e9:.2f} ns: T level {lev}, modulator level {edges[i + 1].level}")
        levels_a.append(lev)
        c_nodes = cosim.code_from_nodes([[np.interp(tm, t, cv[:, b])] for b in range(18)],
                                         vdd / 2)[0]
        if c_nodes != edges[i + 1].code:
            fails.append(f"t={tm * 1e9:.2f} ns: code nodes read {c_nodes}, log {edges[i + 1].code}")
        rail = [np.interp(tm, t, tv[:, b]) for b in range(14)]
        if max(abs(r - vdd * (r > vdd / 2)) for r in rail) > 0.05 * vdd:
            fails.append(f"t={tm * 1e9:.2f} ns: a T output is not at a rail")

    # mean level of T0..T13 over the alternating half: levels_a[j] is the level between edges
    # A0 + j and A0 + j + 1, made from the code before edge A0 + j - 1 (the modulator's input is
    # registered: two edges from a decision to the level); over the half the means agree
    half = n // 2
    lev_alt = levels_a[:half]
    code_alt = [edges[A0 + j].code for j in range(half)]
    mean_lev = float(np.mean(lev_alt))
    mean_code = float(np.mean(code_alt)) / cosim.LEVEL_UNIT
    if abs(mean_lev - mean_code) > 0.1:
        fails.append(f"alternating half: mean level {mean_lev:.3f}, mean code {mean_code:.3f}")
    if abs(mean_lev - args.level) > 0.1:
        fails.append(f"alternating half: mean level {mean_lev:.3f}, preset level {args.level}")
    drop = codes[A0 + n] - codes[A0 + half]
    pat2 = pat[half:n]
    want_drop = sum(-k_i if b else k_i for b, k_i in zip(pat2, steps[half:n]))
    if drop != want_drop:
        fails.append(f"biased half: code changed by {drop}, expected {want_drop}")

    print(f"corner {args.corner}: {len(edges)} edges, {n_step} steps checked, "
          f"mean level (alternating half) {mean_lev:.3f} against code {mean_code:.3f}, "
          f"ngspice wall {wall:.1f} s for {t_stop * 1e9:.0f} ns "
          f"({wall / (t_stop / T_REF) * 1e3:.0f} ms per reference cycle)")
    for f in fails[:20]:
        print("FAIL:", f, file=sys.stderr)
    return 1 if fails else 0


if __name__ == "__main__":
    sys.exit(main())
