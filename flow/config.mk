project := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))..)
cells := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = sequencer
export PLATFORM = sky130hd

export VERILOG_FILES = $(project)/rtl/sequencer.sv
export SDC_FILE = $(project)/flow/constraint.sdc

# timing corners
# The specification's range is 1.62 to 1.98 V and 0 to 70 C. Cell delays in sky130 do not all
# move the same way with temperature (at either voltage some cells are faster hot and others
# faster cold), so each process end is timed at both temperature ends. The kit has no Liberty
# above 1.95 V. Its 1.76 V and 1.95 V fast tables differ by 10 to 16% in delay, so the missing
# 30 mV is worth about 2 to 2.5%, within the 5% early derate.
export CORNERS = ss_hot ss_cold ff_cold ff_hot
export SS_HOT_LIB_FILES = $(cells)/sky130_fd_sc_hd__ss_100C_1v60.lib
export SS_COLD_LIB_FILES = $(cells)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FF_COLD_LIB_FILES = $(cells)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export FF_HOT_LIB_FILES = $(cells)/sky130_fd_sc_hd__ff_100C_1v95.lib

export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# clock tree
# One root buffer and no tree below it, set up by flow/cts.tcl. At 10 MHz the default tree, of
# clkbuf_8 with dummy loads, took almost half of the block's power.
export PRE_CTS_TCL = $(project)/flow/cts.tcl

export HOLD_SLACK_MARGIN = 0.1
export OR_SEED = 7

# switching activity of the routed netlist, one run in each mode
cell_models := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog

.PHONY: sequencer_activity
sequencer_activity:
	rm -rf $(WORK_HOME)/activity
	mkdir -p $(WORK_HOME)/activity
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s activity_tb -o $(WORK_HOME)/activity/activity_tb.vvp \
	  $(cell_models)/primitives.v $(cell_models)/sky130_fd_sc_hd.v $(RESULTS_DIR)/6_final.v $(project)/flow/activity_tb.sv
	for mode in test detector; do \
	  vvp -n $(WORK_HOME)/activity/activity_tb.vvp +mode=$$mode +vcd=$(WORK_HOME)/activity/$$mode.vcd || exit 1; \
	done

# timing, power and routing checks of the final layout, in the flow's environment
.PHONY: sequencer_reports
sequencer_reports: sequencer_activity
	mkdir -p $(WORK_HOME)/sta
	cd $(project) && POWER_LIBERTY=$(cells)/sky130_fd_sc_hd__tt_025C_1v80.lib \
	  $(OPENROAD_CMD) -no_splash flow/sta.tcl > $(WORK_HOME)/sta/sta.log 2>&1
