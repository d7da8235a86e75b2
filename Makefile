# TICAB build and checks

PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
PYTHON ?= python3
CONFIG := signoff/ticab.toml

CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(addprefix build/cells/,$(addsuffix .spice,$(CELLS)))

.PHONY: all netlists logic layout extract pex png test typ cal psrr check crossings clean

all: netlists logic layout

logic: build/logic/ticab_cal.vvp

netlists: $(NETLISTS)

# Netlist each leaf as a subcircuit; xschem needs a writable HOME/.xschem.
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/cells -N $*.spice $< >build/cells/$*.log 2>&1 || { cat build/cells/$*.log; exit 1; }
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; exit 1; }

# Drawn leaves, one Magic script each, and the top cell placed from them
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
LEAVES := $(filter-out ticab_analog,$(DRAWN))
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

layout: $(addprefix build/layout/,$(addsuffix .gds,$(DRAWN))) build/netlist/ticab_analog.spice

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(MAGICRC) $< >build/layout/$*.log 2>&1 </dev/null || { cat build/layout/$*.log; exit 1; }
	@test -s $@ || { echo "$@: not written"; exit 1; }

build/layout/ticab_analog.gds: $(addprefix build/layout/,$(addsuffix .gds,$(LEAVES)))

# Drawing procedures that leaves of one style share
build/layout/ticab_bias.gds build/layout/ticab_sense.gds: layout/common/rows.tcl
build/layout/ticab_insw.gds build/layout/ticab_ls.gds build/layout/ticab_dvdd_ok.gds: layout/common/strip.tcl
build/layout/ticab_output.gds build/layout/ticab_trimdac.gds: layout/common/mos.tcl
build/layout/ticab_bias.gds build/layout/ticab_sense.gds build/layout/ticab_insw.gds build/layout/ticab_ls.gds \
  build/layout/ticab_dvdd_ok.gds build/layout/ticab_output.gds build/layout/ticab_trimdac.gds \
  build/layout/ticab_input.gds: layout/common/ring.tcl

# The top cell's LVS reference: every leaf, the core and the top, without the estimated wire loads
# that the drawn wiring replaces
build/netlist/ticab_analog.spice: $(NETLISTS) netlist/ticab_core.spice netlist/ticab_analog.spice
	@mkdir -p build/netlist
	cat $(NETLISTS) >$@.tmp
	grep -hv '^cw_' netlist/ticab_core.spice netlist/ticab_analog.spice >>$@.tmp
	mv $@.tmp $@

# Netlists of the drawn leaves, which the wiring check of the top cell reads
extract: netlists layout
	signoff extract signoff/ticab_core.toml $(LEAVES)

# DRC, LVS and capacitance of the drawn leaves and of the top cell through signoff, then their netlists
pex: extract
	signoff run signoff/ticab_core.toml --only drc,lvs,pex
	signoff run signoff/ticab_analog.toml --only drc,lvs,pex,lef
	signoff extract signoff/ticab_analog.toml ticab_analog

# Layout pictures for the documents, with KLayout's Python
PYTHON_EXE ?= python3
png: layout
	$(PYTHON_EXE) doc/layout_png.py $(DRAWN)

CORNER ?= tt
SEED ?= 1

# Measurement tests
test:
	$(PYTHON) -m pytest -q tests

# Whole circuit at typical: power-up, calibration, then the step response
typ: all
	signoff sim $(CONFIG) system --corner tt
	signoff sim $(CONFIG) step --corner tt

# One mismatch seed: power-up, calibration, code and residual offset
cal: all
	$(PYTHON) -m ticab.cal $(CORNER) $(SEED)

# Supply rejection at one corner (CORNER as in make cal): from .ac, and from a digital-like ripple in a transient
psrr: all
	@corner=$$($(PYTHON) -m ticab.cal --corner $(CORNER)) && signoff sim $(CONFIG) psrr psrr_ripple --corner $$corner

# Everything CI judges
check: all test
	signoff run $(CONFIG)
	@echo "Open items (signoff/pending):"
	@cat signoff/pending

# Crossings of the ranges outside CI, recorded in doc/crossings.md
crossings: all
	signoff run benches/crossings/ticab_crossings.toml

# Datasheet and its curves in doc/ from a whole signoff run (RUN) and the drawn core's run beside it.
# PARTIAL=1 writes it with a missing model or yield result stated in its text instead of stopping.
RUN ?= build/signoff/ticab
CORE_RUN ?= $(dir $(patsubst %/,%,$(RUN)))ticab_core
ANALOG_RUN ?= $(dir $(patsubst %/,%,$(RUN)))ticab_analog
LEF ?= $(dir $(patsubst %/,%,$(RUN)))../layout/ticab_analog.lef
.PHONY: datasheet
datasheet:
	$(PYTHON) -m ticab.datasheet --run $(RUN) --core-run $(CORE_RUN) --analog-run $(ANALOG_RUN) --lef $(LEF) --config $(CONFIG) $(if $(PARTIAL),--partial)

# Self-checking logic testbench in Icarus, and the logic through the OpenROAD flow into build/flow
.PHONY: logic-bench flow
logic-bench:
	$(PYTHON) -m ticab.logic

flow:
	$(PYTHON) -m ticab.flow

# Verilog-A model fitted at one corner (CORNER as in make cal, core from make pex); SEED=N fits that mismatch
# draw, runs it with the logic through d_cosim and sets it beside make cal's run of the same seed
.PHONY: model yield
model: all
	$(PYTHON) -m ticab.yield_run model $(CORNER) $(if $(filter command line,$(origin SEED)),$(SEED))

# Calibration yield of the model over 500 seeds at tt, ss_cold and ff_hot, recorded in doc/yield.md
yield: all
	$(PYTHON) -m ticab.yield_run

# Compile the calibration logic for d_cosim, with the kit's functional model of its clock gate
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
build/logic/ticab_cal.vvp: rtl/ticab_cal.sv
	@mkdir -p build/logic
	iverilog -g2012 -Wall -DFUNCTIONAL -DUNIT_DELAY= -s ticab_cal -o $@ \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v $<

clean:
	rm -rf build
