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

MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := $(patsubst layout/%.tcl,%,$(wildcard layout/sugarbias*.tcl))
LAYOUTS := $(DRAWN:%=build/layout/%.gds)

JOBS ?= $(shell nproc)
SIGNOFF := signoff

.PHONY: all netlists layout pictures main test signoff check devices margins crossings loop clean

all: netlists layout

netlists: $(NETLISTS)

main: netlists layout
	$(SIGNOFF) sim $(CONFIG) op --corner tt --samples 0
	@grep -E '^iout' build/signoff/sugarbias.sim.op/spec/op/tt/run.log

test:
	$(PYTHON) -m unittest discover -s tests -v

signoff: netlists layout
	@status=0; \
	for config in $(CONFIGS); do \
	  case $$config in *.limits.toml) continue;; esac; \
	  $(SIGNOFF) run $$config -j $(JOBS) || status=1; \
	done; \
	echo; echo "signoff/pending:"; cat signoff/pending; \
	exit $$status

check: netlists layout test signoff

devices: netlists
	$(SIGNOFF) sim benches/schematic.toml devices --schematic --samples 0 --corner tt,slow,fast --out build/devices

# layout pictures for the docs, committed
KLAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)
LAYER_PROPERTIES := $(PDK_ROOT)/sky130A/libs.tech/klayout/tech/sky130A.lyp
PICTURES := $(DRAWN:%=doc/layout/%.png)

pictures: $(PICTURES)

doc/layout/%.png: build/layout/%.gds layout/render.py
	@mkdir -p $(@D)
	$(KLAYOUT_PYTHON) layout/render.py $< $(LAYER_PROPERTIES) $@

# schematic and crossing runs, outside the sign-off
CROSSINGS := $(shell $(PYTHON) -c 'import tomllib; print(",".join(corner["name"] for corner in tomllib.load(open("benches/crossings.toml", "rb"))["corner"]))')
CROSSING_BENCHES := op supply_current vdd_sweep compliance ramp_1us pd_release brownout shunt

margins: netlists
	$(SIGNOFF) sim benches/schematic.toml margins --schematic --samples 0 -j $(JOBS) \
	  --corner tt,slow,fast,$(CROSSINGS) --out build/margins

crossings: netlists layout
	$(SIGNOFF) sim benches/crossings.toml $(CROSSING_BENCHES) --samples 0 -j $(JOBS) \
	  --corner $(CROSSINGS) --out build/crossings

# loop gain of the beta multiplier, from the schematic only, so it stays out of the sign-off
loop: netlists
	@status=0; \
	$(SIGNOFF) sim benches/schematic.toml loop --corner tt,slow,fast --schematic -j $(JOBS) --out build/loop || status=1; \
	$(PYTHON) benches/loop.py table build/loop/spec/loop || status=1; \
	exit $$status

build/netlist/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	$(XSCHEM) -o $(@D) -N $*.spice $<
	@grep -qi '^\.subckt $* ' $@ && grep -qi '^\.ends' $@ || { echo "xschem wrote no subcircuit for $*"; rm -f $@; exit 1; }

# each script draws its cell in a folder of its own, where Magic also writes the generated devices
layout: $(LAYOUTS)

build/layout/%.gds: layout/%.tcl
	@rm -rf build/layout/$* && mkdir -p build/layout/$*
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > magic.log 2>&1 \
	  || { tail -20 magic.log; exit 1; }
	@test -s build/layout/$*/$*.gds || { echo "magic wrote no $*.gds; see build/layout/$*/magic.log"; exit 1; }
	cp build/layout/$*/$*.gds $@

xschem/sugarbias_sinks.sch xschem/sugarbias_sources.sch &: xschem/make_banks.py
	$(PYTHON) xschem/make_banks.py xschem

xschem/sugarbias_resistor.sch: xschem/make_resistor.py
	$(PYTHON) xschem/make_resistor.py xschem

clean:
	rm -rf build spec
