BUILD := build
CONTROL_KEEP ?= 0

.PHONY: rtl clean

# RTL FOR COSIMULATION
rtl: $(BUILD)/rtl/control.vvp

$(BUILD)/rtl/control.vvp: rtl/control.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -Wall -P control.KEEP=$(CONTROL_KEEP) -o $@ $<

clean:
	rm -rf $(BUILD)/rtl
