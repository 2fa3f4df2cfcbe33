# VDDR re-settles after every band switch with the heavier ring

Run: `python3 benches/osc.py --corner ff --temp -40 --leaves build/dev/tuning/snap_005a617 --run
build/dev/tuning/six3/osc_ff_-40` (bench osc at commit 259eac0, every circuit of commit 005a617;
schematic).

Seen: level 2 measured (band 0 793.7 MHz, band 15 364.1 MHz), then the run stopped: level 7 band 5
not settled, its last two 3-cycle windows at 612.0 and 618.3 MHz (1.0 % apart, the tolerance
0.5 %). In the same series VDDR now moves with the band code at a fixed level: at ff -40 C, level 2,
1.0991 V in band 0 and 1.1205 V in band 15 (VCTRL 1.1449 V); at tt 27 C 1.1035 to 1.1202 V against
VCTRL 1.1415 V (run folder six2/osc_tt_27). On the ring of commit b1cf784 VDDR sat 8 mV above VCTRL
in every band (run folder osc_v4b_tt_27).

Cause: the ring of commit 0486d40 (four dcell copies of the reference path and a transmission-gate
multiplexer on VDDR) draws more current, and part of it follows the band; the regulator holds
VDDR through its slow trim integrator (docs/failures/16), which at this load no longer reaches
VCTRL (21 to 48 mV short) and needs longer than a 10-cycle segment to follow a band switch.

Fix in the bench: a segment that does not settle is measured again in a deck of its own, that band
alone from the kick's operating point and three times as long (tandemrail/osc.py, remeasure); the
run still fails if that does not settle either. The regulator's shortfall at the heavier load
(VDDR 21 to 48 mV below VCTRL) is the regulator's to take up; it costs the range's centring about
as much as the tuning path's own error at ss 125 C.
