BUILD := build
PYTHON ?= python3

.PHONY: build rtl test typical signoff crossings clean

build: rtl

# RTL FOR COSIMULATION
rtl: $(BUILD)/rtl/control.vvp

$(BUILD)/rtl/control.vvp: rtl/control.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# TESTS OF THE MEASUREMENT CODE
test:
	$(PYTHON) -m pytest -q tests

# WHOLE MACRO AT TYPICAL
typical: rtl
	signoff sim signoff/canal.toml chain --corner tt

# SIGN-OFF
signoff: rtl
	signoff run signoff/canal.toml

# BENCHES AT THE CROSSINGS, OUTSIDE CI
BENCHES ?=
crossings: rtl
	$(PYTHON) -m meas.crossings $(BENCHES)

clean:
	rm -rf $(BUILD)
