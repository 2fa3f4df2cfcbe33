"""The fine current DAC (circuits/fdac.spice) and its wiring: ports, the mdll instance, and the
decks that hold its code at the fine path's zero."""
import re
from pathlib import Path

import pytest

from tandemrail import blockmeas, deck, model, regbench, spice

FINE = [f"F{k}" for k in range(7)]


def _ports(text: str, name: str) -> list[str]:
    return [p for p in deck.subckt_body(text, name)[0].split()[2:] if "=" not in p]


def _instances(text: str, name: str) -> dict:
    out = {}
    for ln in deck.subckt_body(text, name)[1:]:
        tok = ln.split()
        if tok and tok[0].lower().startswith("x"):
            out[tok[0].lower()] = (tok[1:-1], tok[-1])
    return out


def _leaf(name: str) -> str:
    return (spice.CIRCUITS / f"{name}.spice").read_text()


def test_fdac_and_ldo_ports():
    assert _ports(_leaf("fdac"), "fdac") == ["VDD", "VSS", "NBIAS", *FINE, "IFB"]
    assert _ports(_leaf("ldo"), "ldo") == ["VDD", "VSS", "NBIAS", "VCTRL", "EN", "VDDR", "FB"]
    assert "fdac" in spice.LEAVES


def test_fdac_is_a_leaf_of_kit_devices_with_the_project_rules():
    lines = deck.subckt_body(_leaf("fdac"), "fdac")[1:-1]
    for ln in lines:
        tok = ln.split()
        if not tok or tok[0].startswith("*"):
            continue
        if tok[0].lower().startswith("cw_"):
            continue
        assert tok[0].startswith("X"), ln
        model_name = next(t for t in tok if t.startswith("sky130_fd_pr__"))
        assert model_name in ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt",
                              "sky130_fd_pr__pfet_01v8", "sky130_fd_pr__res_high_po",
                              "sky130_fd_pr__cap_mim_m3_1"), ln
        if "fet" in model_name:
            kv = dict(t.split("=") for t in tok if "=" in t)
            w = float(kv["w"])
            assert kv["nf"] == "1", ln
            assert float(kv["ad"]) == pytest.approx(0.29 * w, rel=1e-3), ln
            assert float(kv["pd"]) == pytest.approx(2 * (w + 0.29), rel=1e-3), ln
            assert kv.get("m", "1") == kv.get("mult", "1"), ln
            if model_name.endswith("lvt"):
                assert w >= 0.42, ln


def test_mdll_wires_fdac_into_the_regulators_feedback_node():
    parents = deck.parents_text()
    ports = _ports(parents, "mdll")
    assert ports[-8:] == ["RSTB", *FINE]
    inst = _instances(parents, "mdll")
    ldo_nets, ldo_cell = inst["xldo"]
    fdac_nets, fdac_cell = inst["xfdac"]
    assert (ldo_cell, fdac_cell) == ("ldo", "fdac")
    assert fdac_nets[-1] == ldo_nets[-1]                 # IFB on the regulator's FB
    assert fdac_nets[2] == inst["xbias"][0][3]          # NBIAS shared with the bias block
    assert fdac_nets[3:10] == FINE


def test_mdll_instance_matches_the_mdll_ports():
    ports = _ports(deck.parents_text(), "mdll")
    nodes = deck.mdll_instance().split()[1:-1]
    assert len(nodes) == len(ports)
    assert [("0" if p == "VSS" else p) for p in ports] == nodes


def test_fine_inputs_hold_the_zero_through_the_drivers():
    assert deck.FINE_ZERO == model.FinePath.MID
    lines = deck.fine_inputs(1.8)
    levels = {}
    for ln in lines:
        m = re.match(r"v_f(\d) n_f\d_src 0 dc (\S+)", ln)
        if m:
            levels[int(m.group(1))] = float(m.group(2))
    assert levels == {0: 0.0, 1: 0.0, 2: 0.0, 3: 0.0, 4: 0.0, 5: 0.0, 6: 1.8}
    assert all(any(ln.startswith(f"r_f{k} ") and ln.split()[2] == f"F{k}" for ln in lines)
               for k in range(7))
    code = deck.fine_inputs(1.8, 0b1010011)
    assert [float(ln.split()[-1]) for ln in code if ln.startswith("v_f")] == \
        [1.8, 1.8, 0.0, 0.0, 1.8, 0.0, 1.8]
    for bad in (-1, 128):
        with pytest.raises(deck.DeckError):
            deck.fine_inputs(1.8, bad)


def test_static_inputs_drive_the_fine_code():
    lines = deck.static_inputs(1.8, band=3, level=7)
    assert lines[-14:] == deck.fine_inputs(1.8)
    assert not any(ln.startswith("v_f") for ln in deck.static_inputs(1.8, 3, 7, fine=None))


def _fdac_on_fb(lines):
    inst = [ln for ln in lines if ln.split()[-1:] == ["fdac"]]
    ldo = [ln for ln in lines if ln.split()[-1:] == ["ldo"]]
    assert len(inst) == 1 and len(ldo) == 1
    assert inst[0].split()[-2] == ldo[0].split()[-2] == "FB"
    assert inst[0].split()[4:11] == FINE
    for ln in deck.fine_inputs(1.8):
        assert ln in lines


def test_reg_and_model_tuning_decks_hold_fdac_at_the_zero(tmp_path):
    _fdac_on_fb(regbench._ldo_body(1.8, 1.1, 1.8, ["rload VDDR 0 1k"]))
    env = blockmeas.Env(header=Path("h"), netlist=Path("n"), run_dir=tmp_path, corner="tt",
                        vdd=1.8)
    _fdac_on_fb(blockmeas.tuning_body(env, 7, ["rload VDDR 0 1k"]))
