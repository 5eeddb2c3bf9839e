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

.PHONY: all netlists clean clean-netlists venv test pytest signoff macro plots

all: netlists

netlists: $(NETLISTS)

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

# measurement code tests, then the whole sign-off of every configuration
test: pytest signoff

pytest: venv
	$(PYTHON) -m pytest -q tests

# whole macro at typical, with the phase portrait of X against V2
macro: netlists venv
	PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff sim signoff/hescro.toml bits --corner tt
	$(PYTHON) -m model.plots phase doc/x_v2_tt.png "HESCRO core at tt, schematic (bits bench)" \
	  build/signoff/hescro.sim.bits/spec/bits/tt

# datasheet plots from the last whole sign-off run
RUN := build/signoff/hescro/spec

plots: venv
	$(PYTHON) -m model.plots wakeup doc/wakeup.png "Wake-up, schematic (wakeup bench)" \
	  $(RUN)/wakeup/tt $(RUN)/wakeup/ss $(RUN)/wakeup/ff

signoff: netlists venv
	for config in $(CONFIGS); do \
	  PATH="$(CURDIR)/$(VENV)/bin:$$PATH" signoff run $$config -j $(JOBS) || exit 1; \
	done
