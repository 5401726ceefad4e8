# CESRO build, simulation and tests

PDK_ROOT ?= /opt/pdk
PDK := ihp-sg13g2
export PDK_ROOT PDK

XSCHEMRC := $(PDK_ROOT)/$(PDK)/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)
CONFIG := signoff/cesro.toml
BENCH ?= function
CORNER ?= tt

.PHONY: all schematics netlists sim run unit forced-code test signoff bias-noise-corners clean

all: netlists

netlists: $(NETLISTS)

# Type out the leaf schematics from their draw scripts
schematics:
	for script in cells/draw_*.py; do python3 $$script || exit 1; done

# Netlist one leaf cell; xschem needs its user folder even with an empty HOME
build/cells/%.spice: cells/%.sch cells/%.sym
	@mkdir -p build/cells $(HOME)/.xschem
	@echo "netlist $*"
	@xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/cells $< >build/cells/$*.log 2>&1 \
		|| { cat build/cells/$*.log; exit 1; }
	@test -s $@ || { echo "no netlist for $*"; cat build/cells/$*.log; exit 1; }

# Run one bench at one corner
sim: netlists
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

# Run the whole VCO at typical: frequency and the eight phases
run: netlists
	signoff sim $(CONFIG) function --corner tt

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

signoff: netlists
	signoff run $(CONFIG)

forced-code: netlists
	tests/forced_code.sh

test: unit forced-code signoff

clean:
	rm -rf build
