#!/usr/bin/env python3
"""Bench reg (a signoff command bench): the regulator's datasheet figures at one corner.

signoff runs this once a corner with $SIGNOFF_HEADER (the corner's models), $SIGNOFF_NETLIST (the
leaf blocks), $SIGNOFF_DIR (this run's folder), $SIGNOFF_CORNER and $SIGNOFF_VDD. It prints
dropout_mv, psrr_worst_db, load_step_mv and soft_start_us as the limits file defines them, writes
the PSRR curve (frequency_hz, psrr_db) to $SIGNOFF_DIR/psrr.csv, and exits non-zero when a
simulation fails or a result cannot be read. The regulator's recovery after a 5 % step of the
ring's current goes on a progress line (a datasheet line of docs/regulator.md, not a figure).

The regulator's load is the ring's equivalent, measured on the ring itself in this run: the
multiplexed ring (xro, MODE = 0, with the detector and output buffer on its taps as in mdll) runs
from a bench source on VDDR stepped through a staircase of voltages, and its mean current I and
slope dI/dV = g at 640 MHz (and its current at 400 MHz) are read from that staircase. The
regulator then drives a resistor 1/g to a bench source at V - I/g: at the ring's VDDR it draws the
ring's current, and around it the ring's change of current with VDDR, which is all the ring shows
its supply below its own 400 to 640 MHz (tandemrail/regbench.py says more). The soft start drives
a plain resistor that draws the 640 MHz current at the setting and nothing at 0 V. VCTRL is the
tuning path's own (bias, idac at a DAC level, lpf, as in mdll): the level whose VDDR lies nearest
the ring's 640 MHz point, printed with its VDDR; the PSRR is the tuning path's, rail to VDDR.
"""
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from tandemrail import regbench  # noqa: E402
from tandemrail.spice import SimulationError  # noqa: E402
from tandemrail.rawfile import RawFileError  # noqa: E402
from tandemrail.measure import MeasureError  # noqa: E402


def env(name: str) -> str:
    value = os.environ.get(name)
    if not value:
        print(f"reg: ${name} is not set: this bench runs under signoff", file=sys.stderr)
        sys.exit(2)
    return value


def main() -> int:
    s = regbench.Setup(header=Path(env("SIGNOFF_HEADER")), netlist=Path(env("SIGNOFF_NETLIST")),
                       run_dir=Path(env("SIGNOFF_DIR")), corner=env("SIGNOFF_CORNER"),
                       vdd=float(env("SIGNOFF_VDD")))
    try:
        r = regbench.run_all(s)
    except (SimulationError, RawFileError, MeasureError, regbench.RegBenchError) as exc:
        print(f"reg: a figure could not be made: {exc}", file=sys.stderr)
        return 1
    s.say(f"PSRR least {r['psrr_worst_db']:.2f} dB at {r['psrr_worst_hz'] / 1e6:.3f} MHz; "
          f"curve in {s.run_dir / 'psrr.csv'}")
    s.say(f"VDDR setting {r['vddr_set']:.4f} V against VCTRL {r['vctrl_level']:.4f} V (DAC level "
          f"{r['level']}; the ring's 640 MHz point {r['v_640']:.4f} V); load step "
          f"up {r['load_step_up_mv']:+.2f} mV, down {r['load_step_down_mv']:+.2f} mV; soft start "
          f"overshoot {r['soft_start_overshoot_mv']:.2f} mV")
    s.say(f"recovery: the ring's current 5 % up and back at the 640 MHz point, VDDR within 0.4 mV "
          f"after {r['recovery_up_ns']:.1f} ns and {r['recovery_down_ns']:.1f} ns")
    print(f"dropout_mv = {r['dropout_mv']:.2f}")
    print(f"psrr_worst_db = {r['psrr_worst_db']:.2f}")
    print(f"load_step_mv = {r['load_step_mv']:.3f}")
    print(f"soft_start_us = {r['soft_start_us']:.3f}")
    return 0


if __name__ == "__main__":
    from tandemrail import benchcpu  # noqa: E402 (the run's CPU line and record)
    benchcpu.install("reg")
    sys.exit(main())
