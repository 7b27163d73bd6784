IVERILOG ?= iverilog
PYTHON   ?= python3
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
BUILD    := build/rtl
RTL      := rtl/ds_control.sv rtl/ds_control_cosim.sv
CONFIG   := signoff/demi_stretch.toml
CONFIGS  := $(CONFIG) signoff/ds_core.toml

.PHONY: all rtl benches layout deps test convert flow clean

all: rtl benches layout

rtl: $(BUILD)/ds_control.vvp

# Build the d_cosim wrapper as the top, so ngspice can load the image directly.
# ngspice lowercases d_cosim string parameters, so keep this path in lower case.
$(BUILD)/ds_control.vvp: $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ds_control_cosim -o $@ $(RTL)

# Regenerate the photon sources of the converter benches
benches:
	$(PYTHON) -m dsmeas.schedule

# Draw the analog core into build/layout
layout:
	$(LAYOUT_PYTHON) layout/ds_core.py

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Conversion sweep of the whole converter at the typical corner, then its codes
convert: deps all
	@echo "convert: 16 intervals from 0.65 to 4.15 ns through the whole converter at tt"
	@echo "convert: one ngspice transient of 1.7 us on one core, about 5 to 8 minutes"
	signoff sim $(CONFIG) convert --corner tt -j 1
	@grep -E "^codes:|^offset_lsb|^monotonic|^code_error_lsb" build/signoff/demi_stretch.sim.convert/spec/convert/tt/post.log

# Sequencer through the OpenROAD flow, timed at the slow and fast corners
flow:
	@echo "flow: ds_control through the OpenROAD flow on 2 cores, about 2 minutes"
	signoff sim $(CONFIG) flow --corner tt -j 1

# Unit tests, then the whole sign-off of both configurations
test: deps all
	$(PYTHON) -m pytest -q tests
	status=0; \
	for config in $(CONFIGS); do signoff run $$config || status=1; done; \
	exit $$status

clean:
	rm -rf build
