# HUTIN build and test

PYTHON ?= python3
PYTHON_EXE ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hutin.toml
SEQUENCER := build/sequencer/sequencer.spice

.PHONY: all sequencer gmid test signoff pending plot clean
.PHONY: layout layout-png floorplan

all: build/neuron_tt.png

sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/gates_to_spice.py
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/gates_to_spice.py build/sequencer/sequencer.json $@

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build --out build/gmid --jobs 4

NEURON_RUN := build/signoff/hutin.sim.neuron/spec/neuron/tt

build/neuron_tt.png: $(SEQUENCER) layout scripts/plot_neuron.py benches/neuron.py
	$(SIGNOFF) sim $(CONFIG) neuron --corner tt
	$(PYTHON) scripts/plot_neuron.py $(NEURON_RUN)/neuron_fixed.raw $(NEURON_RUN)/neuron_placed.raw $@

test: $(SEQUENCER) layout
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run signoff/core.toml
	$(SIGNOFF) run $(CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

# Design review checks outside CI: the CMFB start and the threshold common mode
.PHONY: review
review: $(SEQUENCER)
	$(SIGNOFF) sim $(CONFIG) vcmfb_start --corner tt,ss_cold --out build/review/vcmfb_start
	$(SIGNOFF) sim $(CONFIG) flip_cm --corner tt --out build/review/flip_cm

# Short benches at the crossing corners outside CI, three runs at a time, into doc/crossings.md
.PHONY: crossings
crossings: $(SEQUENCER) layout
	$(PYTHON) scripts/crossings.py run --signoff $(SIGNOFF) --jobs 3

# Full-scale sweeps on the model with its parameters from the block simulations at tt
.PHONY: linearity
linearity: $(SEQUENCER) layout
	$(PYTHON) scripts/linearity.py --signoff $(SIGNOFF)

# OTA characterisation at the four corners, three runs at a time, into doc/characterisation.md
.PHONY: characterise
characterise: layout
	$(PYTHON) scripts/characterise.py run --signoff $(SIGNOFF) --jobs 3

layout:
	$(PYTHON) layout/ota_cmfb.py build/layout
	$(PYTHON) layout/bias.py build/layout
	$(PYTHON) layout/integrator.py build/layout
	$(PYTHON) layout/comparator.py build/layout
	$(PYTHON) layout/phases.py build/layout

# Sequencer through the OpenROAD flow, into build/flow
.PHONY: flow
flow:
	bash flow/run.sh

layout-png: layout
	$(PYTHON_EXE) layout/render.py build/layout doc/layout.png

# Estimated wiring between the cells from the floorplan, into spice/wiring.spice and spice/wiring_sequencer.spice
floorplan: layout
	$(PYTHON) scripts/floorplan.py build/layout

clean:
	rm -rf build
