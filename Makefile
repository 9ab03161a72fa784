# tusladder: the one entry point (architecture.md, Repository).
#   make        netlist every xschem leaf cell into build/xschem
#   make sim    the main job: the whole filter at typical, with its figures
#   make test   what CI runs: unit tests, then signoff run on each configuration
SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist sim test unit signoff crossings clean
all: netlist

netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem (kit-notes.md, SG13G2), and several runs at
# once need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# The main job: the whole filter at typical, with its figures (gain, attenuation, THD, power).
sim: netlist
	signoff sim signoff/tusladder.toml tones --corner tt

unit:
	python3 -m pytest -q tests

# signoff run, whole, on each configuration in signoff/ (the locked limits files are included by
# them, not configurations of their own). Only SIGNOFF PASS is signed off; OPEN means every
# failure stands on signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: netlist unit signoff

# Block benches at the crossings of the operating ranges that the corners leave out; not in CI.
# The figures are recorded in doc/crossings.md.
CROSSINGS := ss_cold_hivdd,ff_hot_lovdd,ss_passive_bcs,ff_passive_wcs
crossings: netlist
	signoff sim crossings/crossings.toml clkbuf comp startup trimdac dacloop stability noise \
	  --corner $(CROSSINGS) --samples 0 -j 4 --out build/crossings | tee build/crossings.log

clean:
	rm -rf build
