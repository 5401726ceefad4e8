# CESRO build, simulation and tests

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/cesro.toml
CORE_CONFIG := signoff/cesro_core.toml
LAYOUT := build/layout/cesro_core.gds
KLAYOUT := KLAYOUT_PATH=$(PDK_ROOT)/$(PDK)/libs.tech/klayout klayout -zz
BENCH ?= function
CORNER ?= tt

.PHONY: all netlists layout rules node-caps picture plots sim run unit forced-code test signoff bias-noise-corners mismatch clean

all: netlists layout

netlists: $(NETLISTS)

# Netlist one leaf cell; xschem needs its user folder even with an empty HOME
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 \
		|| { cat build/cells/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; cat build/cells/$*.log; exit 1; }

# Draw the ring core with the kit's PCells
layout: $(LAYOUT)

$(LAYOUT): layout/cesro_core.py build/cells/cesro_delay.spice spice/cesro_core.spice
	@mkdir -p $(dir $@)
	$(KLAYOUT) -r layout/cesro_core.py -rd gds=$@

# Measure LU.b and the wide-metal spacing rules on the core
rules: $(LAYOUT)
	python3 layout/rules.py $(LAYOUT)

# Extract the core and compare the wiring of its ring nodes
node-caps: $(LAYOUT) netlists
	signoff extract $(CORE_CONFIG) cesro_core
	python3 layout/node_caps.py build/extracted/cesro_core.spice

# Redraw the picture of the core in doc/
picture: $(LAYOUT)
	$(KLAYOUT) -r layout/picture.py -rd gds=$(LAYOUT) -rd png=doc/cesro_core.png

# Draw the datasheet's plots from a sign-off run: RUN is its spec folder and NAME its commit, and MODEL
# with MODEL_NAME may name other runs of the model bench
RUN ?= build/signoff/cesro/spec
NAME ?= $(shell git rev-parse --short HEAD)
plots:
	python3 doc/plots.py $(RUN) $(NAME) $(if $(MODEL),--model $(MODEL) --model-name $(MODEL_NAME))

# Run one bench at one corner
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole VCO at typical: frequency and the eight phases
run: netlists
	signoff sim $(CONFIG) function --corner tt

# Break the phase spacing sigma down by device group, two runs at a time (about 5 CPU-hours)
mismatch: netlists
	cd benches && python3 mismatch.py

unit:
	python3 -m pytest -v tests

# Run the bias noise bench at every corner and record it in doc/
CORNERS := tt ss_hot ss_cold ff_cold ff_hot
NOISE_RUN := build/signoff/cesro.sim.bias_noise/spec/bias_noise
NOISE_RECORD := doc/bias_noise_corners.txt

bias-noise-corners: netlists
	@echo "# Written by make bias-noise-corners on commit $$(git rev-parse --short HEAD); the ring's own devices are left out" > $(NOISE_RECORD).new
	@for corner in $(CORNERS); do \
		echo "bias noise: corner $$corner"; \
		signoff sim $(CONFIG) bias_noise --corner $$corner > build/bias_noise_$$corner.log 2>&1; \
		grep "^bias_noise $$corner:" build/bias_noise_$$corner.log >> $(NOISE_RECORD).new \
			|| echo "bias_noise $$corner: no figure, see build/bias_noise_$$corner.log" >> $(NOISE_RECORD).new; \
		grep "^note: contributor" $(NOISE_RUN)/$$corner/command.log 2>/dev/null | sed "s/^/  $$corner /" >> $(NOISE_RECORD).new; \
	done
	@mv $(NOISE_RECORD).new $(NOISE_RECORD)
	@cat $(NOISE_RECORD)

signoff: netlists layout
	signoff run $(CORE_CONFIG)
	signoff run $(CONFIG)

forced-code: netlists layout
	tests/forced_code.sh

test: unit rules node-caps forced-code signoff

clean:
	rm -rf build

# Long runs and crossings outside CI, each recorded under doc/records with its commit
SWEEPS := sweeps/sweeps.toml
CROSSING_CORNERS := ff_hot_lowv ff_hot_wcs ff_cold_wcs ss_hot_bcs ss_cold_bcs
JOBS ?= 4
CROSSINGS_RECORD ?= crossings
CROSSING_BENCHES := function band_low band_high replica bias_dc tune_dc start en_pulse swing
comma := ,
empty :=
space := $(empty) $(empty)
CROSSING_LIST := $(subst $(space),$(comma),$(CROSSING_CORNERS))
record = mkdir -p doc/records build/sweeps && \
	{ echo "\# signoff sim $(SWEEPS) $(1) --corner $(2), commit $$(git rev-parse --short HEAD)"; \
	  signoff sim $(SWEEPS) $(1) --corner $(2) --samples 0 --out build/sweeps/$(1)-$(2) 2>&1; \
	  echo "\# every figure, from build/sweeps/$(1)-$(2)/spec/$(1)/$(2)/post.log"; \
	  cat build/sweeps/$(1)-$(2)/spec/$(1)/$(2)/post.log; } \
	| tee doc/records/$(1)-$(2).txt

.PHONY: sweep settle power-up pushing tune-current crossings

sweep: netlists layout
	$(call record,sweep,$(CORNER))

settle: netlists layout
	$(call record,settle,$(CORNER))

# Power-up with en low: the wait until vbp, the bus and vbt settle
power-up: netlists layout
	$(call record,power_up,$(CORNER))

# Datasheet figures: the supply pushing at typical, the tune port current at typical and fast hot
pushing: netlists layout
	$(call record,pushing,tt)

tune-current: netlists
	$(call record,tune_current,tt)
	$(call record,tune_current,ff_hot)

crossings: netlists layout
	mkdir -p doc/records build/sweeps
	{ echo "# signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner $(CROSSING_LIST) --samples 0 -j $(JOBS), commit $$(git rev-parse --short HEAD)"; \
	  signoff sim $(SWEEPS) $(CROSSING_BENCHES) --corner $(CROSSING_LIST) --samples 0 -j $(JOBS) --out build/sweeps/$(CROSSINGS_RECORD) 2>&1; } \
	| tee doc/records/$(CROSSINGS_RECORD).txt
