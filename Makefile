BUILD := build
# The measurement code's own packages, in a virtual environment of the checkout
VENV := $(BUILD)/venv
PYTHON ?= $(VENV)/bin/python3

.PHONY: build rtl layout picture test typical signoff crossings datasheet clean

build: rtl layout

# CONTROL LOGIC FOR THE TRANSISTOR BENCHES
# The RTL is synthesised into ngspice's own XSPICE gates. Unlike d_cosim, they can abandon a
# rejected time step, so the whole-macro decks may loosen the time-step control.
rtl: $(BUILD)/rtl/control_gates.spice

GATES := synth -top control -flatten; \
  dfflegalize -cell $$_DFF_PP0_ 01 -cell $$_DFF_PP1_ 01 -cell $$_DFF_NP0_ 01 -cell $$_DFF_NP1_ 01; \
  abc -g AND,NAND,OR,NOR,XOR,XNOR; opt_clean

$(BUILD)/rtl/control.json: rtl/control.sv Makefile
	mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -p 'read_slang $<; $(GATES); write_json $@'

$(BUILD)/rtl/control_gates.spice: $(BUILD)/rtl/control.json rtl/xspice.py
	python3 rtl/xspice.py $< $@

# LAYOUT
# A drawn block is checked against its schematic without the wire loads that stand in for its layout
# elsewhere.
PYTHON_EXE ?= python3
DEVICES := layout/devices.py layout/ota.py
WIRE_LOAD := sed '/^\* WIRE LOAD/,/^\.ends/{/^\.ends/!d}'

layout: $(BUILD)/gds/charge_amp.gds $(BUILD)/gds/ota_drawn.spice \
	$(BUILD)/gds/output_stage.gds $(BUILD)/gds/output_stage_drawn.spice

$(BUILD)/gds/%.gds: layout/%.py $(DEVICES) Makefile
	mkdir -p $(@D)
	$(PYTHON_EXE) $< $@

$(BUILD)/gds/%_drawn.spice: cells/%.spice Makefile
	mkdir -p $(@D)
	$(WIRE_LOAD) $< > $@

# PICTURES OF THE LAYOUT, committed with the note on the layout
picture: $(BUILD)/gds/charge_amp.gds $(BUILD)/gds/output_stage.gds
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/charge_amp.gds doc/charge_amp-layout.png
	$(PYTHON_EXE) layout/picture.py $(BUILD)/gds/output_stage.gds doc/output_stage-layout.png 1400 600

# PYTHON PACKAGES
# The benches call python3, so the environment's comes first on their path.
WITH_VENV := PATH="$(abspath $(VENV))/bin:$$PATH"

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements.txt
	touch $@

$(VENV)/plots: requirements-doc.txt $(VENV)/installed
	$(VENV)/bin/python3 -m pip install -q --disable-pip-version-check -r requirements-doc.txt
	touch $@

# TESTS OF THE MEASUREMENT CODE
test: $(VENV)/installed
	$(PYTHON) -m pytest -q tests

# WHOLE MACRO AT TYPICAL
typical: rtl layout $(VENV)/installed
	$(WITH_VENV) signoff sim signoff/canal.toml chain --corner tt

# SIGN-OFF
signoff: rtl layout $(VENV)/installed
	$(WITH_VENV) signoff run signoff/canal.toml

# CONTROL LOGIC THROUGH THE STOCK OPENROAD FLOW
.PHONY: flow
flow:
	sh flow/run.sh

# BENCHES AT THE CROSSINGS, OUTSIDE CI
BENCHES ?=
crossings: rtl layout $(VENV)/installed
	$(WITH_VENV) $(PYTHON) -m meas.crossings $(BENCHES)

# DATASHEET, from the spec tables and run folders of one signoff run of both configurations
# BEFORE may name the no-step run of an earlier step bench, for the ripple plot.
RUN ?= a signoff run of this checkout
SIGNOFF_RUNS ?= $(BUILD)/signoff
BEFORE ?=
BEFORE_LABEL ?= before
datasheet: $(VENV)/plots
	$(PYTHON) -m meas.figures $(SIGNOFF_RUNS)/canal/spec $(if $(BEFORE),--before $(BEFORE) --before-label "$(BEFORE_LABEL)")
	$(PYTHON) -m meas.datasheet doc/datasheet.in.md doc/datasheet.md --run "$(RUN)" \
	  --table signoff/canal.toml:$(SIGNOFF_RUNS)/canal/spec/table.md \
	  --table signoff/charge_amp.toml:$(SIGNOFF_RUNS)/charge_amp/spec/table.md \
	  --table signoff/output_stage.toml:$(SIGNOFF_RUNS)/output_stage/spec/table.md

clean:
	rm -rf $(BUILD)
