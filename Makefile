# tandemrail MDLL: build, test and sign-off targets. Every target runs from the repository's root.
PYTHON ?= python3
SIGNOFF ?= signoff
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all setup tables test pytest signoff loop-tt plots clean

all: tables

# Python packages the project imports (the README's set-up step).
setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# gm/ID and delay tables swept from the kit; the blocks' sizes cite them.
tables:
	$(PYTHON) -m tandemrail.sizing --out tables

pytest:
	$(PYTHON) -m pytest -q tests

# The test command: pytest, then signoff run, whole, on every configuration in signoff/.
test: pytest signoff

signoff: | build
	@echo "== signoff/pending (open items)"; cat signoff/pending
	@set -e; for c in $(CONFIGS); do \
	  echo "== $(SIGNOFF) run $$c"; \
	  $(SIGNOFF) run $$c 2>&1 | tee build/signoff-$$(basename $$c .toml).log; \
	  tail -n 1 build/signoff-$$(basename $$c .toml).log | grep -Eq '^SIGNOFF (PASS|OPEN)' || exit 1; \
	done

# Main job: the closed loop on transistors at the typical corner, 640 MHz out, with its
# lock-transient plot in docs/plots/.
loop-tt:
	$(SIGNOFF) sim signoff/mdll.toml loop --corner tt --at fref_mhz=80
	$(PYTHON) -m tandemrail.plots build/signoff/mdll.sim.loop/spec/loop/tt_fref_mhz_80.0 docs/plots

clean:
	rm -rf build

build:
	mkdir -p build
