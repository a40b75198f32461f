# Tyrlux build: schematic netlists, logic and tests

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
RAW := $(CELLS:%=build/xschem/raw/%.spice)
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlists check clean

all: netlists layout rtl stimulus

netlists: $(NETLISTS)

# the raw netlists stay: LVS reads the comparator's
.SECONDARY: $(RAW)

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

# control logic: the cosimulation image for ngspice and the sequence test
RTL := rtl/tyrlux_control.sv

build/rtl/tyrlux_control.vvp: $(RTL) rtl/tyrlux_control_cosim.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

build/rtl/control_tb.vvp: $(RTL) tests/rtl/control_tb.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

.PHONY: rtl check-rtl check-python
rtl: build/rtl/tyrlux_control.vvp

check-rtl: build/rtl/control_tb.vvp
	vvp -n $< | tee build/rtl/control_tb.log
	@grep -q "^1 passed, 0 failed" build/rtl/control_tb.log

# closed-loop bench on the channel model and the reset test, at 1 and 16 columns
.PHONY: check-logic check-reset
check-logic:
	@mkdir -p build/logic_bench
	$(PYTHON) -m tyrlux.logic_bench logic | tee build/logic_bench/logic.log
	@grep -q "^failures = 0$$" build/logic_bench/logic.log

check-reset:
	@mkdir -p build/logic_bench
	$(PYTHON) -m tyrlux.logic_bench reset | tee build/logic_bench/reset.log
	@grep -q "^unknown_outputs = 0$$" build/logic_bench/reset.log

check-python: rtl
	$(PYTHON) -m pytest -q tests

check: check-rtl check-python

# bench stimulus: photocurrent and boundary edges on the logic's schedule
build/stimulus/light_%.spice: tyrlux/stimulus.py tyrlux/light.py tyrlux/schedule.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m tyrlux.stimulus --tau $(word 1,$(subst ns_, ,$*)) \
	  --charge $(subst fc,,$(word 2,$(subst ns_, ,$*))) --output $@

build/stimulus/frontend_3ns_20fc.spice: tyrlux/frontend.py tyrlux/stimulus.py tyrlux/light.py tyrlux/schedule.py
	@mkdir -p $(dir $@)
	$(PYTHON) -m tyrlux.frontend --controls $@

STIMULUS := build/stimulus/light_3ns_20fc.spice build/stimulus/frontend_3ns_20fc.spice
.PHONY: stimulus
stimulus: $(STIMULUS)

# sign-off: every configuration in signoff/, whole
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: test signoff conversion
signoff: all
	@echo "Open items (signoff/pending):"
	@cat signoff/pending
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

test: check signoff

# the main job: one conversion at typical, 3 ns and 20 fC, with the model beside it
conversion: all
	signoff sim signoff/tyrlux.toml channel --corner tt

# two-column array on transistors with the logic for two columns: one conversion at
# typical, column 0 at 2 ns and column 1 at 4 ns, 20 fC each (not in CI)
.PHONY: array2
ARRAY2 := build/rtl/tyrlux_control2.vvp build/stimulus/array2_column0.spice build/stimulus/array2_column1.spice

array2: all $(ARRAY2)
	signoff sim tools/records.toml array2 --corner tt --out build/array2

build/rtl/tyrlux_control2.vvp: $(RTL) rtl/tyrlux_control_cosim2.sv
	@mkdir -p $(dir $@)
	iverilog -g2012 -o $@ $^

# each column's light under its own names, so that two lifetimes share one deck
build/stimulus/array2_column0.spice: build/stimulus/light_2ns_20fc.spice
	sed -e 's/light_/light0_/g' -e 's/^\.subckt stimulus /.subckt stimulus0 /' -e 's/^\.ends stimulus$$/.ends stimulus0/' $< > $@

build/stimulus/array2_column1.spice: build/stimulus/light_4ns_20fc.spice
	sed -e 's/light_/light1_/g' -e 's/^\.subckt stimulus /.subckt stimulus1 /' -e 's/^\.ends stimulus$$/.ends stimulus1/' $< > $@

# comparator layout: Magic draws it from its script; LVS compares it with the raw netlist
.PHONY: layout
layout: build/layout/tyrlux_comparator.gds build/xschem/raw/tyrlux_comparator.spice

build/layout/tyrlux_comparator.gds: layout/tyrlux_comparator.tcl
	rm -rf build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc $< > /dev/null
	@test -s $@ || { echo "magic wrote no layout for $<"; exit 1; }

# records too long for CI and the datasheet's plots, run by hand
.PHONY: trim-transfer plots
trim-transfer: all
	signoff sim tools/records.toml trim_transfer --corner tt --out build/records/trim

PYTHON_EXE ?= python3
plots:
	$(PYTHON) tools/plots.py --python $(PYTHON_EXE)

# the datasheet's table of characteristics; RUN names the sign-off run it comes from
RUN ?= a sign-off run of signoff/tyrlux.toml
.PHONY: datasheet
datasheet:
	$(PYTHON) tools/datasheet_table.py build/signoff/tyrlux/spec/values.csv --run "$(RUN)"

# control logic through the stock OpenROAD flow, at 1 and 16 columns
.PHONY: flow
flow:
	$(PYTHON) flow/run_flow.py --work build/flow
