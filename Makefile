# Logic build

IVERILOG ?= iverilog
BUILD    := build/rtl
RTL      := rtl/ds_control.sv rtl/ds_control_cosim.sv

.PHONY: all rtl clean

all: rtl

rtl: $(BUILD)/ds_control.vvp

# Build the d_cosim wrapper as the top, so ngspice can load the image directly.
# ngspice lowercases d_cosim string parameters, so keep this path in lower case.
$(BUILD)/ds_control.vvp: $(RTL)
	mkdir -p $(BUILD)
	$(IVERILOG) -g2012 -Wall -s ds_control_cosim -o $@ $(RTL)

clean:
	rm -rf $(BUILD)
