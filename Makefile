# whilog: simulation, layout, plots and sign-off
PYTHON ?= python3
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CROSSINGS := $(shell grep '^name' signoff/sweeps/crossings.toml | cut -d'"' -f2 | paste -sd, -)
CROSSING_BENCHES ?= stage loops headroom function magnitude
JOBS ?= $(shell nproc)
B ?= function
C ?= tt

.PHONY: all setup layout extracted model layout-png sim bench test check crossings sweep trim-drift adc datasheet gmid clean

all: check

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt

# the drawn blocks; the GDS is built, never committed
BLOCKS := channel subtractor bias phase_xor phase_sign trim_dac
layout: $(BLOCKS:%=build/gds/%.gds)

build/gds/%.gds: layout/%.py layout/devices.py
	$(PYTHON) layout/$*.py

# Magic's extraction of each block with its fingers and resistor segments merged, which the
# whole-circuit benches simulate
extracted: $(BLOCKS:%=build/merged/%.spice)

build/merged/channel.spice: netlist/lim_stage.spice netlist/ac_couple.spice netlist/rectifier.spice

build/merged/%.spice: build/gds/%.gds tools/merge_fingers.py netlist/%.spice
	signoff extract signoff/$*.toml $*
	mkdir -p build/merged
	$(PYTHON) tools/merge_fingers.py build/extracted/$*.spice $@

# the envelope model, compiled for ngspice; built, never committed
model: build/model/whilog.osdi

build/model/whilog.osdi: model/whilog.va
	mkdir -p build/model
	openvaf $< -o $@

layout-png: layout
	for block in $(BLOCKS); do $(PYTHON_EXE) tools/layout_png.py build/gds/$$block.gds doc/$${block}_layout.png; done

# the whole IP at typical: VMAG over the function levels, VPHS over 20 to 160 degrees, the two
# benches at once. signoff sim exits non-zero on a missed row; the plots still need every level, so a
# failed run stops there.
sim: setup extracted
	-signoff sim signoff/whilog.toml function --corner tt > build/sim_function.log 2>&1 & \
	signoff sim signoff/whilog.toml phase --corner tt > build/sim_phase.log 2>&1; wait
	cat build/sim_function.log build/sim_phase.log
	$(PYTHON) tools/plot.py build/signoff/whilog.sim.function/spec/function/tt build/signoff/whilog.sim.phase/spec/phase/tt build/sim

bench: extracted
	signoff sim signoff/whilog.toml $(B) --corner $(C)

test:
	$(PYTHON) -m pytest -q tests

# every configuration, whole; the pending list is printed first. No more simulations run at once than
# there are cores: on 2 cores, runs started side by side each got a fraction of a core and could pass their
# time limit. The whole IP goes first on every core, its longest benches first, then the crossings, then
# the drawn blocks side by side on one core each, since their DRC runs on one thread. Each run's report is
# printed at the end, and any run that fails fails the check.
BLOCK_CONFIGS := $(BLOCKS:%=signoff/%.toml)
check: test layout extracted model
	@echo "== open items (signoff/pending)"; cat signoff/pending
	@mkdir -p build/check; status=0; \
	for config in signoff/whilog.toml $(filter-out signoff/whilog.toml $(BLOCK_CONFIGS),$(CONFIGS)); do \
	  name=$$(basename $$config .toml); \
	  signoff run -j $(JOBS) $$config > build/check/$$name.log 2>&1 || status=1; \
	  echo "$$name: $$(tail -n 1 build/check/$$name.log)"; \
	done; \
	printf '%s\n' $(BLOCK_CONFIGS) | xargs -P $(JOBS) -I CONFIG sh -c \
	  'name=$$(basename CONFIG .toml); signoff run -j 1 CONFIG > build/check/$$name.log 2>&1; \
	   code=$$?; echo "$$name: $$(tail -n 1 build/check/$$name.log)"; exit $$code' || status=1; \
	for config in $(CONFIGS); do cat build/check/$$(basename $$config .toml).log; done; \
	exit $$status

# the shortest benches at the 16 crossings of process, supply, temperature and passives (add phase to
# CROSSING_BENCHES for the XOR, about 10 CPU-minutes a corner);
# outside CI, and a missed row does not stop the others
crossings: extracted
	-signoff sim signoff/sweeps/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) -j $(JOBS) --out build/crossings

# the model at every corner and the transistors in 1 dB steps at typical, outside CI (about 40
# CPU-minutes); the results are kept in doc/sweeps.md
sweep: extracted model
	-signoff sim signoff/whilog.toml model --corner tt,ss_cold,ff_hot -j 3 --out build/sweep/model
	-signoff sim signoff/sweeps/fine.toml model_fine --corner tt --out build/sweep/fine

# five mismatch samples trimmed at 27 C and read at -20 and 85 C with the same code, outside CI (about
# 25 CPU-minutes); the results are kept in doc/sweeps.md
trim-drift: extracted
	-signoff sim signoff/sweeps/trim_drift.toml trim_drift --corner tt --samples 5 -j 5 --out build/trim_drift

# what a SAR ADC's 2 pF sampling capacitor reads of VMAG and VPHS at the three corners, for the
# datasheet's ADC interface (about 4 CPU-minutes a corner)
adc: extracted
	-signoff sim signoff/sweeps/adc.toml adc_sample --corner tt,ss_cold,ff_hot -j 3 --out build/adc

# the datasheet's plots from a sign-off run (by default the last `make check`) and the drawn channel
RUN ?= build/signoff/whilog
LABEL ?= signoff run in $(RUN)
datasheet: layout-png
	$(PYTHON) tools/datasheet.py $(RUN) doc --label "$(LABEL)" --table doc/datasheet.md

gmid:
	$(PYTHON) tools/gmid.py --out doc/gmid

clean:
	rm -rf build
