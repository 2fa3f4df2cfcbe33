"""benches/ripple.py (make ripple): how it finds a bench model run's points and reads the figure
that each printed; a missing or doubled figure fails."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import ripple  # noqa: E402  (benches/ripple.py)


def _point(base: Path, name: str, log: str | None) -> Path:
    d = base / "spec" / "model" / name
    d.mkdir(parents=True)
    if log is not None:
        (d / "command.log").write_text(log)
    return d


def test_points_sorted_with_fref(tmp_path):
    _point(tmp_path, "tt_fref_mhz_80.0", "")
    _point(tmp_path, "ff_fref_mhz_50", "")
    (tmp_path / "spec" / "model" / "notes").mkdir()
    got = ripple.points(tmp_path)
    assert [(c, f) for c, f, _ in got] == [("ff", 50e6), ("tt", 80e6)]


def test_points_missing_run_fails(tmp_path):
    with pytest.raises(ripple.RippleError):
        ripple.points(tmp_path)
    (tmp_path / "spec" / "model").mkdir(parents=True)
    with pytest.raises(ripple.RippleError):
        ripple.points(tmp_path)


def test_printed_dj_reads_one_line(tmp_path):
    d = _point(tmp_path, "ss_fref_mhz_80.0", "model: x\nsupply_dj_ps = 5.3190\nbw_mhz = 0.4\n")
    assert ripple.printed_dj(d) == 5.319


@pytest.mark.parametrize("log", [None, "rj_ps = 3\n", "supply_dj_ps = 1\nsupply_dj_ps = 2\n"])
def test_printed_dj_missing_or_doubled_fails(tmp_path, log):
    d = _point(tmp_path, "tt_fref_mhz_50.0", log)
    with pytest.raises(ripple.RippleError):
        ripple.printed_dj(d)


def test_sweep_point_without_record_fails(tmp_path):
    d = _point(tmp_path, "tt_fref_mhz_80.0", "supply_dj_ps = 7.0\n")
    with pytest.raises(ripple.RippleError):
        ripple.sweep_point(d, 80e6)


def test_finer_sweep_has_twenty_a_decade():
    from tandemrail import model as m
    f = m.supply_points(per_decade=ripple.PER_DECADE)
    assert f[0] == pytest.approx(100e3, rel=1e-12, abs=0)
    assert f[-1] == pytest.approx(50e6, rel=1e-12, abs=0)
    assert len(f) == 55
