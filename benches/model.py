"""Bench model: this corner's blocks measured on transistors, then the phase-domain model of the
realigned loop at $SIGNOFF_FREF_MHZ. Prints rj_ps, supply_dj_ps, bw_mhz and lock_us as the locked
limits file defines them (every jitter figure is an estimate of the model, from simulated
sensitivities and device noise: ngspice's devices are silent in transient).

Decks (tandemrail/blockmeas.py), each built from $SIGNOFF_HEADER and $SIGNOFF_NETLIST (the leaves)
with the parents of circuits/, in $SIGNOFF_DIR; nothing is cached or shared between runs. Every
deck with the regulator has fdac on its feedback node, held at code 64 (the fine path's zero)
except where a step says otherwise:
  1. tuning_dc     bias, idac, lpf, ldo with the ring's equivalent on VDDR: VDDR at DAC levels 0..14
  2. ring_scan     the ring's core (mux, dcells, banks) from an ideal VDDR: bands 0, 5, 10, 15 at
                   the VDDR of levels 2 and 12 -> a coarse tuning table of every band and level
  2b. ring_bands   the ring with its taps (xro's blocks, the detector and the output buffer as
                   loads) in the band that the logic's search picks on that table and its
                   neighbours, at the same two VDDR: their rows of the table (the other rows
                   scaled by the ratio of ring to core), the ring's supply gain and its current
  3. tuning_dc2    step 1 again with the ring's measured current and conductance at the operating
                   point that the logic's band search and gain trim pick on that table
  4. tuning_ac     at the operating level: VDD -> VDDR, IOUT -> VDDR and a current sunk from the
                   regulator's feedback node FB -> VDDR (fdac's path) by .ac, VDDR's noise by
                   .noise (every device of bias, idac, lpf, ldo and fdac, flicker included)
  4b. fine_dc, fine_tran   at the same level: VDDR at fine codes 56, 64 and 72 (fdac's VDDR step
                   a code at the operating point), and a transient of the code stepping 64 -> 72
                   (the .ac's shape checked against fdac switching)
  5. ring_core, ring_isf   the ring's core at the operating band and VDDR: its period, then 30
                   charge kicks in one transient at 200 steps a cycle: the ISF, the bias points, the
                   feedback pair's crossing level and slope
  6. stage_noise   .noise of one stage at 32 bias points of the cycle
  7. detector_op   the first flip-flop at its balanced decision point: its input pair's gm
  8. psrr_ldo      the regulator alone from a bench VCTRL (tandemrail.regbench.psrr_curve): printed
                   beside the tuning path's own supply transfer, to tell the parts apart; no
                   figure reads it (the supply sweep takes step 4's transfer of the whole path),
                   and a bench VCTRL is what isolates the regulator's part
  9. softstart     the regulator's soft start in its tuning path (tandemrail.regbench.
                   soft_start_run: VCTRL from lpf driven by idac at the operating level)
 10. direct_0, direct_1   xro free-running in the operating band on VDDR held at the operating
                   point, loaded as in mdll, at VDD 10 mV below and above its corner value: the
                   output buffer's and the reference path's delay against VDD (the rail's paths
                   to the output edge that bypass VDDR), which the supply sweep adds to the
                   tuning path's in their phases
The ring's load on VDDR in steps 3, 4 and 4b is a stand-in (tandemrail.regbench.ring_load_lines:
1/g to a bench source at V - I/g) whose current I and slope g = dI/dV are the ring's own, measured
in step 2b at this corner with its taps in the operating band: I at the operating level's VDDR, g
between the VDDR of levels 2 and 12, which bracket it (both printed). The ring's capacitance on
VDDR is left out, so the regulator sees no help from it at high frequency. Where the blocks'
decks take VDDR from a bench source instead of the regulator, tandemrail/blockmeas.py says why.
The model (tandemrail/model.py, docs/model.md) then gives the noise by source, the loop's
bandwidth after the gain trim, the supply sweep and the lock time (with the logic's cycle counts
from rtl/mdll_pkg.sv). A failed simulation or an unreadable result exits non-zero.
"""
from __future__ import annotations

import json
import math
import os
import pickle
import sys
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from tandemrail import blockmeas as bm       # noqa: E402
from tandemrail import jitter                # noqa: E402
from tandemrail import model as m            # noqa: E402
from tandemrail import regbench              # noqa: E402

SCAN_BANDS = [0, 5, 10, 15]
LEVELS = list(range(m.N_LEVELS))
RJ_BAND = (10e3, 40e6)                      # the limits file's integration range
F_MODEL = np.logspace(3, math.log10(2e9), 600)   # the model's frequency grid (1 kHz to 2 GHz)
APERTURE_S = 100e-12                        # the decision's noise window: the first flip-flop's
                                            # aperture as measured on its earlier form (100 to
                                            # 110 ps), taken for its crossing comparators too
                                            # (an estimate): bandwidth 1 / (2 x aperture)
LOCK_MAX_CYCLES = 20000                     # the acquisition's bound (250 to 400 us)
I_GUESS_A, V_GUESS = 0.7e-3, 1.17           # the first tuning deck's ring load (the measured one
G_GUESS_S = 2.7e-3                          # replaces it in step 3)


class BenchError(RuntimeError):
    pass


def _env_float(name: str) -> float:
    val = os.environ.get(name)
    if val is None:
        raise BenchError(f"${name} is not set (run through signoff)")
    try:
        return float(val)
    except ValueError:
        raise BenchError(f"${name} = {val!r} is not a number") from None


def setup() -> tuple[bm.Env, float]:
    for name in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(name):
            raise BenchError(f"${name} is not set (run through signoff)")
    header, netlist = Path(os.environ["SIGNOFF_HEADER"]), Path(os.environ["SIGNOFF_NETLIST"])
    for p in (header, netlist):
        if not p.is_file():
            raise BenchError(f"{p} does not exist")
    run_dir = Path(os.environ["SIGNOFF_DIR"]).resolve() / "model"
    env = bm.Env(header, netlist, run_dir, os.environ.get("SIGNOFF_CORNER", "?"),
                 _env_float("SIGNOFF_VDD"))
    return env, _env_float("SIGNOFF_FREF_MHZ") * 1e6


def load_lines(i_a: float, g_s: float, v: float) -> list[str]:
    return regbench.ring_load_lines(v, i_a, g_s)


def measure(env: bm.Env, fref: float) -> dict:
    """Steps 1 to 9 of the module's docstring; returns every measured input of the model."""
    bm._prepare(env)
    if not bm.has_fdac(env.netlist):
        raise BenchError(f"the leaf netlist {env.netlist} has no fdac: the product's tuning path "
                         f"(the fine DAC on the regulator's feedback node) cannot be measured")
    pkg = m.read_pkg(ROOT / "rtl" / "mdll_pkg.sv")
    guess = load_lines(I_GUESS_A, G_GUESS_S, V_GUESS)
    lv1 = bm.tuning_levels(env, LEVELS, guess, tag="tuning_dc")
    v_scan = [lv1[2][1], lv1[12][1]]
    scan = bm.ring_scan(env, SCAN_BANDS, v_scan, fref, core=True)
    env.say("scan (MHz): " + "; ".join(
        f"band {b}: " + ", ".join(f"{x / 1e6:.1f}" for x in scan.f_hz[i])
        for i, b in enumerate(SCAN_BANDS)))
    table1 = m.dco_from_scan(SCAN_BANDS, v_scan, scan.f_hz, [lv1[lv][1] for lv in LEVELS])
    bs = m.band_search(table1, fref, pkg)
    if bs["fail"]:
        raise m.ModelError(f"the band search fails at fref {fref / 1e6:.1f} MHz on this "
                           f"corner's table: no band brackets {8 * fref / 1e6:.0f} MHz")
    # the chosen band and its neighbours measured on their own (the period line through four
    # bands is good to a few per cent, a preset's worth of levels), then the search again
    near = sorted({max(0, bs["band"] - 1), bs["band"], min(15, bs["band"] + 1)})
    floor = {b: 0.8 * float(table1.f_hz[b, 2]) for b in near}
    fine = bm.ring_scan(env, near, v_scan, fref, f_floor=floor, tag="ring_bands")
    env.say("bands (MHz): " + "; ".join(
        f"band {b}: " + ", ".join(f"{x / 1e6:.1f}" for x in fine.f_hz[i])
        for i, b in enumerate(near)))
    table1 = m.dco_with_bands(table1, near, v_scan, fine.f_hz, [lv1[lv][1] for lv in LEVELS],
                              scale_rest=True)
    bs = m.band_search(table1, fref, pkg)
    if bs["fail"]:
        raise m.ModelError(f"the band search fails at fref {fref / 1e6:.1f} MHz on this "
                           f"corner's measured bands")
    band = bs["band"]
    # the ring's current and conductance at the band, from its own measurement
    i_b = fine.i_a[near.index(band)]
    g_op = float((i_b[1] - i_b[0]) / (v_scan[1] - v_scan[0]))
    gt0 = m.gain_trim(table1, band, fref, pkg)
    lvl_op = gt0["preset"] / m.LEVEL_CODES
    v_op1 = float(np.interp(lvl_op, LEVELS, [lv1[lv][1] for lv in LEVELS]))
    i_op = float(np.interp(v_op1, v_scan, i_b))
    load = load_lines(i_op, g_op, v_op1)
    lv2 = bm.tuning_levels(env, LEVELS, load, tag="tuning_dc2")
    vddr_lv = [lv2[lv][1] for lv in LEVELS]
    table = m.dco_with_bands(m.dco_from_scan(SCAN_BANDS, v_scan, scan.f_hz, vddr_lv), near,
                             v_scan, fine.f_hz, vddr_lv, scale_rest=True)
    ac = bm.tuning_ac(env, int(round(lvl_op)), load)
    fine_dc = bm.fine_step_dc(env, int(round(lvl_op)), load)
    fine_tran = bm.fine_step_tran(env, int(round(lvl_op)), load)
    v_op = float(np.interp(lvl_op, LEVELS, vddr_lv))
    vctrl_op = float(np.interp(lvl_op, LEVELS, [lv2[lv][0] for lv in LEVELS]))
    f_est = float(np.interp(lvl_op, LEVELS, table.f_hz[band]))
    isf = bm.ring_isf(env, band, v_op, f_est)
    stage = bm.stage_noise(env, isf)
    det = bm.detector_pair(env, isf.edge_vcm)
    # the regulator alone, VCTRL from a bench source (bench reg's PSRR deck): which part of the
    # tuning path's supply transfer is the regulator's own (printed, not used by the model)
    f_reg, psrr_reg = regbench.psrr_curve(env.header, env.netlist, env.run_dir, env.vdd,
                                          vctrl_op, i_op, g_op, tag="psrr_ldo")
    t, vs, t_en = regbench.soft_start_run(env, v_op, i_op, level=int(round(lvl_op)))
    v_final = float(np.mean(vs[t >= t[-1] - 1e-6]))
    t_soft = regbench.time_to_fraction(t, vs, t_en, v_final)
    direct = bm.direct_paths(env, band, v_op, fref, f_est, _env_float("SIGNOFF_TEMP"))
    return {"direct": direct, "pkg": pkg, "temp_c": _env_float("SIGNOFF_TEMP"), "near": near, "fine": fine,
            "seed": int(os.environ.get("SIGNOFF_SEED") or 1), "scan": scan, "v_scan": v_scan,
            "table": table, "vddr_lv": vddr_lv, "band": band, "ac": ac, "v_op": v_op,
            "vctrl_op": vctrl_op, "i_op": i_op, "g_op": g_op, "isf": isf, "stage": stage,
            "det": det, "t_soft": t_soft, "psrr_ldo": (f_reg, psrr_reg),
            "fine_dc": fine_dc, "v_code": bm.fine_volts_per_code(fine_dc),
            "fine_tran": fine_tran}


def ring_supply_gain(meas: dict) -> float:
    """df/dVDDR (Hz/V) of the chosen band over the two scanned VDDR, from its own measurement."""
    f = meas["fine"].f_hz[meas["near"].index(meas["band"])]
    v = meas["v_scan"]
    return float((f[1] - f[0]) / (v[1] - v[0]))


def ring_gain_per_level(table: m.DcoTable, band: int, pkg: dict) -> float:
    """The ring's gain (Hz a DAC level) in the band in use, from the tuning table: the chord
    between the gain trim's levels, (f(TRIM_HI_LEVEL) - f(TRIM_LO_LEVEL)) / (HI - LO), as the trim
    measures it (tandemrail.model.pkg_value: the package's levels, never a default)."""
    lo, hi = m.pkg_value(pkg, "TRIM_LO_LEVEL"), m.pkg_value(pkg, "TRIM_HI_LEVEL")
    return float((table.f_hz[band, hi] - table.f_hz[band, lo]) / (hi - lo))


FINE_CHECK_NS = (10, 20, 50, 100, 200, 400, 800)   # the code step against the .ac's fit
# the transfers' fits: the least order under 1 % rms relative error up to 60 MHz
# (tandemrail.model.fit_path, which bench loop's agreement fits with too)
fit_path = m.fit_path


def step_response(fit: m.TransferFit, t_s) -> np.ndarray:
    """The unit-step response of a fitted transfer at times t_s (rising), from LtiPath."""
    path = m.LtiPath(fit, 0.0)
    path.set_input(0.0, 1.0)
    out = []
    for x in t_s:
        path.advance(float(x))
        out.append(path.output())
    return np.asarray(out)


def fine_fields(pkg: dict, fref_hz: float) -> tuple[int, int, int]:
    """The fine path's register fields programmed for this reference (tandemrail.model.fine_fields:
    rtl/mdll_pkg.sv FINE_* at and above FINE_LOW_BELOW_MHZ, FINE_LOW_* below)."""
    try:
        return m.fine_fields(pkg, fref_hz)
    except m.ModelError as exc:
        raise BenchError(f"{exc}: the fine path's fields are part of the product's loop") from None


def _figures(loop: m.Loop, f, vco: dict, sigma_w: float, fref: float, f_out: float,
             kv: float, ac, s_buf: float, s_ref: float, fm_hz=None) -> dict:
    """rj (with its sources), bandwidth and the supply sweep of one loop (at the ripple
    frequencies fm_hz, or the model's own sweep, tandemrail.model.SUPPLY_F)."""
    vco_total = sum(vco.values())
    det_psd = m.detector_tie_psd(sigma_w, fref)
    sigma_e = m.detector_sigma(f, vco_total, sigma_w, loop)
    out = m.output_noise(loop, f, vco, det_psd)
    total = sum(out.values())
    ldb = m.l_dbc(total, f_out)
    rj = jitter.integrated_jitter(f, ldb, RJ_BAND[0], RJ_BAND[1], f_out)
    by_source = {k: jitter.integrated_jitter(f, m.l_dbc(v, f_out), *RJ_BAND, f_out)
                 for k, v in out.items()}
    sweep = m.supply_dj(loop, kv, ac.f_hz, ac.supply, fm_hz=fm_hz, buf_s_per_v=s_buf,
                        ref_s_per_v=s_ref)
    return {"sigma_e_s": sigma_e, "out": out, "ldb": ldb, "rj_s": rj, "by_source": by_source,
            "bw_hz": loop.bandwidth_hz(), "sweep": sweep,
            "dj_s": max(pp for _, pp in sweep)}


def run_model(meas: dict, fref: float, fm_hz=None) -> dict:
    """The model from the measured inputs; fm_hz, where given, are the supply sweep's ripple
    frequencies (benches/ripple.py), else the model's own (tandemrail.model.SUPPLY_F)."""
    pkg, table, band = meas["pkg"], meas["table"], meas["band"]
    f_out = 8 * fref
    f = F_MODEL
    gt = m.gain_trim(table, band, fref, pkg)
    if gt["fail"]:
        raise m.ModelError(f"the gain trim fails in band {band}: counts {gt['c_lo']}, "
                           f"{gt['c_hi']}")
    kdco_level = ring_gain_per_level(table, band, pkg)
    kdco_count = kdco_level / m.LEVEL_CODES
    kv = ring_supply_gain(meas)
    ac = meas["ac"]
    h_tune = ac.iout / ac.iout[0]
    n_poles, f_pole = m.fit_tuning_poles(ac.f_hz, h_tune)
    # the fine path: fdac's current into FB -> VDDR (.ac), its step a code at the operating point
    s1, s2, g_fine = fine_fields(pkg, fref)
    v_code = float(meas["v_code"])
    h_fine = ac.fb / ac.fb[0]
    k_fine = kv * v_code                       # ring Hz a fine code
    isf, stage, det = meas["isf"], meas["stage"], meas["det"]
    gamma_fn = bm._fit_gamma(isf.phase, isf.gamma_q)
    gamma_b = gamma_fn(isf.bias_phase)
    # ring-side sources: free-running TIE PSDs
    s_ring = m.ring_tie_psd(f, f_out, gamma_b, stage.f_hz, stage.s_a2)
    h_t = np.abs(m.interp_loglog(f, ac.f_hz, np.abs(h_tune)))
    s_dsm = m.tie_from_freq_psd(f, (kdco_level * h_t) ** 2 * m.dsm_level_psd(f, fref), f_out)
    s_reg = m.tie_from_freq_psd(f, kv ** 2 * m.interp_loglog(f, ac.noise_f_hz, ac.noise_v2),
                                f_out)
    h_f = np.abs(m.interp_loglog(f, ac.f_hz, np.abs(h_fine)))
    s_fq = m.tie_from_freq_psd(f, (k_fine * h_f) ** 2 * m.fine_code_psd(f, fref), f_out)
    vco_off = {"ring": s_ring, "modulator through the post filter": s_dsm,
               "tuning path devices (bias, idac, lpf, ldo, fdac)": s_reg}
    vco = dict(vco_off)
    vco["fine code quantisation through fdac"] = s_fq
    # detector: the input pair's channel noise over the flip-flop's bandwidth, against the slope
    sigma_w = m.detector_sigma_pair(det.gm_s, meas["temp_c"], APERTURE_S, isf.edge_slope)
    direct = meas["direct"]
    s_buf, s_ref = direct.s_buf, direct.s_ref
    loop = m.Loop(fref, gt["k"], kdco_count, 1e-12, latency=3, tune_f_hz=ac.f_hz,
                  tune_h=h_tune, fine_s1=s1, fine_s2=s2, fine_gain=g_fine,
                  fine_hz_per_code=k_fine, fine_f_hz=ac.f_hz, fine_h=h_fine)
    fig = _figures(loop, f, vco, sigma_w, fref, f_out, kv, ac, s_buf, s_ref, fm_hz)
    sweep_tune = m.supply_dj(loop, kv, ac.f_hz, ac.supply, fm_hz=fm_hz)   # tuning path alone
    # the same blocks with the fine path off (the loop of the model before it; printed)
    loop_off = m.Loop(fref, gt["k"], kdco_count, 1e-12, latency=3, tune_f_hz=ac.f_hz,
                      tune_h=h_tune)
    fig_off = _figures(loop_off, f, vco_off, sigma_w, fref, f_out, kv, ac, s_buf, s_ref, fm_hz)
    # the plant's detector noise: the ring-side sources' one-cycle accumulation (before the
    # loop, which the plant closes itself) folded into 0..fref/2, plus the detector's own
    vco_total = sum(vco.values())
    acc = vco_total * np.abs(1.0 - np.exp(-2j * np.pi * f / fref)) ** 2
    fg, s_fold = m.folded_psd(f, acc, fref)
    series = m.noise_series(fg, s_fold + m.detector_tie_psd(sigma_w, fref), fref,
                            LOCK_MAX_CYCLES, seed=meas["seed"])
    # the product's acquisition: the measured slow path (levels a level) through the table, the
    # measured fine path (V a code) through kv, the logic's loop bit for bit
    slow_fit, slow_err = fit_path(ac.f_hz, h_tune)
    slow_fit = slow_fit.scaled(1.0 / slow_fit.dc)
    fine_fit, fine_err = fit_path(ac.f_hz, h_fine * v_code)
    lock = m.lock_time_product(table, fref, pkg, meas["t_soft"], slow_fit, kv, fine_fit,
                               (s1, s2, g_fine), noise_s=series, max_cycles=LOCK_MAX_CYCLES)
    lock_off = m.lock_time_product(table, fref, pkg, meas["t_soft"], slow_fit, kv, None, None,
                                   noise_s=series, max_cycles=LOCK_MAX_CYCLES)
    lock_old = m.lock_time(table, fref, pkg, meas["t_soft"], 0.0, f_pole, n_poles,
                           noise_s=series, max_cycles=LOCK_MAX_CYCLES)
    # fdac's code step (transient) against the .ac's fit
    t_tr, v_tr = meas["fine_tran"]
    dcode = bm.FINE_TRAN_CODES[1] - bm.FINE_TRAN_CODES[0]
    t_chk = np.array(FINE_CHECK_NS) * 1e-9
    v_meas = np.interp(t_chk, t_tr, v_tr) / dcode
    v_fit = step_response(fine_fit, t_chk)
    return {"fref_hz": fref, "band": band, "k": gt["k"], "preset": gt["preset"],
            "c_lo": gt["c_lo"], "c_hi": gt["c_hi"],
            "kdco_hz_per_level": kdco_level, "kv_hz_per_v": kv, "tuning_poles": n_poles,
            "tuning_pole_hz": f_pole, "sigma_det_s": sigma_w, "sigma_e_s": fig["sigma_e_s"],
            "rj_s": fig["rj_s"], "rj_by_source_s": fig["by_source"], "bw_hz": fig["bw_hz"],
            "supply_sweep": fig["sweep"], "supply_sweep_tuning_only": sweep_tune,
            "buf_s_per_v": s_buf, "ref_s_per_v": s_ref,
            "direct_vdd_v": direct.vdd_v, "direct_buf_delay_s": direct.buf_delay_s,
            "direct_ref_delay_s": direct.ref_delay_s,
            "supply_dj_s": fig["dj_s"], "lock": lock, "f_hz": f,
            "l_dbc": {k: m.l_dbc(v, f_out) for k, v in fig["out"].items()},
            "l_total_dbc": fig["ldb"], "l_free_ring_dbc": m.l_dbc(s_ring, f_out),
            "fine_fields": [s1, s2, g_fine], "fine_v_per_code": v_code,
            "fine_vddr_at_codes": {int(c): float(v) for c, v in meas["fine_dc"].items()},
            "fine_hz_per_code": k_fine, "fine_rho": loop.rho,
            "fine_bw_hz": _bw3(ac.f_hz, h_fine), "slow_bw_hz": _bw3(ac.f_hz, h_tune),
            "slow_fit": _fit_rec(slow_fit, slow_err), "fine_fit": _fit_rec(fine_fit, fine_err),
            "fine_step_check": {"t_s": t_chk.tolist(), "tran_v_per_code": v_meas.tolist(),
                                "fit_v_per_code": v_fit.tolist()},
            "fine_off": {"rj_s": fig_off["rj_s"], "bw_hz": fig_off["bw_hz"],
                         "supply_dj_s": fig_off["dj_s"], "sigma_e_s": fig_off["sigma_e_s"],
                         "lock_s_product_loop": lock_off["lock_s"],
                         "lock_s_plant": lock_old["lock_s"],
                         "lock_cycles_plant": lock_old["cycles"]}}


def _bw3(f_hz, h) -> float:
    """The -3 dB frequency of |h / h(f_low)| (first fall below 1 / sqrt(2)); nan if none."""
    mag = np.abs(np.asarray(h)) / abs(h[0])
    below = np.nonzero(mag < 1.0 / math.sqrt(2.0))[0]
    if below.size == 0 or below[0] == 0:
        return float("nan")
    i = int(below[0])
    return float(math.exp(np.interp(1.0 / math.sqrt(2.0), [mag[i], mag[i - 1]],
                                    [math.log(f_hz[i]), math.log(f_hz[i - 1])])))


def _fit_rec(fit: m.TransferFit, err: float) -> dict:
    return {"poles_hz": [[float(x.real), float(x.imag)] for x in fit.poles_hz()],
            "zeros_hz": [[float(x.real), float(x.imag)] for x in fit.zeros_hz()],
            "delay_s": fit.delay_s, "dc": fit.dc, "rms_rel_error": err}


def report(env: bm.Env, meas: dict, res: dict) -> None:
    """Progress lines (never 'name = number') and the run's record in the run folder."""
    isf = meas["isf"]
    env.say(f"gain trim: counts {res['c_lo']} and {res['c_hi']}, K from the gain and the band")
    env.say(f"band {res['band']}, K {res['k']}, preset level {res['preset'] / m.LEVEL_CODES:.3f}, "
            f"VDDR {meas['v_op']:.4f} V, ring {meas['i_op'] * 1e3:.3f} mA and dI/dV "
            f"{meas['g_op'] * 1e3:.3f} mS (ring_bands: the ring with its taps in this band, its "
            f"current at the operating VDDR and its slope between the VDDR of levels "
            f"{' and '.join(f'{x:.4f}' for x in meas['v_scan'])} V), the tuning path's load")
    env.say(f"ring gain {res['kdco_hz_per_level'] / 1e6:.3f} MHz a level, supply gain "
            f"{res['kv_hz_per_v'] / 1e9:.3f} GHz/V; tuning path as {res['tuning_poles']} poles "
            f"at {res['tuning_pole_hz'] / 1e6:.2f} MHz")
    f_ring = float(np.interp(res["preset"] / m.LEVEL_CODES, LEVELS,
                             meas["table"].f_hz[res["band"]]))
    l1 = float(np.interp(6.0, np.log10(res["f_hz"]), res["l_free_ring_dbc"]))
    env.say(f"ring core alone {isf.f0_hz / 1e6:.2f} MHz against {f_ring / 1e6:.2f} MHz with its "
            f"taps at the preset; ISF peak {np.max(np.abs(isf.gamma_q)) * 1e-15:.4f} rad/fC; "
            f"free-running ring {l1:.1f} dBc/Hz at 1 MHz (8 x fref carrier); soft start "
            f"{meas['t_soft'] * 1e6:.2f} us")
    env.say(f"detector {res['sigma_det_s'] * 1e15:.1f} fs rms white; at its input "
            f"{res['sigma_e_s'] * 1e15:.1f} fs rms")
    for k, v in res["rj_by_source_s"].items():
        env.say(f"jitter from {k}: {v * 1e12:.3f} ps rms (estimate)")
    ac = meas["ac"]
    f_reg, db_reg = meas["psrr_ldo"]
    path_db = -20 * np.log10(np.abs(m.interp_loglog(f_reg, ac.f_hz, np.abs(ac.supply))))
    k = int(np.argmin(path_db))
    env.say(f"supply rejection: tuning path {path_db[k]:.1f} dB at {f_reg[k] / 1e6:.3g} MHz "
            f"(its least from {f_reg[0] / 1e3:.0f} kHz to {f_reg[-1] / 1e6:.0f} MHz); regulator "
            f"alone from a bench VCTRL {np.min(db_reg):.1f} dB at "
            f"{f_reg[int(np.argmin(db_reg))] / 1e6:.3g} MHz")
    worst = max(res["supply_sweep"], key=lambda x: x[1])
    env.say(f"supply sweep: worst {worst[1] * 1e12:.3f} ps pp at {worst[0] / 1e6:.3g} MHz")
    wt = max(res["supply_sweep_tuning_only"], key=lambda x: x[1])
    env.say(f"supply sweep, the tuning path alone: worst {wt[1] * 1e12:.3f} ps pp at "
            f"{wt[0] / 1e6:.3g} MHz")
    env.say("direct paths: output buffer delay " + ", ".join(
        f"{d * 1e12:.2f} ps at VDD {v:.4f} V" for d, v in zip(res["direct_buf_delay_s"],
                                                              res["direct_vdd_v"]))
            + f" ({res['buf_s_per_v'] * 1e12:.1f} ps/V); reference path " + ", ".join(
        f"{d * 1e12:.2f} ps" for d in res["direct_ref_delay_s"])
            + f" ({res['ref_s_per_v'] * 1e12:.1f} ps/V)")
    s1, s2, g = res["fine_fields"]
    env.say(f"fine path: s1 {s1}, s2 {s2}, gain {g}; fdac {res['fine_v_per_code'] * 1e6:.3f} uV "
            f"a code at the operating point (VDDR at codes " + ", ".join(
                f"{c}: {v:.6f} V" for c, v in res["fine_vddr_at_codes"].items())
            + f"), {res['fine_hz_per_code'] / 1e3:.2f} kHz a code; rho {res['fine_rho']:.3f} "
            f"(the fine path's gain against the slow path's, 1 matched)")
    env.say(f"-3 dB: slow path {res['slow_bw_hz'] / 1e6:.3f} MHz, fine path "
            f"{res['fine_bw_hz'] / 1e6:.3f} MHz; fits (poles, zeros, delay, rms error): slow "
            + _fit_text(res["slow_fit"]) + "; fine " + _fit_text(res["fine_fit"]))
    chk = res["fine_step_check"]
    env.say("fdac's code step 64 -> 72, VDDR a code (transient against the .ac's fit): " + ", ".join(
        f"{t * 1e9:.0f} ns {a * 1e6:.2f}/{b * 1e6:.2f} uV" for t, a, b in
        zip(chk["t_s"], chk["tran_v_per_code"], chk["fit_v_per_code"])))
    off = res["fine_off"]
    env.say(f"fine path off (the same blocks): rj {off['rj_s'] * 1e12:.3f} ps, supply "
            f"{off['supply_dj_s'] * 1e12:.3f} ps pp, bw {off['bw_hz'] / 1e6:.4f} MHz, lock "
            f"{off['lock_s_product_loop'] * 1e6:.3f} us (the product's loop) and "
            f"{off['lock_s_plant'] * 1e6:.3f} us (the table plant of lock_time)")
    env.say("lock cycles: " + ", ".join(f"{k} {v}" for k, v in res["lock"]["cycles"].items()))
    rec = {k: v for k, v in res.items() if k not in ("f_hz", "l_dbc", "l_total_dbc",
                                                      "l_free_ring_dbc", "lock")}
    rec["lock_cycles"] = res["lock"]["cycles"]
    rec["lock_s"] = res["lock"]["lock_s"]
    rec["corner"] = env.corner
    rec["spectra"] = {"f_hz": res["f_hz"].tolist(),
                      "total": res["l_total_dbc"].tolist(),
                      "free-running ring": res["l_free_ring_dbc"].tolist(),
                      **{k: v.tolist() for k, v in res["l_dbc"].items()}}
    (env.run_dir / "model_result.json").write_text(json.dumps(rec, indent=1, default=float))


def _fit_text(rec: dict) -> str:
    return (f"{len(rec['poles_hz'])}, {len(rec['zeros_hz'])}, {rec['delay_s'] * 1e9:.0f} ns, "
            f"{rec['rms_rel_error'] * 100:.2f} %")


def main() -> int:
    t0 = time.process_time()
    try:
        env, fref = setup()
        meas = measure(env, fref)
        with open(env.run_dir / "model_meas.pkl", "wb") as fh:   # the run's record, never read
            pickle.dump(meas, fh)                                 # back by a bench
        res = run_model(meas, fref)
        report(env, meas, res)
    except Exception as exc:                  # every failure is a failed bench, never a figure
        print(f"model: bench failed: {type(exc).__name__}: {exc}", file=sys.stderr, flush=True)
        if os.environ.get("MODEL_DEBUG"):
            import traceback
            traceback.print_exc()
        return 1
    print(f"rj_ps = {res['rj_s'] * 1e12:.4f}")
    print(f"supply_dj_ps = {res['supply_dj_s'] * 1e12:.4f}")
    print(f"bw_mhz = {res['bw_hz'] / 1e6:.4f}")
    print(f"lock_us = {res['lock']['lock_s'] * 1e6:.3f}")
    env.say(f"python CPU {time.process_time() - t0:.1f} s (ngspice runs apart)")
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("model")
    sys.exit(main())
