# MASCAL channel

SHELL := /bin/bash
CONFIG := signoff/mascal.toml
CORE := signoff/mascal_core.toml
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CELLS := mascal_opamp mascal_trimdac mascal_bias mascal_latch mascal_tgate mascal_rnet
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
JOBS ?= $(shell nproc)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(basename $(notdir $(wildcard layout/*.tcl)))
EXTRACTED := $(DRAWN:%=build/pex/%.spice)

# Corner selection: a named corner, or a process with VDD and TEMP moved onto it
CORNER ?= tt
TEMP ?=
VDD ?=
corner_name = $(strip $(if $(filter tt ss_cold ss_hot ff_hot,$(CORNER)),$(CORNER),\
  $(if $(filter tt,$(CORNER)),tt,\
  $(if $(filter ff,$(CORNER)),ff_hot,\
  $(if $(filter ss,$(CORNER)),$(if $(TEMP),$(shell [ $$(printf '%.0f' $(TEMP)) -le 27 ] && echo ss_cold || echo ss_hot),ss_cold),\
  $(error CORNER=$(CORNER) is none of tt ss ff ss_cold ss_hot ff_hot))))))
at_args = $(if $(VDD),--at vdd=$(VDD)) $(if $(TEMP),--at temp=$(TEMP))
sim = signoff sim $(CONFIG) $(1) -j $(JOBS) --corner $(corner_name) $(at_args)

.PHONY: all netlist rtl layout extracted drc lvs pex tran noise ac cmrr stab cal startup mc flow test signoff datasheet clean

all: netlist rtl

# Leaf cells from xschem
netlist: $(CELLS:%=build/netlist/%.spice)

build/netlist/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/netlist -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# Drawn cells from their Magic scripts
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p build/layout && rm -f $@
	$(MAGIC) $< > build/layout/$*.log 2>&1 < /dev/null
	@test -s $@ || { echo "layout/$*.tcl wrote no GDS; see build/layout/$*.log"; exit 1; }

# Merged hierarchical extraction, flattened into the netlists that sign-off simulates.
# Couplings under 1 fF are left out: about 3 % of the trim DAC's wiring capacitance and
# 0.3 % of the op-amp's, and about a fifth of the channel's transient time.
PEX_FLOOR := 1f
extracted: $(EXTRACTED)

build/pex/%.spice: build/layout/%.gds build/netlist/%.spice tools/pex.tcl tools/pex_netlist.py
	@mkdir -p build/pex && rm -f build/pex/$*.magic.spice
	$(MAGIC) tools/pex.tcl $* > build/pex/$*.log 2>&1 < /dev/null
	python3 tools/pex_netlist.py build/pex/$*.magic.spice $@ --cell $* --schematic build/netlist/$*.spice --floor $(PEX_FLOOR)

# Sign-off's checks of the drawn cells
drc lvs: layout netlist
	signoff run $(CORE) --only $@ -j $(JOBS)

pex: extracted
	signoff run $(CORE) --only pex -j $(JOBS)

# Calibration logic for d_cosim
rtl: build/rtl/mascal_fsm.vvp

build/rtl/mascal_fsm.vvp: rtl/mascal_fsm.sv rtl/mascal_fsm_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o $@ $^

# Sequencer test in Icarus, failing on any mismatch or unknown output
.PHONY: rtl-test
rtl-test: rtl/mascal_fsm.sv rtl/tb_mascal_fsm.sv
	@mkdir -p build/rtl
	iverilog -g2012 -Wall -o build/rtl/tb_mascal_fsm.vvp $^
	vvp -n build/rtl/tb_mascal_fsm.vvp

# The logic's stock OpenROAD flow and its timing at the slow and fast corners, in build/flow
flow:
	bash flow/run.sh

# Benches at one corner
tran cal noise ac cmrr stab startup: netlist rtl layout extracted
	$(call sim,$@)

mc: netlist rtl layout extracted
	signoff sim $(CONFIG) cal -j $(JOBS) --corner $(corner_name) --samples 8
	signoff sim $(CONFIG) cmrr -j $(JOBS) --corner tt --samples 8

# The project's test command: every configuration, on the drawn cells' extracted netlists.
# The configurations run side by side, each into its own log, printed when all have ended:
# the channel's transients set the time, and the drawn core's checks fit beside them.
test: netlist rtl rtl-test layout extracted
	python3 -m pytest -q tests
	@mkdir -p build/test
	status=0; pids=""; \
	for config in $(CONFIGS); do \
	  echo "signoff run $$config: log in build/test/$$(basename $$config .toml).log"; \
	  signoff run $$config -j $(JOBS) > build/test/$$(basename $$config .toml).log 2>&1 & pids="$$pids $$!"; \
	done; \
	for pid in $$pids; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do cat build/test/$$(basename $$config .toml).log; done; \
	exit $$status

signoff: netlist rtl layout extracted
	signoff run $(CONFIG) -j $(JOBS)

# Datasheet and its plots in doc/, from a finished sign-off run and the model's records.
# SCHEMATIC_RUN adds a schematic run's columns; DATASHEET_FLAGS=--no-model leaves the model out.
DATASHEET_RUN ?= build/signoff/mascal
SCHEMATIC_RUN ?=
DATASHEET_FLAGS ?=
datasheet:
	python3 tools/datasheet.py $(foreach run,$(DATASHEET_RUN),--run $(run)) --model build/model \
	  $(foreach run,$(SCHEMATIC_RUN),--schematic-run $(run)) $(DATASHEET_FLAGS) --out doc

clean:
	rm -rf build
