SHELL := /bin/bash
LEAVES := sugarbias_beta sugarbias_resistor sugarbias_cascode sugarbias_startup \
          sugarbias_powerdown sugarbias_sinks sugarbias_sources
NETLISTS := $(LEAVES:%=build/netlist/%.spice)
CONFIGS := $(wildcard signoff/*.toml)
CONFIG := signoff/sugarbias.toml
PYTHON ?= python3

# xschem fails now and then without its own folder under HOME, and an empty HOME has none
XSCHEM_HOME := $(CURDIR)/build/xschem-home
XSCHEM := HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc \
          --tcl 'set top_is_subckt 1; set undo_type memory'

JOBS ?= $(shell nproc)
SIGNOFF := signoff

.PHONY: all netlists main test signoff check devices clean

all: netlists

netlists: $(NETLISTS)

main: netlists
	$(SIGNOFF) sim $(CONFIG) op --corner tt --samples 0
	@grep -E '^iout' build/signoff/sugarbias.sim.op/spec/op/tt/run.log

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff: netlists
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: netlists test signoff

devices: netlists
	$(SIGNOFF) sim $(CONFIG) devices --corner tt,slow,fast

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

xschem/sugarbias_sinks.sch xschem/sugarbias_sources.sch &: xschem/make_banks.py
	$(PYTHON) xschem/make_banks.py xschem

clean:
	rm -rf build spec
