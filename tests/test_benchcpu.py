"""tandemrail.benchcpu: the CI command's CPU summary, on run folders written here."""
import json
import subprocess
import sys
from pathlib import Path

import pytest

from tandemrail import benchcpu

ROOT = Path(__file__).resolve().parent.parent


def _run(folder: Path, rel: str, rec: dict | None, text: str | None = None) -> Path:
    run = folder / rel
    run.mkdir(parents=True)
    (run / "command.log").write_text("figures\n")
    if rec is not None:
        (run / benchcpu.RECORD).write_text(json.dumps(rec))
    elif text is not None:
        (run / benchcpu.RECORD).write_text(text)
    return run


def test_sums_and_longest_in_both_orders(tmp_path):
    # two runs of one bench with unequal times, written in both orders
    for order in ((30.0, 90.0), (90.0, 30.0)):
        top = tmp_path / f"o{order[0]:.0f}"
        for i, wall in enumerate(order):
            _run(top, f"mdll/spec/osc/p{i}", {"bench": "osc", "child_cpu_s": wall * 2,
                                              "self_cpu_s": 1.0, "wall_s": wall})
        benches, missing = benchcpu.collect(top)
        b = benches["mdll spec osc"]
        assert missing == []
        assert b["runs"] == 2
        assert b["cpu_s"] == pytest.approx(2 * 30 + 2 * 90 + 2.0)
        assert b["wall_max_s"] == 90.0
        assert b["longest"].name == f"p{order.index(90.0)}"


def test_fault_reruns_apart(tmp_path):
    _run(tmp_path, "mdll/spec/model/tt", {"bench": "model", "child_cpu_s": 60, "self_cpu_s": 0,
                                          "wall_s": 60})
    _run(tmp_path, "mdll/faults/lpf/model/tt", {"bench": "model", "child_cpu_s": 120,
                                                "self_cpu_s": 0, "wall_s": 120})
    benches, _ = benchcpu.collect(tmp_path)
    assert benches["mdll spec model"]["cpu_s"] == 60
    assert benches["mdll faults lpf model"]["cpu_s"] == 120
    lines = benchcpu.summary_lines(tmp_path, wall_s=600)
    assert lines[-1] == "wall time of the whole command: 10.0 min"
    assert any(ln.startswith("sum") and ln.split()[2] == "3.0" for ln in lines)


def test_missing_and_garbled_records_are_listed_not_zero(tmp_path):
    _run(tmp_path, "mdll/spec/loop/ff", None)                       # stopped at its bound
    _run(tmp_path, "mdll/spec/loop/tt", None, text="{not json")
    _run(tmp_path, "mdll/spec/loop/ss", {"bench": "loop", "child_cpu_s": -5, "self_cpu_s": 0,
                                         "wall_s": 1})
    benches, missing = benchcpu.collect(tmp_path)
    assert benches == {}
    assert sorted(m.name for m in missing) == ["ff", "ss", "tt"]
    assert "3 run(s) without a CPU record" in benchcpu.summary_lines(tmp_path)[-1]


def test_install_writes_the_record(tmp_path):
    code = ("import subprocess, sys; from tandemrail import benchcpu; benchcpu.install('demo'); "
            "subprocess.run([sys.executable, '-c', 'sum(range(20000000))'])")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         env={"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_CORNER": "tt",
                              "PATH": "/usr/bin:/bin"}, check=True)
    rec = benchcpu.read_record(tmp_path / benchcpu.RECORD)
    assert rec["bench"] == "demo" and rec["corner"] == "tt"
    assert rec["child_cpu_s"] > 0
    assert "=" not in out.stderr          # a progress line, never a figure
    assert out.stderr.startswith("bench demo: simulators' CPU")


def test_not_a_folder_fails(tmp_path):
    assert benchcpu.main([str(tmp_path / "none")]) == 2


@pytest.mark.parametrize("nice, more", [(0, 0), (3, 3)])
def test_install_sets_the_niceness(tmp_path, nice, more):
    code = ("import os; from tandemrail import benchcpu; n0 = os.nice(0); "
            f"benchcpu.install('demo', nice={nice}); print(os.nice(0) - n0)")
    out = subprocess.run([sys.executable, "-c", code], cwd=ROOT, capture_output=True, text=True,
                         env={"PATH": "/usr/bin:/bin"}, check=True)
    assert int(out.stdout.strip()) == more
