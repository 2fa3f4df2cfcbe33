"""Bench flow's report parsing (tandemrail.flowreport) and its script (benches/flow.py).

The fixtures in tests/cases/flow/ are excerpts of a real run of the stock OpenROAD flow on
mdll_ctrl (flow/config.mk, flow/constraint.sdc; the tree of 6a37c64): 6_final.sdc (the header,
both clocks, a few port delays, the exceptions, the environment and the derates, as write_sdc
wrote them), 6_report.json (its finish__timing__* and instance counts) and 5_2_route.json (its
detailedroute__* metrics); 2_1_floorplan.log is written in the form of a stage log's end (its time
line). Every case that breaks a file must make the reader raise: a missing or unreadable figure is
never a zero or a pass.
"""
from __future__ import annotations

import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT))
from tandemrail import flowreport as fr  # noqa: E402

SDC = (CASES / "6_final.sdc").read_text()
REPORT = json.loads((CASES / "6_report.json").read_text())
ROUTE = json.loads((CASES / "5_2_route.json").read_text())


def work_tree(tmp_path: Path, sdc: str | None = SDC, report: dict | str | None = REPORT,
              route: dict | str | None = ROUTE) -> Path:
    """A WORK_HOME laid out as the flow leaves it, with the given files (None: left out)."""
    res, logs = fr.results_dir(tmp_path), fr.logs_dir(tmp_path)
    res.mkdir(parents=True)
    logs.mkdir(parents=True)
    if sdc is not None:
        (res / "6_final.sdc").write_text(sdc)
    for name, data in (("6_report.json", report), ("5_2_route.json", route)):
        if data is not None:
            (logs / name).write_text(data if isinstance(data, str) else json.dumps(data))
    return tmp_path


# ---- the real excerpts

def test_period_of_each_clock():
    assert fr.period_ns(SDC, "clk") == 10.0
    assert fr.period_ns(SDC, "div") == 8.0


def test_derate_written_as_one_line_a_side():
    # write_sdc folds the four lines of flow/constraint.sdc into -early 0.95 and -late 1.05
    assert fr.derate_pct(SDC) == pytest.approx(5.0)


def test_slacks_and_route_of_the_real_run():
    s = fr.slacks_ns(REPORT)
    assert s == {"setup_slack_ns": pytest.approx(-9.55253), "hold_slack_ns": pytest.approx(0.125707)}
    r = fr.route_violations(ROUTE)
    assert r == {"route_drc_errors": 0, "route_antenna_nets": 0, "route_violations": 0}


def test_figures_from_a_work_tree(tmp_path):
    figs = fr.figures(work_tree(tmp_path))
    assert figs["period_ns"] == 10.0
    assert figs["derate_pct"] == pytest.approx(5.0)
    assert figs["setup_slack_ns"] == pytest.approx(-9.55253)
    assert figs["hold_slack_ns"] == pytest.approx(0.125707)
    assert figs["route_violations"] == 0


def test_violations_add_up():
    route = dict(ROUTE, **{"detailedroute__route__drc_errors": 3,
                           "detailedroute__antenna__violating__nets": 2})
    assert fr.route_violations(route)["route_violations"] == 5


# ---- derates: every kind and side, split or joined

def test_derate_four_lines_and_the_least():
    sdc = ("set_timing_derate -early -cell_delay 0.95\nset_timing_derate -late -cell_delay 1.05\n"
           "set_timing_derate -early -net_delay 0.97\nset_timing_derate -late -net_delay 1.08\n")
    assert fr.derate_pct(sdc) == pytest.approx(3.0)


@pytest.mark.parametrize("sdc", [
    "",                                                                     # none at all
    "set_timing_derate -late 1.05\n",                                       # no early
    "set_timing_derate -early 0.95\nset_timing_derate -late -cell_delay 1.05\n",   # no late net
    "set_timing_derate -early 1.0\nset_timing_derate -late 1.05\n",         # early of 1
    "set_timing_derate -early 0.95\nset_timing_derate -late 0.99\n",        # late below 1
    "set_timing_derate -early 0.95 -data\nset_timing_derate -late 1.05\n",  # clock paths early
    "set_timing_derate -early x\nset_timing_derate -late 1.05\n",           # not a number
    "# set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n",      # a comment
])
def test_derate_missing_or_wrong_raises(sdc):
    with pytest.raises(fr.FlowReportError):
        fr.derate_pct(sdc)


def test_derate_on_instances_is_not_the_global_one():
    sdc = ("set_timing_derate -early 0.95\nset_timing_derate -late 1.05\n"
           "set_timing_derate -late -cell_delay 1.10 [get_cells u1]\n")
    assert fr.derate_pct(sdc) == pytest.approx(5.0)


# ---- periods

@pytest.mark.parametrize("sdc", [
    "create_clock -name div -period 8.0 [get_ports {div}]\n",              # no clk
    "create_clock -name clk [get_ports {clk}]\n",                           # no period
    "create_clock -name clk -period ten [get_ports {clk}]\n",               # not a number
    "create_clock -name clk -period 10 [get_ports {clk}]\n"
    "create_clock -name clk -period 12 [get_ports {clk}]\n",                # twice
])
def test_period_missing_or_wrong_raises(sdc):
    with pytest.raises(fr.FlowReportError):
        fr.period_ns(sdc, "clk")


# ---- metrics

@pytest.mark.parametrize("key", ["finish__timing__setup__ws", "finish__timing__hold__ws"])
@pytest.mark.parametrize("value", [None, "-1.2", "nan", True, "missing"])
def test_slack_missing_or_not_a_number_raises(key, value):
    report = dict(REPORT)
    if value == "missing":
        del report[key]
    else:
        report[key] = float("nan") if value == "nan" else value
    with pytest.raises(fr.FlowReportError):
        fr.slacks_ns(report)


@pytest.mark.parametrize("key", ["detailedroute__route__drc_errors",
                                 "detailedroute__antenna__violating__nets"])
@pytest.mark.parametrize("value", ["missing", None, -1, 1.5, "0"])
def test_route_count_missing_or_wrong_raises(key, value):
    route = dict(ROUTE)
    if value == "missing":
        del route[key]
    else:
        route[key] = value
    with pytest.raises(fr.FlowReportError):
        fr.route_violations(route)


@pytest.mark.parametrize("part", ["sdc", "report", "route"])
def test_a_missing_file_raises(tmp_path, part):
    work = work_tree(tmp_path, **{part: None})
    with pytest.raises(fr.FlowReportError):
        fr.figures(work)


@pytest.mark.parametrize("part", ["report", "route"])
def test_a_file_that_is_not_json_raises(tmp_path, part):
    work = work_tree(tmp_path, **{part: '{"finish__timing__setup__ws": '})
    with pytest.raises(fr.FlowReportError):
        fr.figures(work)


# ---- the stage times

def _logs(tmp_path: Path, logs: dict[str, str]) -> Path:
    d = fr.logs_dir(tmp_path)
    d.mkdir(parents=True)
    for name, text in logs.items():
        (d / name).write_text(text)
    return tmp_path


def test_stage_times_of_the_fixture_and_a_sum(tmp_path):
    log = (CASES / "2_1_floorplan.log").read_text()
    two = ("Elapsed time: 1:02:03.50[h:]min:sec. CPU time: user 100.25 sys 0.75 (2%). x\n"
           "Elapsed time: 0:10.00[h:]min:sec. CPU time: user 20.00 sys 1.00 (210%). x\n")
    times = fr.stage_times(_logs(tmp_path, {"2_1_floorplan.log": log, "5_2_route.log": two}))
    assert list(times) == ["2_1_floorplan", "5_2_route"]
    assert times["2_1_floorplan"] == pytest.approx((40.12, 38.75))
    assert times["5_2_route"] == pytest.approx((3723.5 + 10.0, 122.0))


@pytest.mark.parametrize("text", [
    "no time line here\n",
    "Elapsed time: 0:4x.12[h:]min:sec. CPU time: user 37.50 sys 1.25 (96%). x\n",
    "Elapsed time: 40.12[h:]min:sec. CPU time: user 37.50 sys 1.25 (96%). x\n",
    "Elapsed time: 0:40.12[h:]min:sec. CPU time: user nan sys 1.25 (96%). x\n",
])
def test_stage_times_garbled_or_unfinished_raises(tmp_path, text):
    with pytest.raises(fr.FlowReportError):
        fr.stage_times(_logs(tmp_path, {"3_3_place_gp.log": text}))


def test_stage_times_without_logs_raises(tmp_path):
    with pytest.raises(fr.FlowReportError):
        fr.stage_times(tmp_path)


# ---- the script

def test_script_reads_corners_and_caps_cores():
    sys.path.insert(0, str(ROOT / "benches"))
    import flow as bench  # noqa: E402
    assert bench.corners(bench.CONFIG) == ["slow", "cold", "fast"]
    assert 1 <= bench.num_cores() <= 4


def test_config_and_sdc_as_the_rows_need():
    """The period and derates that the rows flow_period and flow_derate read come from
    flow/constraint.sdc, whose first `set clk_period` line feeds ABC; the corners' Liberty, the
    hold margin and the router's seed are set."""
    sdc = (ROOT / "flow" / "constraint.sdc").read_text()
    first = [ln for ln in sdc.splitlines() if ln.strip() and not ln.startswith("#")][0]
    assert first.split() == ["set", "clk_period", "10.0"]
    assert fr.derate_pct(sdc) == pytest.approx(5.0)
    cfg = (ROOT / "flow" / "config.mk").read_text()
    for lib in ("ss_100C_1v60", "ss_n40C_1v60", "ff_n40C_1v95"):
        assert f"sky130_fd_sc_hd__{lib}.lib" in cfg
    assert "HOLD_SLACK_MARGIN" in cfg and "OR_SEED" in cfg
    assert "-march=native" not in cfg


def test_script_fails_without_the_flow(tmp_path):
    """With $FLOW_HOME unset the script exits non-zero and prints no figure."""
    env = {k: v for k, v in __import__("os").environ.items() if k != "FLOW_HOME"}
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--out",
                        str(tmp_path)], capture_output=True, text=True, env=env)
    assert p.returncode != 0
    assert " = " not in p.stdout


def test_script_fails_when_make_fails(tmp_path):
    """A flow that stops (here a FLOW_HOME whose Makefile fails at once) exits non-zero with no
    figure, and the reports of an earlier run in that folder are not read."""
    fake = tmp_path / "orfs"
    fake.mkdir()
    (fake / "Makefile").write_text("all:\n\t@echo stopped; exit 3\n")
    out = tmp_path / "run"
    stale = work_tree(out / "flow")           # an earlier run's reports, all readable
    assert fr.figures(stale)["period_ns"] == 10.0
    env = dict(__import__("os").environ, FLOW_HOME=str(fake), PDK_ROOT=str(tmp_path))
    env.pop("SIGNOFF_DIR", None)
    if shutil.which("make") is None:
        pytest.fail("make is not installed")
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--out", str(out)],
                       capture_output=True, text=True, env=env)
    assert p.returncode != 0
    assert " = " not in p.stdout
    assert not (fr.results_dir(out / "flow") / "6_final.sdc").exists()


def test_script_prints_the_figures_of_a_finished_flow(tmp_path):
    """main() end to end on a stand-in FLOW_HOME whose make leaves the fixtures where the flow
    leaves its reports: every row's figure is printed once, as the fixtures give it."""
    fake = tmp_path / "orfs"
    fake.mkdir()
    res = "$(WORK_HOME)/results/sky130hd/mdll_ctrl/base"
    logs = "$(WORK_HOME)/logs/sky130hd/mdll_ctrl/base"
    (fake / "Makefile").write_text(
        "all:\n"
        f"\tmkdir -p {res} {logs}\n"
        f"\tcp {CASES}/6_final.sdc {res}/\n"
        f"\tcp {CASES}/6_report.json {CASES}/5_2_route.json {CASES}/2_1_floorplan.log {logs}/\n")
    env = dict(__import__("os").environ, FLOW_HOME=str(fake), PDK_ROOT=str(tmp_path))
    env.pop("SIGNOFF_DIR", None)
    p = subprocess.run([sys.executable, str(ROOT / "benches" / "flow.py"), "--out",
                        str(tmp_path / "run")], capture_output=True, text=True, env=env)
    assert p.returncode == 0, p.stderr
    figs = {}
    for line in p.stdout.splitlines():
        name, _, value = line.partition(" = ")
        assert name not in figs
        figs[name] = float(value)
    assert figs["period_ns"] == 10.0
    assert figs["derate_pct"] == pytest.approx(5.0)
    assert figs["setup_slack_ns"] == pytest.approx(-9.5525)
    assert figs["hold_slack_ns"] == pytest.approx(0.1257)
    assert figs["route_violations"] == 0
    assert figs["flow_cores"] == min(len(__import__("os").sched_getaffinity(0)), 4)
    assert "flow_wall_s" in figs and "flow_cpu_s" in figs
    assert "stage 2_1_floorplan: 40.1 s of wall time, 38.8 s of CPU" in p.stderr


def test_flow_env_drops_a_parent_makes_jobserver(monkeypatch):
    sys.path.insert(0, str(ROOT / "benches"))
    import flow as bench  # noqa: E402
    monkeypatch.setenv("MAKEFLAGS", " -j2 --jobserver-auth=3,4")
    monkeypatch.setenv("MAKELEVEL", "2")
    monkeypatch.setenv("FLOW_HOME", "/x")
    env = bench.flow_env()
    assert "MAKEFLAGS" not in env and "MAKELEVEL" not in env
    assert env["FLOW_HOME"] == "/x"
