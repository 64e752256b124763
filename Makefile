CONFIG := signoff/channel.toml
BENCH ?= channel
CORNER ?= tt
PYTHON ?= python3
VVP_DIR := build/rtl
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
LAYOUT_DIR := build/layout
FLOW_DIR := build/flow
FLOW_SOURCES := rtl/sequencer.sv flow/activity_tb.sv flow/config.mk flow/constraint.sdc flow/cts.tcl flow/run.sh flow/sta.tcl

.DELETE_ON_ERROR:

.PHONY: all build rtl layout flow picture deps channel test bench datasheet crossings signoff clean

all: build

build: rtl layout

rtl: $(VVP_DIR)/sequencer_cosim.vvp $(VVP_DIR)/sequencer_cosim_bench.vvp

# full start-up length, for the power-up run
$(VVP_DIR)/sequencer_cosim.vvp: $(RTL)
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

# one start-up frame and no precharge after reset, so the channel bench measures every frame in normal operation
$(VVP_DIR)/sequencer_cosim_bench.vvp: $(RTL)
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -s sequencer_cosim -P sequencer_cosim.STARTUP_FRAMES=1 -P sequencer_cosim.PRECHARGE_FRAMES=0 -o $@ $(RTL)

DRAWN := injection_dac ctia overrange row_follower cds

layout: $(foreach cell,$(DRAWN),$(LAYOUT_DIR)/$(cell).gds $(LAYOUT_DIR)/$(cell)_pex.spice)

# each cell is drawn in a folder of its own under $(LAYOUT_DIR), from an empty folder. the GDS
# is kept when only the extraction is asked for, because the sign-off reads it
.PRECIOUS: $(LAYOUT_DIR)/%.gds
$(LAYOUT_DIR)/%.gds: layout/%.tcl layout/common.tcl
	rm -rf $@ $(LAYOUT_DIR)/$*
	mkdir -p $(LAYOUT_DIR)/$*
	LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/$*.tcl < /dev/null > $(LAYOUT_DIR)/$*/magic.log 2>&1 || (tail -20 $(LAYOUT_DIR)/$*/magic.log; exit 1)
	test -s $@

# extracted netlist that the sign-off simulates, with parallel fingers merged. the last check
# fails unless every merged device carries mult equal to its M
$(LAYOUT_DIR)/%_pex.spice: $(LAYOUT_DIR)/%.gds layout/extract.tcl circuit/%.spice
	CELL=$* LAYOUT_DIR=$(LAYOUT_DIR) magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > $(LAYOUT_DIR)/$*/extract.log 2>&1 || (tail -20 $(LAYOUT_DIR)/$*/extract.log; exit 1)
	grep -q '^.subckt $* ' $@
	! grep ' M=[0-9]' $@ | grep -vE ' M=([0-9]+) mult=\1( |$$)'

flow: $(FLOW_DIR)/sources.sha256

# sequencer place and route with the OpenROAD flow, timing at ss and ff and power at typical
$(FLOW_DIR)/sources.sha256: $(FLOW_SOURCES)
	flow/run.sh

# layout picture for the documentation, from the built gds
picture: layout
	klayout -zz -rd gds=$(LAYOUT_DIR)/injection_dac.gds -rd png=doc/injection_dac_layout.png -r doc/layout_picture.py
	klayout -zz -rd gds=$(LAYOUT_DIR)/ctia.gds,$(LAYOUT_DIR)/overrange.gds,$(LAYOUT_DIR)/row_follower.gds,$(LAYOUT_DIR)/cds.gds \
		-rd png=doc/strip_layout.png -rd width=1600 -rd height=220 -rd turned=1 -r doc/layout_picture.py

channel: deps build
	signoff sim $(CONFIG) channel --corner tt

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps build
	$(PYTHON) -m pytest -q tests

# datasheet tables and plots, from the last sign-off run (make signoff)
datasheet: deps
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	$(PYTHON) doc/datasheet.py
	$(PYTHON) doc/plots.py

# every block bench at the crossing corners, outside CI, into doc/crossings.rst
crossings: deps build
	$(PYTHON) crossings/run.py

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build flow
	signoff run $(CONFIG)

clean:
	rm -rf build
