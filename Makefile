# tandemrail MDLL: build, test and sign-off targets. Every target runs from the repository's root.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables test pytest signoff typical loop-tt plots clean layout layout-plot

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

# The test command: pytest, then signoff run, whole, on every configuration in signoff/.
test: pytest signoff

signoff: layout | build
	@echo "== signoff/pending (open items)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Main job: every bench at the typical corner (the ring's range at both temperature ends, the
# detector, the regulator, the model at 80 MHz, the logic's bench, the closed loop at 640 MHz out),
# each printing its figures; a bench whose row is missed does not stop the others.
TYPICAL := osc:temp=-40 osc:temp=125 detector: reg: model:fref_mhz=80 rtl: loop:fref_mhz=80
typical: | build
	@for b in $(TYPICAL); do \
	  name=$${b%%:*}; at=$${b#*:}; \
	  echo "== $(SIGNOFF) sim signoff/mdll.toml $$name --corner tt $${at:+--at $$at}"; \
	  $(SIGNOFF) sim signoff/mdll.toml $$name --corner tt $${at:+--at $$at} \
	    --out build/typical/$$name$${at:+_$${at%%=*}_$${at#*=}} || true; \
	done

# The closed loop on transistors at the typical corner, 640 MHz out, with its lock-transient plot
# in docs/plots/.
loop-tt:
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt --at fref_mhz=80
	$(PYTHON) -m tandemrail.plots build/signoff/mdll.sim.loop/spec/loop/tt_fref_mhz_80.0 docs/plots

clean:
	rm -rf build

build:
	mkdir -p build
