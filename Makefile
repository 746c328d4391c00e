# whilog: simulation, plots and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
B ?= function
C ?= tt

.PHONY: all setup sim bench test check gmid clean

all: check

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the whole IP at typical: VMAG over the function levels, VPHS over 20 to 160 degrees.
# signoff sim exits non-zero on a missed row; the plots still need every level, so a failed run stops there.
sim: setup
	-signoff sim signoff/whilog.toml function --corner tt
	-signoff sim signoff/whilog.toml phase --corner tt
	$(PYTHON) tools/plot.py build/signoff/whilog.sim.function/spec/function/tt build/signoff/whilog.sim.phase/spec/phase/tt build/sim

bench:
	signoff sim signoff/whilog.toml $(B) --corner $(C)

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the pending list is printed first
check: test
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@set -e; for config in $(CONFIGS); do signoff run $$config; done

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid

clean:
	rm -rf build
