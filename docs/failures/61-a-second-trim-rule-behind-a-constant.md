# A second gain-trim rule kept behind a package constant

Seen: at commit 9b3d94e the gain trim (rtl/gaintrim.sv) held two rules of the step K, chosen by
the package constant KTRIM_RATE through a module parameter RATE: K = round(KTRIM_NUM / d) and
K = round(KTRIM_RATE_NUM x (KTRIM_BAND_OFS + band) / d). The package selected the second, so the
first was logic that no product would run, and yet bench rtl compiled and tested it (a suite of
its own with RATE = 0), the model's copy (tandemrail.model.trim_step) and the tests carried both,
and the band input had a default of band 0 that silently gave a wrong K when left unconnected.
The rule changed because K from the gain alone held K x Kv but not K x Kv / sigma_e, which left
the loop 0.037 to 0.098 MHz wide against the specification's 0.3 to 0.9 MHz (bench model's run 8,
docs/failures/56).

Cause: the second rule was added beside the first so that the tree could keep running while
mdll_ctrl did not yet drive the band, and the switch stayed after the connection was made.

Fix (commit 113e87b): one rule. KTRIM_RATE, KTRIM_NUM and gaintrim's RATE parameter are gone;
gaintrim's band input has no default (tests/test_logic.py checks that mdll_ctrl connects it);
trim_step raises when KTRIM_RATE_NUM or KTRIM_BAND_OFS is missing; bench rtl's gain trim cases
are one suite (unit_gaintrim: known gains, failures and tolerance, both reference rates, limits).
Bench rtl (`signoff sim signoff/mdll.toml rtl --out build/dev/logic2/rtl`): cases = 22,
failures = 0, with the same lock times and K as before the change (24.25 us, K = 32 at 50 MHz;
16.44 us, K = 15 at 80 MHz); the planted fault tests/faults/logic_bandsearch_reversed.patch on a
clean clone: failures = 6 (build/dev/logic2/rtl_fault). Bench model at tt 80 and 50 MHz on a clean
clone (run 12 of docs/runs/model.md) gave run 9's figures to the last recorded digit.

Left: benches/model.py's progress line picks its wording with `pkg.get("KTRIM_RATE", 0)` and now
prints "K from the gain alone (KTRIM_RATE 0)" for the rate rule's K (run 12's command.log); it is
a progress line, not a figure, and wants the rule's one wording.
