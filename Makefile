BUILD := build

.PHONY: rtl clean

# RTL FOR COSIMULATION
rtl: $(BUILD)/rtl/control.vvp

$(BUILD)/rtl/control.vvp: rtl/control.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

clean:
	rm -rf $(BUILD)/rtl
