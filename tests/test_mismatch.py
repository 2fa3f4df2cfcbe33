"""benches/mismatch.py (make mismatch): a sample's figure is read once and whole, the statistics
are the sample's, and a sample without a figure is named and fails the run."""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
import mismatch  # noqa: E402  (benches/mismatch.py)

LOG = ("detector: band 7, DAC level 7 (VDDR of the tuning path's operating point), VDDR 1.1475 V: "
       "threshold skew {skew:+.2f} ps (bracket 0.25 ps, 10 steps, 20.0 s)\noffset_ps = {off:.3f}\n")


def _sample(base: Path, name: str, text: str | None) -> None:
    d = base / "spec" / "detector" / name
    d.mkdir(parents=True)
    if text is not None:
        (d / "command.log").write_text(text)




def test_collect_and_stats(tmp_path):
    for i, s in enumerate([-1.0, 1.0, 3.0], start=1):
        _sample(tmp_path, f"tt_sample_{i}", LOG.format(skew=s, off=abs(s)))
    _sample(tmp_path, "ss_sample_1", LOG.format(skew=-6.0, off=6.0))
    by_corner, failed = mismatch.collect(tmp_path)
    assert failed == []
    assert sorted(by_corner) == ["ss", "tt"]
    mean, sigma = mismatch.stats([s for _, s, _ in by_corner["tt"]])
    assert mean == pytest.approx(1.0, rel=0, abs=1e-12)
    assert sigma == pytest.approx(2.0, rel=0, abs=1e-12)      # n - 1: a factor of two shows
    assert mismatch.main([str(tmp_path)]) == 0
    rows = (tmp_path / "mismatch.csv").read_text().splitlines()
    assert rows[0] == "corner,sample,threshold_skew_ps,offset_ps" and len(rows) == 5


@pytest.mark.parametrize("text", [None, "detector: no threshold: x\n",
                                  LOG.format(skew=1.0, off=1.0) * 2,
                                  LOG.format(skew=1.0, off=3.0)])
def test_sample_without_one_figure_fails(tmp_path, text):
    _sample(tmp_path, "tt_sample_1", LOG.format(skew=0.5, off=0.5))
    _sample(tmp_path, "tt_sample_2", text)
    by_corner, failed = mismatch.collect(tmp_path)
    assert len(failed) == 1 and failed[0].startswith("tt_sample_2")
    assert mismatch.main([str(tmp_path)]) == 1


def test_no_run_fails(tmp_path):
    assert mismatch.main([str(tmp_path)]) == 1
