# HESCRO build

PDK_ROOT ?= /opt/pdk
XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem folder
XSCHEM_HOME := $(CURDIR)/build/xschem-home

VENV := build/venv
PYTHON := $(VENV)/bin/python
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
JOBS ?= $(shell nproc)

.PHONY: all netlists clean clean-netlists venv test pytest signoff macro plots bits_mismatch crossings window \
  comparator_mismatch refwatch_mismatch phases

all: netlists

# every cell that the configurations list, nrcore from its SPICE and its two leaf cells
netlists: $(NETLISTS) build/netlist/nrcore.spice

$(XSCHEM_HOME)/.xschem:
	mkdir -p $@

build/netlist/%.spice: xschem/%.sch $(XSCHEM_RC) | $(XSCHEM_HOME)/.xschem
	mkdir -p build/netlist
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEM_RC) -o build/netlist \
	  --tcl 'set top_is_subckt 1; set undo_type memory' $<
	test -s $@

clean:
	rm -rf build

clean-netlists:
	rm -rf build/netlist

# Python packages that the model and the measurement code import
venv: $(VENV)/.done

$(VENV)/.done: requirements.txt
	python3 -m venv $(VENV)
	$(VENV)/bin/pip install --quiet -r requirements.txt
	touch $@

# health test for the macro's d_cosim instance
LOGIC := build/logic/health.vvp

$(LOGIC): rtl/health.sv
	mkdir -p build/logic
	iverilog -g2012 -o $@ $<

# measurement code tests, then the whole sign-off of every configuration
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# whole macro at typical, with the phase portrait of X against V2
macro: netlists layout venv $(LOGIC)
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/hescro.toml bits --corner tt
	$(PYTHON) -m model.plots phase doc/x_v2_tt.png "HESCRO core at tt, schematic (bits bench)" \
	  build/signoff/hescro.sim.bits/spec/bits/tt

# datasheet plots from the last whole sign-off run
RUN := build/signoff/hescro/spec

plots: venv
	$(PYTHON) -m model.plots wakeup doc/wakeup.png "Wake-up, schematic (wakeup bench)" \
	  $(RUN)/wakeup/tt $(RUN)/wakeup/ss $(RUN)/wakeup/ff
	$(PYTHON) -m model.plots diode doc/diode_iv.png "Chua diode I-V, schematic (diode_iv bench)" \
	  $(RUN)/diode_iv/tt $(RUN)/diode_iv/ss $(RUN)/diode_iv/ff
	$(PYTHON) -m model.plots model doc/model_tt.png "Model and transistors at tt, schematic (model bench)" \
	  $(RUN)/model/tt

signoff: netlists layout venv $(LOGIC)
	for config in $(CONFIGS); do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config -j $(JOBS) || exit 1; \
	done

# nrcore layout, drawn by Magic with the PDK's device generators
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout

layout: build/layout/nrcore.gds build/netlist/nrcore.spice

build/layout/nrcore.gds: layout/nrcore.tcl
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) $< < /dev/null
	test -s $@

# LVS reference: nrcore with the bias and diode subcircuits it instantiates
build/netlist/nrcore.spice: spice/nrcore.spice build/netlist/bias.spice build/netlist/diode.spice
	cat $^ > $@

# Records outside CI: bits, comparator offset and REF window threshold over mismatch seeds, crossings
# of the ranges with the short hold and the supply step, the chaotic window
SIM = PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim
CROSSINGS := ss_cold,ss_hot,ff_hot_low,tt_rc_high,tt_rc_low,ss_hot_high,ff_cold_low

bits_mismatch: netlists layout venv $(LOGIC)
	status=0; $(SIM) sweeps/bits_mismatch.toml bits wakeup --corner tt,ss,ff --samples 10 -j $(JOBS) \
	  --out build/bits_mismatch || status=$$?; \
	$(PYTHON) -m model.mismatch build/bits_mismatch/spec/bits doc/bits_mismatch.rst \
	  "Raw bits over ten mismatch seeds" tt,ss,ff && \
	for corner in tt ss ff; do \
	  $(PYTHON) -m model.spread --list-missing build/bits_mismatch/spec/wakeup t_wake_us doc/wakeup_mismatch_$$corner.rst \
	    "Wake-up over ten mismatch seeds at $$corner" $$corner || exit 1; \
	done && exit $$status

comparator_mismatch: netlists layout venv $(LOGIC)
	status=0; $(SIM) sweeps/strongarm_mismatch.toml strongarm --corner tt --samples 30 -j $(JOBS) \
	  --out build/comparator_mismatch || status=$$?; \
	$(PYTHON) -m model.spread build/comparator_mismatch/spec/strongarm offset_mv doc/comparator_mismatch.rst \
	  "Comparator offset over thirty mismatch samples at tt" && exit $$status

refwatch_mismatch: netlists layout venv
	status=0; $(SIM) sweeps/refwatch_mismatch.toml refwatch --corner tt --samples 30 -j $(JOBS) \
	  --out build/refwatch_mismatch || status=$$?; \
	$(PYTHON) -m model.spread build/refwatch_mismatch/spec/refwatch thr_hi_mv doc/refwatch_mismatch.rst \
	  "REF window threshold over thirty mismatch samples at tt" && exit $$status

crossings: netlists layout venv $(LOGIC)
	# Write the record even where rows are missed, then fail with the simulation's status.
	status=0; $(SIM) sweeps/crossings.toml bias midbuf diode_iv ota gyrator strongarm pdctl bits shorthold supply \
	  --corner $(CROSSINGS) --samples 0 -j $(JOBS) --out build/crossings || status=$$?; \
	$(PYTHON) -m model.record build/crossings/spec doc/crossings.rst "Figures at the crossings of the ranges" \
	  && exit $$status

# Releases over the CLK period: 10 ns before and after the rising edge at 10.25 us, then every 100 ns
PHASES := 10.24u,10.26u,10.36u,10.46u,10.56u,10.66u

phases: netlists layout venv $(LOGIC)
	status=0; $(SIM) signoff/hescro.toml shorthold --corner tt,ss,ff --at trel=$(PHASES) -j $(JOBS) \
	  --out build/phases || status=$$?; \
	$(PYTHON) -m model.record build/phases/spec doc/phases.rst "Release over the phases of CLK" \
	  && exit $$status

ALPHA ?= 10.7

window: netlists layout venv $(LOGIC)
	# ga_r_typical reads as missed at ss and ff here, because --corner runs it at every corner
	-$(SIM) signoff/hescro.toml diode_iv gyrator xcap --corner tt,ss,ff --samples 0 -j $(JOBS) --out build/window
	$(PYTHON) -m model.window doc/window.png $(ALPHA) \
	  $(foreach corner,tt ss ff,$(corner):build/window/spec/diode_iv/$(corner):build/window/spec/gyrator/$(corner):build/window/spec/xcap/$(corner))
