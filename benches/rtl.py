"""Bench rtl: the logic's self-checking bench (cocotb on Icarus).

Runs the cocotb cases of tests/rtl_bench/ on the RTL of rtl/: the system cases (ctrl_cases.py) on
mdll_ctrl with its loops closed around the phase-domain model's plant (tandemrail.model.Plant), the
bypass cases (bypass_cases.py) on mdll_ctrl built with the parameters of expect.BYPASS_RUN (the
start-up bypass and the overrides that the transistor loop bench uses) and its per-edge log
(MDLL_CTRL_LOG) on, and the unit cases of single modules (unit_*.py, each on its own top). Every
case passes or fails on its own assertions; the seeds are fixed. The plant has no fine path: the
fine code is checked as logic (against tandemrail.model.FinePath), not in the loop.

Prints two figures, `cases = N` (cases run) and `failures = N` (cases that failed), and one line a
case ("case NAME: pass" / "case NAME: FAIL"). Exits non-zero only when the bench could not run:
Icarus or cocotb missing, a compile error, a simulator that stopped before every case had run.
A failing case is a figure, not a crash.

Run folder: $SIGNOFF_DIR when signoff runs it (no_corners: no model files are read), else --out
(default build/dev/rtl). Simulator logs go to files there, never to this command's output.
"""
from __future__ import annotations

import argparse
import os
import re
import shutil
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH = ROOT / "tests" / "rtl_bench"
RTL = ROOT / "rtl"
sys.path.insert(0, str(BENCH))
from expect import BYPASS_RUN, parse_results  # noqa: E402

SEED = 20261219
# package first: every module imports it
LOGIC = ["mdll_pkg.sv", "acc.sv", "dsm2.sv", "therm.sv", "udiv.sv", "fcount.sv", "bandsearch.sv",
         "gaintrim.sv", "lockdet.sv", "seq.sv", "regs.sv", "fine.sv", "mdll_ctrl.sv"]
# (top, cocotb module)
SUITES = [("mdll_ctrl", "ctrl_cases"), ("mdll_ctrl", "bypass_cases"),
          ("bandsearch", "unit_bandsearch"),
          ("gaintrim", "unit_gaintrim"), ("lockdet", "unit_lockdet"), ("fcount", "unit_fcount"),
          ("udiv", "unit_udiv")]
# suites built with parameters of their top and mdll_ctrl's per-edge log (file LOG_NAME in the
# suite's build folder, its path in the cases' environment as MDLL_CTRL_LOG_FILE)
CONFIGURED = {"bypass_cases": BYPASS_RUN}
LOG_NAME = "mdll_ctrl_edges.txt"
_CASE = re.compile(r"^@cocotb\.test\(\)\s*\nasync def (\w+)", re.M)


class BenchError(RuntimeError):
    """The bench could not run (a tool missing, a compile error, a simulator crash)."""


def case_names(module: str) -> list[str]:
    """The cocotb cases a module defines, in order, read from its source."""
    names = _CASE.findall((BENCH / f"{module}.py").read_text())
    if not names:
        raise BenchError(f"no cases in tests/rtl_bench/{module}.py")
    return names


def run_suite(top: str, module: str, out: Path) -> dict[str, bool]:
    from cocotb_tools.runner import get_runner
    params = CONFIGURED.get(module)
    build = out / (top if params is None else f"{top}_{module}")
    build.mkdir(parents=True, exist_ok=True)
    env = {"PYTHONPATH": os.pathsep.join([str(BENCH), str(ROOT)]),
           "COCOTB_LOG_LEVEL": "INFO"}
    extra: dict = {}
    if params is not None:
        log = build / LOG_NAME
        if log.exists():
            log.unlink()
        extra = {"parameters": params, "defines": {"MDLL_CTRL_LOG": f'"{log}"'}}
        env["MDLL_CTRL_LOG_FILE"] = str(log)
    runner = get_runner("icarus")
    try:
        runner.build(sources=[RTL / f for f in LOGIC], hdl_toplevel=top, build_dir=build,
                     always=True, timescale=("1ns", "1ps"), log_file=build / "build.log",
                     **extra)
    except Exception as exc:                      # compile error
        raise BenchError(f"building {top} failed ({exc}); see {build / 'build.log'}") from exc
    xml = build / f"{module}.results.xml"
    if xml.exists():
        xml.unlink()
    try:
        runner.test(test_module=module, hdl_toplevel=top, build_dir=build, test_dir=build,
                    seed=SEED, results_xml=str(xml), extra_env=env,
                    log_file=build / f"{module}.log")
    except Exception as exc:
        raise BenchError(f"the simulation of {top} stopped ({exc}); see "
                         f"{build / (module + '.log')}") from exc
    return parse_results(xml, case_names(module))


def main(argv: list[str] | None = None) -> int:
    ap = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    ap.add_argument("--out", type=Path, default=None, help="run folder (default $SIGNOFF_DIR "
                    "or build/dev/rtl)")
    ap.add_argument("--only", default=None, help="run only this cocotb module")
    args = ap.parse_args(argv)
    out = args.out or Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "dev" / "rtl")
    out = out.resolve()
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            print(f"bench rtl: {tool} is not on PATH", file=sys.stderr)
            return 2
    try:
        import cocotb  # noqa: F401
        import cocotb_tools.runner  # noqa: F401
    except ImportError as exc:
        print(f"bench rtl: cocotb is not installed ({exc})", file=sys.stderr)
        return 2
    t0 = time.monotonic()
    results: dict[str, bool] = {}
    try:
        for top, module in SUITES:
            if args.only and module != args.only:
                continue
            for name, ok in run_suite(top, module, out).items():
                results[f"{module}.{name}"] = ok
                print(f"case {module}.{name}: {'pass' if ok else 'FAIL'}")
    except (BenchError, RuntimeError) as exc:      # RuntimeError: results missing or garbled
        print(f"bench rtl: {exc}", file=sys.stderr)
        return 2
    failures = sum(not ok for ok in results.values())
    print(f"bench rtl: {len(results)} cases in {time.monotonic() - t0:.1f} s, run folder {out}")
    print(f"cases = {len(results)}")
    print(f"failures = {failures}")
    return 0


if __name__ == "__main__":
    sys.path.insert(0, str(ROOT))
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("rtl")
    sys.exit(main())
