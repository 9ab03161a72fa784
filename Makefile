SHELL := /bin/bash
PDK_ROOT ?= /opt/pdk
export PDK_ROOT
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := $(patsubst xschem/%.sch,%,$(wildcard xschem/*.sch))
NETLISTS := $(CELLS:%=build/xschem/%.spice)

.PHONY: all netlist benchcells schematic_int1 gds extracted png plots sim test unit signoff crossings psrr-floor noise-tran flow reset-gates clean
all: netlist benchcells schematic_int1 gds extracted

# NETLISTS
netlist: $(NETLISTS)

# xschem exits 1 with no netlist where HOME has no .xschem, and several runs at
# once need the undo buffer in memory.
build/xschem/%.spice: xschem/%.sch xschem/%.sym
	@mkdir -p build/xschem $(HOME)/.xschem
	xschem -n -s -q -x --tcl 'set undo_type memory' --rcfile $(XSCHEMRC) -o build/xschem $< > build/xschem/$*.log 2>&1
	@test -s $@ || { cat build/xschem/$*.log; echo "xschem wrote no netlist for $*"; exit 1; }

# Leaf cells that a drawn block's bench uses as fixtures, as plain subcircuits for .include
# (xschem writes a top-level netlist with its .subckt lines commented out).
BENCH_CELLS := tus_clkbuf tus_bias tus_trimdac tus_tg
benchcells: $(BENCH_CELLS:%=build/bench/%.spice)

build/bench/%.spice: build/xschem/%.spice
	@mkdir -p build/bench
	sed -e 's/^\*\*\.subckt /.subckt /' -e 's/^\*+ /+ /' -e 's/^\*\*\.ends/.ends/' $< > $@
	@grep -q '^\.subckt ' $@ && grep -q '^\.ends' $@ || { echo "no subcircuit in $<"; rm -f $@; exit 1; }

# SCHEMATIC INT1
# The whole filter with INT1's schematic and its wire-load estimate in place of the drawn INT1, for
# the schematic's own gain row (generated from spice/tus_filter.sp, benches/filter_bench.inc and
# benches/tones.sp).
SCHEMATIC_INT1 := build/bench/tus_int1_schematic.sp build/bench/tus_filter_schematic.sp \
	build/bench/filter_bench_schematic.inc build/bench/tones_schematic.sp
schematic_int1: $(SCHEMATIC_INT1)

build/bench/tus_int1_schematic.sp: spice/tus_int1.sp
	@mkdir -p build/bench
	sed -e 's/^\.subckt tus_int1 /.subckt tus_int1_schematic /' $< > $@

build/bench/tus_filter_schematic.sp: spice/tus_filter.sp
	@mkdir -p build/bench
	sed -e 's#^\.include \(.*\)#.include ../../spice/\1#' -e 's/^\.subckt tus_filter /.subckt tus_filter_schematic /' \
	    -e 's/ tus_int1$$/ tus_int1_schematic/' -e '1i .include tus_int1_schematic.sp' \
	    -e '/tus_filter_wires.inc/a .include ../../spice/tus_int1_wires.inc' $< > $@
	@grep -q ' tus_int1_schematic$$' $@ || { echo "no INT1 instance in $<"; rm -f $@; exit 1; }

build/bench/filter_bench_schematic.inc: benches/filter_bench.inc
	@mkdir -p build/bench
	sed -e 's#^\.include ../spice/tus_filter.sp#.include tus_filter_schematic.sp#' -e 's/ tus_filter$$/ tus_filter_schematic/' $< > $@
	@grep -q ' tus_filter_schematic$$' $@ || { echo "no filter instance in $<"; rm -f $@; exit 1; }

build/bench/tones_schematic.sp: benches/tones.sp
	@mkdir -p build/bench
	sed -e '1s/^tones:/tones_schematic: INT1 on its schematic,/' -e 's/^\.include filter_bench.inc/.include filter_bench_schematic.inc/' \
	    -e 's#^\.include filter_steps.inc#.include ../../benches/filter_steps.inc#' $< > $@

# LAYOUT
# The Magic script reads INT1's device sizes and capacitor counts from the netlists.
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
gds: build/gds/tus_int1.gds

build/gds/tus_int1.gds: layout/tus_int1.tcl spice/tus_int1.sp build/xschem/tus_ota.spice build/xschem/tus_cmfb.spice build/xschem/tus_tg.spice
	@mkdir -p build/gds
	TUS_GDS=$@ magic -dnull -noconsole -rcfile $(MAGICRC) layout/tus_int1.tcl > build/gds/tus_int1.log 2>&1 < /dev/null
	@grep -q "^tus_int1:" build/gds/tus_int1.log && test -s $@ || { grep -i error build/gds/tus_int1.log; echo "magic wrote no tus_int1.gds"; rm -f $@; exit 1; }

# The drawn INT1 as the whole filter simulates it (signoff/tusladder.toml, extracted =): Magic's
# extraction (signoff extract) with its parallel cap_cmim units as one instance each
# (tus_int1_mim.spice), then its parallel MOS fingers as one instance each.
extracted: build/extracted/tus_int1_merged.spice

build/extracted/tus_int1_merged.spice: build/gds/tus_int1.gds python/merge_mim.py python/merge_mos.py
	signoff extract signoff/tus_int1.toml
	python3 python/merge_mim.py build/extracted/tus_int1.spice build/extracted/tus_int1_mim.spice
	python3 python/merge_mos.py build/extracted/tus_int1_mim.spice $@

# The layout plot in doc/ (committed).
png: build/gds/tus_int1.gds
	klayout -zz -r python/layout_png.py -rd gds=$< -rd png=doc/tus_int1_layout.png

# Datasheet plots in doc/ (committed): the model's response with the transistor points of a signoff
# run, and one search of the model.
VALUES ?= build/signoff/tusladder/spec/values.csv
plots:
	python3 python/plots.py $(VALUES) doc

# The main job: the whole filter at typical, with its figures (gain, attenuation, THD, power).
sim: netlist benchcells gds extracted
	signoff sim signoff/tusladder.toml tones --corner tt

unit:
	python3 -m pytest -q tests

# signoff run, whole, on each configuration in signoff/ (the locked limits files are included by
# them, not configurations of their own). Only SIGNOFF PASS is signed off; OPEN means every
# failure stands on signoff/pending.
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
signoff: netlist benchcells gds schematic_int1 extracted
	@set -e; for c in $(CONFIGS); do echo "== signoff run $$c"; signoff run $$c; done

test: netlist benchcells gds extracted unit signoff

# CALIBRATION LOGIC
# tus_cal through the stock OpenROAD flow into build/flow, timed at the slow and fast Liberty corners.
flow:
	flow/run.sh

# OUTSIDE CI
# The reset test on the flow's routed netlist with the kit's cell models, without delays: Icarus
# reads none of their specify blocks.
GATES := build/flow/results/ihp-sg13g2/tus_cal/base/6_final.v
CELL_MODELS := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
$(GATES): rtl/tus_cal.sv $(wildcard flow/*)
	flow/run.sh

reset-gates: $(GATES)
	@mkdir -p build/logic
	iverilog -g2012 -gno-specify -o build/logic/tus_cal_reset_gates.vvp tb/tus_cal_reset.sv $(GATES) \
	  $(CELL_MODELS)/sg13g2_stdcell.v $(CELL_MODELS)/sg13g2_udp.v > build/logic/reset_gates_build.log 2>&1
	set -o pipefail; vvp -n build/logic/tus_cal_reset_gates.vvp | tee build/logic/reset_gates.log
	@grep -q '^reset_unknowns = 0$$' build/logic/reset_gates.log

# Block benches once at each crossing that the corners leave out, no mismatch; INT1 extracted.
CROSSINGS := ss_cold_hivdd,ff_hot_lovdd,ss_passive_bcs,ff_passive_wcs
CROSSING_BENCHES := clkbuf comp comp_noise comp_offset startup trimdac dacloop stability offset noise
crossings: netlist benchcells gds extracted
	@mkdir -p build/crossings
	@set -o pipefail; rc=0; \
	signoff sim crossings/crossings.toml $(CROSSING_BENCHES) --corner $(CROSSINGS) --samples 0 -j 2 \
	  --out build/crossings/blocks 2>&1 | tee build/crossings/blocks.log || rc=1; \
	signoff sim crossings/int1.toml int1 --corner $(CROSSINGS) -j 2 \
	  --out build/crossings/int1 2>&1 | tee build/crossings/int1.log || rc=1; \
	exit $$rc

# psrr's floor at tt: two samples with and without ripple; the floor must read 10 dB better.
# signoff's --at wants --samples 0 or at least 2.
PSRR_FLOOR_RUN := signoff sim signoff/tusladder.toml psrr --corner tt --samples 2 --at ripple=0.1,0 -j 2 \
  --out build/psrr-floor/runs
psrr-floor: netlist benchcells gds extracted
	@mkdir -p build/psrr-floor
	set -o pipefail; TUS_NOMINAL_RIPPLE=0.1 $(PSRR_FLOOR_RUN) 2>&1 | tee build/psrr-floor/runs.log
	@rc=0; runs=build/psrr-floor/runs/spec/psrr; out=build/psrr-floor/floor.txt; \
	{ echo "PSRR floor, psrr bench at tt (INT1 as signoff/tusladder.toml keys it), samples 1 and 2 with 100 mV and with 0 V of 1 kHz ripple on avdd"; \
	  echo "commit $$(git rev-parse --short HEAD)$$(git diff --quiet HEAD || echo ', with changes'), $$(date -u '+%F %H:%M') UTC"; \
	  echo "runs: TUS_NOMINAL_RIPPLE=0.1 $(PSRR_FLOOR_RUN)"; \
	  for s in 1 2; do \
	    echo "sample $$s: python3 python/psrr.py --floor $$runs/tt_ripple_0.1_sample_$$s $$runs/tt_ripple_0.0_sample_$$s 0.1"; \
	    python3 python/psrr.py --floor $$runs/tt_ripple_0.1_sample_$$s $$runs/tt_ripple_0.0_sample_$$s 0.1 2>&1 || rc=1; \
	  done; } > $$out; \
	cat $$out; exit $$rc

# NOISE TRANSIENT (outside CI)
# One seeded transient of the whole filter at tt, INT1 on its schematic and wire-load estimate, with
# a trrandom source in series with each OTA's + input standing for its input-referred white noise
# (benches/noise_tran.sp, 200 periods, one ngspice thread, about 45 minutes): each virtual ground at
# the end of each phase and the output samples against the estimate's white OTA terms
# (python/noise_tran.py; doc/noise-tran.md). The noisy copies below are generated from spice/ and
# filter_bench.inc.
NOISY := build/bench/tus_int1_noisy.sp build/bench/tus_int2_noisy.sp build/bench/tus_int3_noisy.sp \
	build/bench/tus_filter_noisy.sp build/bench/filter_bench_noisy.inc
noisy: $(NOISY)

build/bench/tus_int%_noisy.sp: spice/tus_int%.sp
	@mkdir -p build/bench
	sed -e 's/^\.subckt tus_int$* /.subckt tus_int$*_noisy /' -e 's/^\.ends tus_int$*$$/.ends tus_int$*_noisy/' \
	    -e 's/^xota gn gp /xota gnz gp /' \
	    -e '/^xota gnz gp /a vnz gnz gn dc 0 trrandom(2 {nts} 0 {nsig$*})' $< > $@
	@test "$$(grep -c '^vnz gnz gn ' $@)" = 1 || { echo "no OTA input in $<"; rm -f $@; exit 1; }

build/bench/tus_filter_noisy.sp: spice/tus_filter.sp
	@mkdir -p build/bench
	sed -e 's#^\.include tus_int\([23]\)\.sp#.include tus_int\1_noisy.sp#' \
	    -e 's#^\.include \(.*_wires\.inc\)#.include ../../spice/\1#' \
	    -e 's/^\.subckt tus_filter /.subckt tus_filter_noisy /' -e 's/^\.ends tus_filter$$/.ends tus_filter_noisy/' \
	    -e 's/ tus_int\([123]\)$$/ tus_int\1_noisy/' -e '1i .include tus_int1_noisy.sp' \
	    -e '/tus_filter_wires.inc/a .include ../../spice/tus_int1_wires.inc' $< > $@
	@test "$$(grep -c ' tus_int[123]_noisy$$' $@)" = 3 || { echo "not three integrators in $<"; rm -f $@; exit 1; }

build/bench/filter_bench_noisy.inc: benches/filter_bench.inc
	@mkdir -p build/bench
	sed -e 's#^\.include ../spice/tus_filter.sp#.include tus_filter_noisy.sp#' -e 's/ tus_filter$$/ tus_filter_noisy/' $< > $@
	@grep -q ' tus_filter_noisy$$' $@ || { echo "no filter instance in $<"; rm -f $@; exit 1; }

NOISE_TRAN_OUT ?= build/noise-tran
noise-tran: netlist benchcells $(NOISY)
	@mkdir -p $(NOISE_TRAN_OUT)
	set -o pipefail; nice -n 5 signoff sim benches/noise_tran.toml noise_tran --corner tt \
	  --out $(NOISE_TRAN_OUT)/runs 2>&1 | tee $(NOISE_TRAN_OUT)/runs.log

clean:
	rm -rf build
