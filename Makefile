# tandemrail MDLL: build, test and sign-off targets. Every target runs from the repository's root.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables test pytest signoff typical loop loop-tt flow ripple mismatch plots clean layout layout-plot

all: tables

# Python packages the project imports (the README's set-up step).
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# gm/ID and delay tables swept from the kit; the blocks' sizes cite them.
tables:
	$(PYTHON) -m tandemrail.sizing --out tables

pytest:
	$(PYTHON) -m pytest -q tests

# The drawn cell xro: its LVS schematic (circuits/ without the estimated wire loads) in
# build/lvs/xro.spice, its leaves in build/layout/ and the cell in build/gds/xro.gds.
layout:
	$(PYTHON) layout/lvs_schematic.py
	$(PYTHON) layout/xro.py --leaves

# The layout's picture in docs/plots/ from build/gds/xro.gds.
layout-plot: layout
	$(PYTHON) layout/plot.py

# The test command: pytest, then signoff run, whole, on every configuration in signoff/. The
# configurations run side by side (signoff/xro.toml's bench ring takes cores that signoff/mdll.toml's
# faults, at two workers each, leave idle); each one's output is printed when it ends.
test: pytest signoff

SIGNOFF_RUNS := $(patsubst signoff/%.toml,signoff-run-%,$(CONFIGS))

# Jobs a configuration's signoff runs at once (its -j; the default is one a core). signoff/mdll.toml
# starts the loop's six points first, and each holds its job for 30 to 80 minutes: at one job a core
# the flow and one more job would share what is left, one bench point at a time. At 10 three more
# jobs run beside them at niceness 4 (tandemrail/benchcpu.py), taking the cores that the loop's
# processes leave. Every ngspice process holds some 600 MB (the kit's models; 670 MB for the
# extracted ring), and the machine has 23 GB: at most 6 x 3 loop processes early in the run, 3 x 3
# of bench osc's, 4 of bench ring's and the flow stay under 21 GB (docs/ci.md).
SIGNOFF_JOBS_mdll := -j 10
SIGNOFF_JOBS_xro := -j 4

signoff: layout | build
	@echo "== signoff/pending (open items)"; cat signoff/pending
	@$(MAKE) --no-print-directory -j $(words $(CONFIGS)) --output-sync=target $(SIGNOFF_RUNS)

signoff-run-%: | build
	@echo "== $(SIGNOFF) run signoff/$*.toml"
	@start=$$(date +%s); $(SIGNOFF) run signoff/$*.toml $(SIGNOFF_JOBS_$*) > build/signoff-$*.log 2>&1; \
	  cat build/signoff-$*.log; echo "(signoff/$*.toml: $$(( $$(date +%s) - start )) s of wall time)"; \
	  tail -n 1 build/signoff-$*.log | grep -Eq '^SIGNOFF (PASS|OPEN)'

# Main job: every bench at the typical corner (the ring's range at both temperature ends, the
# detector, the regulator, the model at 80 MHz, the logic's bench, the closed loop at 640 MHz out,
# the logic through the flow), each printing its figures; a bench whose row is missed does not
# stop the others.
TYPICAL := signoff/mdll.toml:osc:temp=-40 signoff/mdll.toml:osc:temp=125 signoff/mdll.toml:detector: \
           signoff/mdll.toml:reg: signoff/mdll.toml:model:fref_mhz=80 signoff/mdll.toml:rtl: \
           signoff/mdll.toml:loop:fref_mhz=80 signoff/mdll.toml:flow:
typical: | build
	@for b in $(TYPICAL); do \
	  cfg=$${b%%:*}; rest=$${b#*:}; name=$${rest%%:*}; at=$${rest#*:}; \
	  echo "== $(SIGNOFF) sim $$cfg $$name --corner tt $${at:+--at $$at}"; \
	  $(SIGNOFF) sim $$cfg $$name --corner tt $${at:+--at $$at} \
	    --out build/typical/$$name$${at:+_$${at%%=*}_$${at#*=}} || true; \
	done

# The closed loop on transistors at its six points (tt, ss and ff at 50 and 80 MHz), the six side
# by side, as the CI command runs them. Its figures print at the end and stay in build/loop/
# (spec/table.md); docs/runs/loop.md records the runs.
loop: | build
	$(SIGNOFF) sim signoff/mdll.toml loop -j 6 --out build/loop

# The logic through the stock OpenROAD flow at 100 MHz, as the CI command runs it; its figures
# print at the end and stay in build/flow/.
flow: | build
	$(SIGNOFF) sim signoff/mdll.toml flow --out build/flow

# The closed loop at the typical corner, 640 MHz out, with its lock-transient plot in docs/plots/.
loop-tt:
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt --at fref_mhz=80 --out build/loop-tt
	$(PYTHON) -m tandemrail.plots build/loop-tt/spec/loop/tt_fref_mhz_80.0 docs/plots

# The finer supply-ripple sweep, outside CI: bench model at its six points (some 5 to 7 minutes of
# simulator CPU a point, side by side), then the model again from each point's record at 20 ripple
# frequencies a decade (benches/ripple.py): the worst point of each, a plot in docs/plots/ and the
# sweep in build/ripple/ripple.csv. docs/runs/ripple.md records the runs.
ripple: | build
	$(SIGNOFF) sim signoff/mdll.toml model -j 6 --out build/ripple
	$(PYTHON) benches/ripple.py build/ripple docs/plots/supply_ripple.png

# The detector's offset over 200 mismatch samples at tt, ss and ff, outside CI (row detector_offset
# holds 30): bench detector with --samples 200 on every core, then the mean, sigma and worst of each
# corner (benches/mismatch.py; build/mismatch/mismatch.csv). It has not been run yet (signoff/pending,
# make-mismatch), so no record of it exists.
mismatch: | build
	$(SIGNOFF) sim signoff/mdll.toml detector --samples 200 -j $$(nproc) --out build/mismatch
	$(PYTHON) benches/mismatch.py build/mismatch

clean:
	rm -rf build

build:
	mkdir -p build
