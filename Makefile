BUILD := build
PYTHON ?= python3

.PHONY: build rtl layout picture test typical signoff crossings datasheet clean

build: rtl layout

# RTL FOR COSIMULATION
rtl: $(BUILD)/rtl/control.vvp

$(BUILD)/rtl/control.vvp: rtl/control.sv Makefile
	mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $<

# CHARGE AMPLIFIER LAYOUT
# The drawn OTA is ota.spice without the wire loads that stand in for its layout elsewhere.
PYTHON_EXE ?= python3

layout: $(BUILD)/gds/charge_amp.gds $(BUILD)/gds/ota_drawn.spice

$(BUILD)/gds/charge_amp.gds: layout/charge_amp.py Makefile
	mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

$(BUILD)/gds/ota_drawn.spice: cells/ota.spice Makefile
	mkdir -p $(@D)
	sed '/^\* WIRE LOAD/,/^\.ends/{/^\.ends/!d}' $< > $@

# PICTURE OF THE LAYOUT, committed with the note on the layout
picture: $(BUILD)/gds/charge_amp.gds
	$(PYTHON_EXE) layout/charge_amp_png.py $< doc/charge_amp-layout.png

# TESTS OF THE MEASUREMENT CODE
test:
	$(PYTHON) -m pytest -q tests

# WHOLE MACRO AT TYPICAL
typical: rtl layout
	signoff sim signoff/canal.toml chain --corner tt

# SIGN-OFF
signoff: rtl layout
	signoff run signoff/canal.toml

# CONTROL LOGIC THROUGH THE STOCK OPENROAD FLOW
.PHONY: flow
flow:
	sh flow/run.sh

# BENCHES AT THE CROSSINGS, OUTSIDE CI
BENCHES ?=
crossings: rtl layout
	$(PYTHON) -m meas.crossings $(BENCHES)

# DATASHEET, from the spec tables and run folders of one signoff run of both configurations
RUN ?= a signoff run of this checkout
SIGNOFF_RUNS ?= $(BUILD)/signoff
datasheet:
	$(PYTHON) -m meas.figures $(SIGNOFF_RUNS)/canal/spec
	$(PYTHON) -m meas.datasheet doc/datasheet.in.md doc/datasheet.md --run "$(RUN)" \
	  --table signoff/canal.toml:$(SIGNOFF_RUNS)/canal/spec/table.md \
	  --table signoff/charge_amp.toml:$(SIGNOFF_RUNS)/charge_amp/spec/table.md

clean:
	rm -rf $(BUILD)
