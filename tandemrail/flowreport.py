"""The figures of bench flow (benches/flow.py), read from the stock OpenROAD flow's own files.

The flow (make -C $FLOW_HOME DESIGN_CONFIG=flow/config.mk) leaves, under its WORK_HOME:
  results/sky130hd/mdll_ctrl/base/6_final.sdc   the constraints as the flow wrote them at the end
                                                 (create_clock and set_timing_derate lines)
  logs/sky130hd/mdll_ctrl/base/6_report.json    the final report's metrics: finish__timing__setup__ws
                                                 and finish__timing__hold__ws, the worst over the
                                                 CORNERS of flow/config.mk
  logs/sky130hd/mdll_ctrl/base/5_2_route.json   detailed routing: detailedroute__route__drc_errors,
                                                 detailedroute__antenna__violating__nets
  logs/sky130hd/mdll_ctrl/base/<stage>.log      each stage's log, which ends in the flow's line
                                                 "Elapsed time: M:SS.ss[h:]min:sec. CPU time: user U
                                                 sys S (..)": the stage times (stage_times)

Every reader raises FlowReportError when its file is missing or a value it needs is absent or not a
number: the bench then exits non-zero and prints no figure (never a zero or a pass).
"""
from __future__ import annotations

import json
import math
import re
from pathlib import Path

PLATFORM = "sky130hd"
DESIGN = "mdll_ctrl"
VARIANT = "base"


class FlowReportError(RuntimeError):
    """A report of the flow is missing, or a figure in it cannot be read."""


def results_dir(work: Path) -> Path:
    return Path(work) / "results" / PLATFORM / DESIGN / VARIANT


def logs_dir(work: Path) -> Path:
    return Path(work) / "logs" / PLATFORM / DESIGN / VARIANT


def _read(path: Path) -> str:
    try:
        return Path(path).read_text()
    except OSError as err:
        raise FlowReportError(f"the flow's report {path} cannot be read: {err}") from None


def _number(text: str, what: str) -> float:
    try:
        value = float(text)
    except (TypeError, ValueError):
        raise FlowReportError(f"{what}: {text!r} is not a number") from None
    if not math.isfinite(value):
        raise FlowReportError(f"{what}: {text!r} is not a finite number")
    return value


def _tcl_words(line: str) -> list[str]:
    """A Tcl command's words, with a bracketed or braced word kept whole (enough for write_sdc)."""
    words, word, depth = [], "", 0
    for ch in line.strip():
        if ch in "[{":
            depth += 1
        elif ch in "]}":
            depth -= 1
        if ch.isspace() and depth == 0:
            if word:
                words.append(word)
            word = ""
        else:
            word += ch
    if word:
        words.append(word)
    return words


def _sdc_commands(sdc: str) -> list[list[str]]:
    """The SDC's commands as word lists, continuation lines joined and comments left out."""
    joined = re.sub(r"\\\n", " ", sdc)
    return [_tcl_words(line) for line in joined.splitlines()
            if line.strip() and not line.lstrip().startswith("#")]


def period_ns(sdc: str, clock: str = "clk") -> float:
    """The period of `clock` in the flow's written SDC (create_clock -name CLOCK -period P)."""
    found = []
    for words in _sdc_commands(sdc):
        if not words or words[0] != "create_clock":
            continue
        opts = dict(zip(words[1::1], words[2::1]))
        if opts.get("-name") == clock:
            if "-period" not in opts:
                raise FlowReportError(f"create_clock of {clock} has no -period")
            found.append(_number(opts["-period"], f"the period of {clock}"))
    if len(found) != 1:
        raise FlowReportError(f"the SDC creates clock {clock} {len(found)} times, not once")
    return found[0]


def derate_pct(sdc: str) -> float:
    """The least on-chip variation derate, in %, over early and late on cell and net delays.

    Each of the four (early cell, late cell, early net, late net) must be set by a
    set_timing_derate in the written SDC (for data and clock paths alike, or for each of them
    where the SDC names -data or -clock), early below 1 and late above it; the figure is the least
    of 100 x |1 - factor| over all of them. A missing one, or an early factor of 1 or more, is an
    error (no derate is no figure)."""
    seen: dict[tuple[str, str, str], float] = {}
    for words in _sdc_commands(sdc):
        if not words or words[0] != "set_timing_derate":
            continue
        flags = [w for w in words[1:] if w.startswith("-")]
        values = [w for w in words[1:] if not w.startswith("-")]
        if len(values) != 1:
            # an object list after the factor (set_timing_derate on instances) is not the global one
            continue
        factor = _number(values[0], "a set_timing_derate factor")
        sides = [s for s in ("early", "late") if f"-{s}" in flags]
        kinds = [k for k in ("cell_delay", "net_delay") if f"-{k}" in flags]
        if "-cell_check" in flags and not kinds:
            continue
        paths = [p for p in ("data", "clock") if f"-{p}" in flags] or ["data", "clock"]
        for side in sides or ["early", "late"]:
            for kind in kinds or ["cell_delay", "net_delay"]:
                for path in paths:
                    seen[(side, kind, path)] = factor
    pct = []
    for side in ("early", "late"):
        for kind in ("cell_delay", "net_delay"):
            for path in ("data", "clock"):
                if (side, kind, path) not in seen:
                    raise FlowReportError(f"the SDC sets no {side} {kind} derate on {path} paths")
                factor = seen[(side, kind, path)]
                if (side == "early" and factor >= 1.0) or (side == "late" and factor <= 1.0):
                    raise FlowReportError(f"the {side} {kind} derate on {path} paths is {factor}")
                pct.append(round(100.0 * abs(1.0 - factor), 9))
    return min(pct)


def _metrics(path: Path) -> dict:
    try:
        data = json.loads(_read(path))
    except json.JSONDecodeError as err:
        raise FlowReportError(f"{path} is not JSON: {err}") from None
    if not isinstance(data, dict):
        raise FlowReportError(f"{path} holds no metrics")
    return data


def _metric(data: dict, key: str, where: str) -> float:
    if key not in data:
        raise FlowReportError(f"{where} has no {key}")
    value = data[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowReportError(f"{where}: {key} is {value!r}, not a number")
    return _number(value, key)


def slacks_ns(report: dict, where: str = "6_report.json") -> dict[str, float]:
    """setup_slack_ns and hold_slack_ns: the final report's worst setup and hold slack, which the
    flow takes over every corner of CORNERS and every path group (clock groups, the crossing's and
    the reset's bounds, recovery and removal)."""
    return {f"{check}_slack_ns": _metric(report, f"finish__timing__{check}__ws", where)
            for check in ("setup", "hold")}


def route_violations(route: dict, where: str = "5_2_route.json") -> dict[str, int]:
    """Detailed routing's DRC errors and antenna-violating nets after its repairs, and their sum
    (route_violations)."""
    out = {}
    for name, key in (("route_drc_errors", "detailedroute__route__drc_errors"),
                      ("route_antenna_nets", "detailedroute__antenna__violating__nets")):
        value = _metric(route, key, where)
        if value < 0 or value != int(value):
            raise FlowReportError(f"{where}: {key} is {value}, not a count")
        out[name] = int(value)
    out["route_violations"] = out["route_drc_errors"] + out["route_antenna_nets"]
    return out


def figures(work: Path, clock: str = "clk") -> dict[str, float]:
    """Every figure of the bench from a finished flow's WORK_HOME (FlowReportError if any is
    missing)."""
    sdc = _read(results_dir(work) / "6_final.sdc")
    out: dict[str, float] = {"period_ns": period_ns(sdc, clock), "derate_pct": derate_pct(sdc)}
    out.update(slacks_ns(_metrics(logs_dir(work) / "6_report.json")))
    out.update(route_violations(_metrics(logs_dir(work) / "5_2_route.json")))
    return out


_TIME = re.compile(r"^Elapsed time: (\S+)\[h:\]min:sec\. CPU time: user (\S+) sys (\S+) ", re.M)


def _clock_s(text: str, where: str) -> float:
    """[h:]m:ss.ss as the flow's time line writes it, in seconds."""
    parts = text.split(":")
    if not 2 <= len(parts) <= 3:
        raise FlowReportError(f"{where}: elapsed time {text!r} is not [h:]m:ss")
    secs = 0.0
    for part in parts:
        secs = 60.0 * secs + _number(part, f"{where}: elapsed time {text!r}")
    return secs


def stage_times(work: Path) -> dict[str, tuple[float, float]]:
    """Each stage's (wall, CPU) in seconds from its log (CPU: user plus system), in the order of
    the stages' names (1_1_yosys_canonicalize ... 6_report); a log holding several time lines (a
    stage of several tool runs) sums them. FlowReportError when there is no stage log, or when a
    log has no time line or one that cannot be read (a stage that stopped)."""
    logs = sorted(Path(logs_dir(work)).glob("*.log")) if Path(logs_dir(work)).is_dir() else []
    if not logs:
        raise FlowReportError(f"no stage log in {logs_dir(work)}")
    out = {}
    for log in logs:
        found = _TIME.findall(_read(log))
        if not found:
            raise FlowReportError(f"{log.name} has no time line: the stage did not finish")
        wall = sum(_clock_s(w, log.name) for w, _, _ in found)
        cpu = sum(_number(u, f"{log.name}: user time") + _number(t, f"{log.name}: system time")
                  for _, u, t in found)
        out[log.stem] = (wall, cpu)
    return out
