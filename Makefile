# HUTIN build and test

PYTHON ?= python3
SIGNOFF ?= signoff
CONFIG := signoff/hutin.toml
SEQUENCER := build/sequencer/sequencer.spice

.PHONY: all sequencer gmid test signoff pending plot clean

all: build/neuron_tt.png

sequencer: $(SEQUENCER)

$(SEQUENCER): rtl/sequencer.sv scripts/synth_sequencer.tcl scripts/gates_to_spice.py
	mkdir -p build/sequencer
	TMPDIR=/tmp yosys -q -l build/sequencer/yosys.log -c scripts/synth_sequencer.tcl
	$(PYTHON) scripts/gates_to_spice.py build/sequencer/sequencer.json $@

gmid: build/gmid/nfet_01v8_tt.csv

build/gmid/nfet_01v8_tt.csv: scripts/gmid.py
	$(PYTHON) scripts/gmid.py build --out build/gmid --jobs 4

build/neuron_tt.png: $(SEQUENCER) scripts/plot_neuron.py benches/neuron.spice
	$(SIGNOFF) sim $(CONFIG) neuron --corner tt
	$(PYTHON) scripts/plot_neuron.py build/signoff/hutin.sim.neuron/spec/neuron/tt/neuron.raw $@

test: $(SEQUENCER)
	$(PYTHON) -m pytest -q tests
	$(SIGNOFF) run $(CONFIG)
	@echo "Pending items (signoff/pending):"
	@cat signoff/pending

clean:
	rm -rf build
