# VINTAR true-RMS detector

PYTHON ?= python3
SIGNOFF ?= signoff
BUILD := build

# Magic and a Python that has KLayout's module, for the drawn core
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
OPENVAF ?= openvaf

# parameter set of the model records: the model bench's figures at tt (make model-params)
PARAMS ?= $(BUILD)/model/params_tt.json
RECORDS := model-amplitude model-waveform model-frequency model-wakeup

.PHONY: all setup build layout extracted model layout-png stimulus reading logic test pytest signoff flow convergence mismatch-corners crossings core-idle apps datasheet model-params model-records $(RECORDS) clean

all: setup build reading

# Python packages of the benches' post scripts and the tests, installed where missing
setup:
	$(PYTHON) -c "import numpy, scipy, matplotlib, pytest" 2>/dev/null || \
		$(PYTHON) -m pip install --quiet --disable-pip-version-check numpy scipy matplotlib pytest

build: $(BUILD)/sim/vintar_seq_wake layout extracted model

layout: $(BUILD)/layout/vintar_sqdiv.gds

extracted: $(BUILD)/extracted/vintar_sqdiv_selft0.spice

model: $(BUILD)/model/vintar.osdi

$(BUILD)/model/vintar.osdi: model/vintar.va
	mkdir -p $(BUILD)/model
	$(OPENVAF) model/vintar.va -o $@

$(BUILD)/sim/vintar_seq_wake: benches/vintar_seq_wake.sv rtl/vintar_seq.sv
	mkdir -p $(BUILD)/sim
	iverilog -g2012 -o $@ $^

# Squarer/divider core, drawn by layout/sqdiv.tcl around the kit's npn13G2 cell and the
# cmim PCell
$(BUILD)/layout/sqdiv_cells.gds: layout/cells.py
	mkdir -p $(BUILD)/layout
	$(KLAYOUT_PYTHON) layout/cells.py $@

$(BUILD)/layout/vintar_sqdiv.gds: layout/sqdiv.tcl $(BUILD)/layout/sqdiv_cells.gds
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/sqdiv.tcl < /dev/null > $(BUILD)/layout/sqdiv.log 2>&1
	test -f $@ || { tail -20 $(BUILD)/layout/sqdiv.log; exit 1; }
	grep -E '^(grid|core|wrote)' $(BUILD)/layout/sqdiv.log

# Extracted core as the sign-off simulates it. Magic gives each npn13G2 nx alone, which leaves
# the kit's self-heating network on (selft=1) and makes a whole-circuit run about five times
# slower for the same reading, so selft=0 is added to every npn13G2 as in the schematic.
# With the extracted key set, signoff extract hands back this very file, so the key is
# emptied here to get Magic's netlist.
$(BUILD)/extracted/vintar_sqdiv_selft0.spice: $(BUILD)/layout/vintar_sqdiv.gds ip/vintar_sqdiv.spice
	$(SIGNOFF) extract -D extracted= signoff/sqdiv.toml vintar_sqdiv
	head -1 $(BUILD)/extracted/vintar_sqdiv.spice | grep -q 'extracted by Magic'
	sed -E 's/^(x[^ ]*( +[^ ]+){4} +npn13g2( .*)?)$$/\1 selft=0/I' $(BUILD)/extracted/vintar_sqdiv.spice > $@.tmp
	test $$(grep -ciE '^x[^ ]*( +[^ ]+){4} +npn13g2( |$$)' $@.tmp) -gt 0
	test $$(grep -ciE '^x[^ ]*( +[^ ]+){4} +npn13g2( |$$)' $@.tmp) -eq $$(grep -ciE ' selft=0$$' $@.tmp)
	mv $@.tmp $@
	echo "wrote $@: $$(grep -ci ' selft=0$$' $@) npn13G2 with selft=0"

# Picture of the drawn core for doc/layout.md: writes doc/sqdiv_layout.png
layout-png: layout
	$(KLAYOUT_PYTHON) layout/picture.py $(BUILD)/layout/vintar_sqdiv.gds doc/sqdiv_layout.png

# Regenerate the wave bench's levels after a change to vintar/stimulus.py; a test checks that
# the committed file is current.
stimulus:
	$(PYTHON) -m vintar.stimulus > benches/stimulus.inc

# Whole circuit at typical: one run of the sine bench, 200 mV rms at 500 kHz, no mismatch
reading: setup build
	$(SIGNOFF) sim signoff/vintar.toml sine --corner tt --at fin=500e3 --at arms=0.2 --at temp=27 --samples 0 \
		--out $(BUILD)/signoff/reading | tee $(BUILD)/reading.log
	$(PYTHON) -m vintar.report $(BUILD)/reading.log

# Sequencer's self-checking bench and reset test, as the logic bench of signoff/vintar.toml
logic:
	$(PYTHON) -m vintar.logic $(BUILD)/logic

test: setup build pytest signoff

pytest:
	$(PYTHON) -m pytest -q tests

signoff: build
	$(SIGNOFF) run signoff/sqdiv.toml
	$(SIGNOFF) run signoff/vintar.toml

# Sequencer through the stock OpenROAD flow on ihp-sg13g2, timed at slow and fast (doc/flow.md)
flow:
	$(PYTHON) -m vintar.flow $(BUILD)/flow

# Maximum step of the sine bench: each reading at its step and at half of it, tt
convergence: setup build
	$(SIGNOFF) sim signoff/vintar.toml sine sine_fine --corner tt --at fin=200e3,500e3,2e6 --at arms=0.2 --at temp=27 \
		--samples 0 --out $(BUILD)/signoff/convergence | tee $(BUILD)/convergence.log
	$(PYTHON) -m vintar.report --convergence $(BUILD)/convergence.log | tee doc/convergence.log

# Mismatch samples at the extreme corners, recorded in doc/mismatch-corners.log
mismatch-corners: build
	echo "# Written by make mismatch-corners: signoff sim of the sine bench, schematic, 10 samples a corner" > doc/mismatch-corners.log
	$(SIGNOFF) sim signoff/vintar.toml sine --corner slow_cold,fast_hot --samples 10 --at fin=200e3,2e6 --at arms=0.2 --out $(BUILD)/signoff/mismatch-corners | tee -a doc/mismatch-corners.log

# Each block's shortest bench at the crossings of the specification's ranges, recorded in doc/
crossings: setup build
	echo "# Written by make crossings: signoff sim of benches/crossings.toml, schematic" > doc/crossings.log
	$(SIGNOFF) sim benches/crossings.toml startup loops soa core --out $(BUILD)/signoff/crossings | tee -a doc/crossings.log

# Idle-branch recovery of the core, driven by the conveyor and on ideal sources (no row uses
# these benches; doc/core_idle.md)
core-idle: build
	$(SIGNOFF) sim signoff/sqdiv.toml core_idle core_idle_ideal --out $(BUILD)/signoff/core-idle

# Long records of the model, written into doc/model-NAME.csv and .log; each exits with an
# error when a point failed, after writing it down
model-records: $(RECORDS)

$(RECORDS): setup model $(PARAMS)
	$(PYTHON) -m vintar.records $(@:model-%=%) --params $(PARAMS)

# The model's parameters at tt, taken by the model bench from block runs of the transistors
model-params: $(BUILD)/model/params_tt.json

$(BUILD)/model/params_tt.json: setup build
	$(SIGNOFF) sim signoff/vintar.toml model --corner tt --out $(BUILD)/signoff/model-params
	$(PYTHON) -c "import json, sys; from vintar.model import Params; \
		figures = Params.from_lines(open(sys.argv[1]).read()).figures(); \
		json.dump(figures, open(sys.argv[2], 'w'), indent=1); print(figures)" \
		$(BUILD)/signoff/model-params/spec/model/tt/command.log $@

# Overdrive recovery and zero-input output of the whole circuit, recorded in doc/apps.log for
# the datasheet (no row uses the apps bench)
apps: setup extracted
	echo "# Written by make apps: signoff sim of the apps bench, squarer/divider core extracted, other blocks schematic" > doc/apps.log
	echo "# signoff sim signoff/vintar.toml apps --corner tt --at case=1,2 --samples 0 -j 2" >> doc/apps.log
	$(SIGNOFF) sim signoff/vintar.toml apps --corner tt --at case=1,2 --samples 0 -j 2 \
		--out $(BUILD)/signoff/apps | tee -a doc/apps.log
	echo "# signoff sim signoff/vintar.toml apps --corner fast_hot --at case=2 --samples 0" >> doc/apps.log
	$(SIGNOFF) sim signoff/vintar.toml apps --corner fast_hot --at case=2 --samples 0 \
		--out $(BUILD)/signoff/apps-hot | tee -a doc/apps.log
	$(PYTHON) -m vintar.apps --log doc/apps.log

# Datasheet from the last whole run of both configurations and the model's records
datasheet: setup
	$(PYTHON) -m vintar.datasheet --run "at commit $$(git rev-parse --short HEAD), $$(date -u -r $(BUILD)/signoff/vintar/spec +%Y-%m-%d)"

clean:
	rm -rf $(BUILD) spec
