# Tyrlux build: schematic netlists, logic and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
RAW := $(CELLS:%=build/xschem/raw/%.spice)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check clean

all: netlists

netlists: $(NETLISTS)

# xschem wants a private folder in HOME, and serial runs
build/xschem/raw/%.spice: cells/%.sch $(wildcard cells/*.sym)
	@mkdir -p $(dir $@) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o $(abspath $(dir $@)) -N $(notdir $@) $<
	@test -s $@ || { echo "xschem wrote no netlist for $<"; exit 1; }

build/xschem/%.spice: build/xschem/raw/%.spice tools/wireload.py
	$(PYTHON) tools/wireload.py $< $@

clean:
	rm -rf build
