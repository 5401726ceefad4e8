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

.PHONY: all schematics netlists sim run unit forced-code test signoff mismatch clean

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

# Break the phase spacing sigma down by device group, two runs at a time (about 5 CPU-hours)
mismatch: netlists
	cd benches && python3 mismatch.py

unit:
	python3 -m pytest -v tests

signoff: netlists
	signoff run $(CONFIG)

forced-code: netlists
	tests/forced_code.sh

test: unit forced-code signoff

clean:
	rm -rf build
