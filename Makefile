CONFIG := signoff/channel.toml
BENCH ?= channel
CORNER ?= tt
PYTHON ?= python3
VVP_DIR := build/rtl
RTL := rtl/sequencer.sv rtl/sequencer_cosim.sv

.PHONY: all build rtl deps channel test bench plots crossings signoff clean

all: build

build: rtl

rtl: $(VVP_DIR)/sequencer_cosim.vvp $(VVP_DIR)/sequencer_cosim_bench.vvp

# full start-up length, for the power-up run
$(VVP_DIR)/sequencer_cosim.vvp: $(RTL)
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -s sequencer_cosim -o $@ $(RTL)

# one start-up frame and no precharge after reset, so the channel bench measures every frame in normal operation
$(VVP_DIR)/sequencer_cosim_bench.vvp: $(RTL)
	mkdir -p $(VVP_DIR)
	iverilog -g2012 -s sequencer_cosim -P sequencer_cosim.STARTUP_FRAMES=1 -P sequencer_cosim.PRECHARGE_FRAMES=0 -o $@ $(RTL)

channel: deps build
	signoff sim $(CONFIG) channel --corner tt

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

test: deps build
	$(PYTHON) -m pytest -q tests

# datasheet plots, from the tt channel run and the ss_hot noise run
plots: deps build
	$(PYTHON) -m pip install -q --disable-pip-version-check matplotlib
	signoff sim $(CONFIG) channel --corner tt
	signoff sim $(CONFIG) noise --corner ss_hot
	$(PYTHON) doc/plots.py

# every block bench at the crossing corners, outside CI, into doc/crossings.rst
crossings: deps build
	$(PYTHON) crossings/run.py

bench: build
	signoff sim $(CONFIG) $(BENCH) --corner $(CORNER)

signoff: build
	signoff run $(CONFIG)

clean:
	rm -rf build
