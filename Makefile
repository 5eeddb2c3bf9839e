# HESCRO build

PDK_ROOT ?= /opt/pdk
XSCHEM_RC := xschem/xschemrc
CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=build/netlist/%.spice)

# xschem exits 1 with no netlist where HOME has no .xschem folder
XSCHEM_HOME := $(CURDIR)/build/xschem-home

.PHONY: all netlists clean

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
