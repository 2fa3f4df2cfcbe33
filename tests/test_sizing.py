"""Table reader and width lookup of tandemrail/sizing.py, on small synthetic tables (no ngspice)."""
import math

import numpy as np
import pytest

from tandemrail import sizing


def _gmid_rows():
    # two lengths; id/W = 10 * exp(-gm_id / 5) uA/um on a gm/ID falling with VGS, so that the
    # log-linear interpolation is exact; the first row of L = 0.15 is a subthreshold kink
    rows = []
    for l, scale in ((0.15, 1.0), (0.5, 0.5)):
        rows.append([l, 0.0, 1e-6, 20.0, 1.0, 20.0, 0.001, 0.7])
        for k, g in enumerate([25.0, 20.0, 15.0, 10.0, 5.0]):
            idw = scale * 10 * math.exp(-g / 5)
            rows.append([l, 0.2 + 0.2 * k, idw, g, 0.5, g / 0.5, 1.0 + k, 0.7])
    return rows


def _write(tmp_path, name="gmid_nfet_01v8"):
    sizing.write_table(tmp_path / f"{name}.csv", "synthetic test table", sizing.GMID_COLUMNS,
                       _gmid_rows())
    return tmp_path / f"{name}.csv"


def test_load_table_round_trip(tmp_path):
    _write(tmp_path)
    tab = sizing.load_table("gmid_nfet_01v8", tmp_path)
    assert list(tab) == sizing.GMID_COLUMNS
    assert all(isinstance(v, np.ndarray) for v in tab.values())
    assert len(tab["vgs"]) == 12
    assert tab["L_um"][0] == 0.15 and tab["L_um"][-1] == 0.5
    assert tab["gm_id"][1] == pytest.approx(25.0)


def test_load_table_string_column(tmp_path):
    rows = [["nfet_01v8", 0.15, 2.0, 1.0, 100.0, 90.0, 110.0, 0.5]]
    sizing.write_table(tmp_path / "delay_inv.csv", "synthetic", sizing.DELAY_COLUMNS, rows)
    tab = sizing.load_table(tmp_path / "delay_inv.csv")
    assert tab["device"][0] == "nfet_01v8"
    assert tab["tpd_ps"][0] == pytest.approx(100.0)


def test_width_for_known_answers(tmp_path):
    _write(tmp_path)
    # on a tabulated point: gm/ID = 10 at L = 0.15 gives id/W = 10 e^-2 uA/um
    w = sizing.width_for("nfet_01v8", 0.15, 10.0, 50.0, tables_dir=tmp_path)
    assert w == pytest.approx(50.0 / (10 * math.exp(-2)), rel=1e-5)  # the table keeps 6 significant digits
    # between points (log-linear, exact for this table) and at the other length
    w = sizing.width_for("sky130_fd_pr__nfet_01v8", 0.5, 12.5, 10.0, tables_dir=tmp_path)
    assert w == pytest.approx(10.0 / (5 * math.exp(-2.5)), rel=1e-5)  # the table keeps 6 significant digits


def test_width_for_out_of_range(tmp_path):
    _write(tmp_path)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_01v8", 0.15, 30.0, 10.0, tables_dir=tmp_path)
    with pytest.raises(ValueError):
        sizing.width_for("nfet_01v8", 0.3, 10.0, 10.0, tables_dir=tmp_path)


@pytest.mark.parametrize("garble", ["marker", "field", "text", "nan", "short"])
def test_garbled_table_raises(tmp_path, garble):
    path = _write(tmp_path)
    lines = path.read_text().splitlines()
    if garble == "marker":
        lines[0] = "# hand-edited table"
    elif garble == "field":
        lines[5] = lines[5] + ",1.0"
    elif garble == "text":
        lines[6] = lines[6].replace(lines[6].split(",")[3], "abc")
    elif garble == "nan":
        lines[7] = lines[7].replace(lines[7].split(",")[2], "nan")
    else:
        lines = lines[:3]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(sizing.TableError):
        sizing.load_table(path)
