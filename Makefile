PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard cells/*.sch)))
NETLISTS := $(CELLS:%=build/cells/%.spice)

.PHONY: all netlists clean

all: netlists

netlists: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem folder, and several runs started together can cut a
# netlist short unless undo is kept in memory
build/cells/%.spice: cells/%.sch
	@mkdir -p build/cells $(HOME)/.xschem
	cd cells && xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
		-o $(CURDIR)/build/cells -N $*.spice $*.sch >/dev/null
	@test -s $@ && grep -q '^\.subckt $* ' $@

clean:
	rm -rf build

.PHONY: sequencer
all: sequencer

sequencer: build/sequencer/sequencer.spice

build/sequencer/sequencer.v build/sequencer/sequencer.spice &: rtl/sequencer.sv synth/sequencer.tcl
	@mkdir -p build/sequencer
	yosys -q -l build/sequencer/yosys.log -c synth/sequencer.tcl

.PHONY: loop probe test modulator

# loop-gain probe copy of the op-amp for the stability bench
probe: build/cells/opamp_probe.spice

build/cells/opamp_probe.spice: build/cells/opamp.spice kimbp/probe.py
	python3 -m kimbp.probe $< $@ opamp outp outn

loop:
	python3 -m kimbp.loop --write spice/loop_values.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: all probe
	python3 -m pytest -q tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	@echo "pending items (signoff/pending):"; cat signoff/pending

modulator: all
	signoff sim signoff/kimbp.toml modulator --corner tt
	cp build/signoff/kimbp.sim.modulator/spec/modulator/tt/spectrum.png build/modulator_spectrum.png
	@echo "spectrum written to build/modulator_spectrum.png"
