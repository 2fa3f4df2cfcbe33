# REFCK no longer follows the reference pair at the multiplexer

Runs: the xro development deck of tandemrail/refpath.py with circuits/ as of commit 0486d40
(schematic; run folders build/dev/refpath/runs/ck_dev15_* and f15_*), REFCK's rising crossing of
VDD/2 against the REFP - REFN crossing at the multiplexer input.

Seen: REFCK rose 93 ps before the reference pair's crossing at tt 27 C, band 3, VDDR 1.17 V, the
point where it was retimed (the value that the detector's trim had been set for), but 244 ps
before it at band 7 (1.17 V), 241 ps at band 15 (1.35 V) and 483 ps at band 0 (0.95 V); ss 125 C
232-233 ps, ff -40 C 175-236 ps (docs/runs/refpath.md has every point).

Cause: the reference pair now comes through refbuf's VDDR stage and four dcell copies, each with
a bank (xro), so its delay from REF follows the band and VDDR as the ring's stages do (REF pin to
REFP 687 to 1133 ps over the runs); REFCK comes from REF through VDD-side inverters, which follow
neither. Before the change REFP came from one VDDR stage with no bank and REFCK - REFP moved by
tens of ps only.

Effect: a first flip-flop clocked by REFCK decides up to hundreds of ps away from the reference
edge except near band 3, 1.17 V at tt: the loop would lock the ring's edge that far from the
reference and step by it every cycle. REFCK still serves the logic and REFCKB the resampler, whose
timing is not critical.

Fix: open, in the detector: time the first flip-flop's decision from the VDDR-domain reference
pair (bbpd RP/RN, xro REFP/REFN), which carries exactly the feedback pair's load and shape, rather
than from REFCK. A REFCK taken through a level shifter from a copy stage's outputs would follow
the copies ahead of that stage but not the ones after it (each about 100-250 ps, band-dependent),
so it was not built.

Since: bbpd of commit de38490 compares the ring pair with the reference pair directly (REFCK only
has to lead both), which is the fix above. REFCK led the reference pair's crossing by 93 to 485 ps
at every point run (docs/runs/refpath.md).
