IVERILOG ?= iverilog
PYTHON   ?= python3
BUILD    := build/rtl
RTL      := rtl/ds_control.sv rtl/ds_control_cosim.sv
CONFIG   := signoff/demi_stretch.toml

.PHONY: all rtl benches deps test convert clean

all: rtl benches

rtl: $(BUILD)/ds_control.vvp

# Build the d_cosim wrapper as the top, so ngspice can load the image directly.
# ngspice lowercases d_cosim string parameters, so keep this path in lower case.
$(BUILD)/ds_control.vvp: $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ds_control_cosim -o $@ $(RTL)

# Regenerate the photon sources of the converter benches
benches:
	$(PYTHON) -m dsmeas.schedule

deps:
	$(PYTHON) -m pip install -q --disable-pip-version-check -r requirements.txt

# Conversion sweep of the whole converter at the typical corner, then its codes
convert: deps all
	signoff sim $(CONFIG) convert --corner tt
	cat build/signoff/demi_stretch.sim.convert/spec/convert/tt/post.log

# Unit tests, then the whole sign-off
test: deps all
	$(PYTHON) -m pytest -q tests
	signoff run $(CONFIG)

clean:
	rm -rf build
