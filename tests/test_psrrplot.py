"""tandemrail.psrrplot: it takes every corner's curve of a bench reg run and fails where one is
missing."""
from __future__ import annotations

import pytest

from tandemrail import psrrplot


def _corner(base, corner, csv=True):
    d = base / "spec" / "reg" / corner
    d.mkdir(parents=True)
    if csv:
        (d / "psrr.csv").write_text("frequency_hz,psrr_db\n100000,38.5\n1000000,40.0\n")


def test_curves_by_corner(tmp_path):
    _corner(tmp_path, "tt")
    _corner(tmp_path, "ff")
    got = psrrplot.curves(tmp_path)
    assert list(got) == [psrrplot.CORNER_LABELS["tt"], psrrplot.CORNER_LABELS["ff"]]


def test_missing_curve_or_run_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        psrrplot.curves(tmp_path)
    _corner(tmp_path, "tt")
    _corner(tmp_path, "ss", csv=False)
    with pytest.raises(FileNotFoundError):
        psrrplot.curves(tmp_path)
    assert psrrplot.main([str(tmp_path / "x.png"), str(tmp_path), "t"]) == 1
