PDK_ROOT ?= /opt/pdk
export PDK_ROOT
VENV := build/venv
PYTHON := $(VENV)/bin/python3
# bench commands run python3 from PATH, so the environment's python must come first
WITH_VENV := PATH=$(CURDIR)/$(VENV)/bin:$$PATH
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

.PHONY: setup loop probe test modulator crossed robustness swing psrr-running

setup: $(VENV)/installed

$(VENV)/installed: requirements.txt
	python3 -m venv $(VENV)
	$(PYTHON) -m pip install --quiet --disable-pip-version-check -r requirements.txt
	touch $@

# loop-gain probe copy of the op-amp for the stability bench
probe: build/cells/opamp_probe.spice

build/cells/opamp_probe.spice: build/cells/opamp.spice kimbp/probe.py
	python3 -m kimbp.probe $< $@ opamp outp outn

loop: setup
	$(PYTHON) -m kimbp.loop --write spice/loop_values.spice

CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

test: setup all probe
	$(PYTHON) -m pytest -q tests
	@echo "pending items (signoff/pending):"; cat signoff/pending
	@for config in $(CONFIGS); do echo "signoff run $$config"; $(WITH_VENV) signoff run $$config || exit 1; done

# each block's shortest bench at the crossings of the operating ranges, outside CI
CROSSINGS := ss_cold_high,ff_hot_low,ff_passives_wcs,ss_passives_bcs
JOBS ?= 3

# Every run goes on after a failing one, so that each crossing is recorded, and the target fails at the end.
crossed: setup all probe
	@status=0; \
	$(WITH_VENV) signoff sim benches/crossed_corners.toml trim resonator ringdown stability startup \
		--corner $(CROSSINGS) -j $(JOBS) --out build/signoff/crossed || status=1; \
	$(WITH_VENV) signoff sim benches/crossed_corners.toml wakeup --corner $(CROSSINGS) -j $(JOBS) \
		--out build/signoff/crossed_wakeup || status=1; \
	exit $$status

# resonator and ring-down at 18 and 22 uA of reference current and on the mismatch samples, outside CI
robustness: setup all probe
	@status=0; \
	$(WITH_VENV) signoff sim benches/robustness.toml resonator ringdown --corner tt_iref_low,tt_iref_high \
		-j $(JOBS) --out build/signoff/robustness_iref || status=1; \
	$(WITH_VENV) signoff sim benches/robustness.toml resonator ringdown --corner ss_cold,ff_hot --samples 30 \
		-j $(JOBS) --out build/signoff/robustness_mismatch || status=1; \
	exit $$status

modulator: setup all probe
	$(WITH_VENV) signoff sim signoff/kimbp.toml modulator --corner tt
	cp build/signoff/kimbp.sim.modulator/spec/modulator/tt/spectrum.png build/modulator_spectrum.png
	@echo "spectrum written to build/modulator_spectrum.png"

# resonator f0 and Q against swing, outside CI
swing: setup all probe
	@for corner in tt ss_cold; do $(WITH_VENV) signoff sim benches/swing.toml swing --corner $$corner || exit 1; done

# supply rejection of the running loop at tt and ff_hot, 30 mV on vdda at 7.969 MHz, outside CI
psrr-running: setup all probe
	$(WITH_VENV) signoff sim benches/psrr_running.toml psrr_running --corner tt,ff_hot -j 2 \
		--out build/signoff/psrr_running
