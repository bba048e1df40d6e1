SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/periphsense.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := $(basename $(notdir $(wildcard xschem/ps_*.sch)))
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GENERATED := netlist/ps_array.sp netlist/ps_array_preload.inc

.PHONY: all netlists layout flow cosim kitrules plots timing noise model-records macro power crossings test tcltest signoff clean

all: macro

netlists: $(LEAF_NETLISTS) $(GENERATED)

build/xschem/%.spice: xschem/%.sch | build/xschem
	@mkdir -p $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set top_is_subckt 1; set undo_type memory' \
	  -o build/xschem -N $*.spice $<
	@grep -q '^\.subckt $* ' $@ || { echo "$@: no .subckt $*"; rm -f $@; exit 1; }

build/xschem:
	mkdir -p $@

$(GENERATED) &: netlist/ps_array.tcl
	tclsh netlist/ps_array.tcl

# drawn blocks and the schematics they are matched against
LAYOUTS := ps_colslice ps_bittile ps_array ps_rowdec ps_ctrl ps_vddp ps_qholdrow

layout: $(LAYOUTS:%=build/gds/%.gds) $(LAYOUTS:%=build/lvs/%.spice)

build/gds/ps_bittile.gds build/gds/ps_array.gds: layout/ps_bitcell.tcl
build/gds/ps_rowdec.gds build/gds/ps_ctrl.gds: layout/ps_gates.tcl

$(LAYOUTS:%=build/gds/%.gds): build/gds/%.gds: layout/%.tcl layout/devices.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/$*.tcl </dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }

build/lvs/ps_colslice.spice: netlist/ps_colslice.sp build/xschem/ps_precharge.spice build/xschem/ps_wdrv.spice build/xschem/ps_senseamp.spice
build/lvs/ps_bittile.spice: netlist/ps_bittile.sp build/xschem/ps_bitcell.spice
build/lvs/ps_array.spice: netlist/ps_array.sp build/xschem/ps_bitcell.spice
build/lvs/ps_rowdec.spice: netlist/ps_rowdec.sp build/xschem/ps_nand2.spice build/xschem/ps_nand3.spice build/xschem/ps_wldrv.spice build/xschem/ps_wlclamp.spice
build/lvs/ps_ctrl.spice: netlist/ps_ctrl.sp build/xschem/ps_inlatch.spice build/xschem/ps_phase.spice build/xschem/ps_wldrv.spice build/xschem/ps_nand2.spice build/xschem/ps_nand3.spice
build/lvs/ps_vddp.spice: netlist/ps_vddp.sp build/xschem/ps_header.spice
build/lvs/ps_qholdrow.spice: netlist/ps_qholdrow.sp build/xschem/ps_qhold.spice

$(LAYOUTS:%=build/lvs/%.spice):
	@mkdir -p build/lvs
	cat $^ > $@

# datasheet runs, outside CI; no row uses their benches, so `signoff run`
# leaves them out
TIMING_CORNERS := ss ff
NOISE_CORNERS := tt ss ff sf fs

# setup and hold of A, WE, D and PD; the two corners run side by side
timing: netlists layout
	@mkdir -p build/timing; pids=(); \
	for corner in $(TIMING_CORNERS); do \
	  signoff sim $(CONFIG) setup_hold --corner $$corner --out build/timing/$$corner \
	    > build/timing/$$corner.log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for corner in $(TIMING_CORNERS); do \
	  cat build/timing/$$corner.log; \
	  grep -q 'hold_pd_ps=' build/timing/$$corner.log || { echo "$$corner: no setup and hold figures"; status=1; }; \
	done; \
	exit $$status

noise: netlists layout
	@mkdir -p build/noise; status=0; \
	for corner in $(NOISE_CORNERS); do \
	  signoff sim $(CONFIG) sa_noise --corner $$corner --out build/noise/$$corner \
	    > build/noise/$$corner.log 2>&1 || status=1; \
	  cat build/noise/$$corner.log; \
	  grep -q 'sa_noise_uv_rms=' build/noise/$$corner.log || { echo "$$corner: no noise figure"; status=1; }; \
	done; \
	exit $$status

# active power by block at tt for the datasheet: the macro run with the
# extracted slice, and the split run with its schematic hierarchy, side by side
power: netlists layout flow cosim
	@mkdir -p build/power; pids=(); \
	for bench in power power_split; do \
	  signoff sim $(CONFIG) $$bench --corner tt --out build/power/$$bench \
	    > build/power/$$bench.log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	cat build/power/power.log build/power/power_split.log; \
	[ $$status = 0 ] || exit 1; \
	tclsh tools/power.tcl table build/power/power build/power/power_split | tee build/power/table.txt

# pictures for the README and the datasheet, outside CI
LYP := $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

plots: netlists layout
	$(PYTHON_EXE) tools/plot_layout.py build/gds/ps_colslice.gds doc/ps_colslice.png 560 $(LYP)
	$(PYTHON_EXE) tools/plot_layout.py build/gds/ps_array.gds doc/ps_array.png 720 $(LYP) -1.15,-0.4,7.4,7.95
	for cell in ps_rowdec ps_ctrl ps_vddp; do $(PYTHON_EXE) tools/plot_layout.py build/gds/$$cell.gds doc/$$cell.png 300 $(LYP) || exit 1; done
	$(PYTHON_EXE) tools/plot_layout.py build/gds/ps_qholdrow.gds doc/ps_qholdrow.png 480 $(LYP)
	@mkdir -p build/plots
	signoff sim $(CONFIG) waveform --corner tt --out build/plots/waveform > build/plots/waveform.log 2>&1
	gnuplot -e "data='build/plots/waveform/spec/waveform/tt/waveform.dat'; run='signoff sim waveform --corner tt, extracted ps_colslice'; out='doc/read_waveform.png'" tools/plot/read_waveform.gp
	signoff sim $(CONFIG) ncurve --corner tt --samples 0 --out build/plots/ncurve > build/plots/ncurve.log 2>&1
	gnuplot -e "dir='build/plots/ncurve/spec/ncurve/tt'; run='signoff sim ncurve --corner tt --samples 0, schematic ps_bitcell'; out='doc/ncurves.png'" tools/plot/ncurves.gp
	signoff sim $(CONFIG) offset --corner tt --samples 100 -j 2 --out build/plots/offset > build/plots/offset.log 2>&1
	tclsh tools/plot_offset.tcl build/plots/offset build/plots/offset.dat
	gnuplot -e "data='build/plots/offset.dat'; run='signoff sim offset --corner tt --samples 100, extracted ps_colslice'; out='doc/offset_histogram.png'" tools/plot/offset_histogram.gp

# the project's own LU.b and wide-line spacing checks; every block is
# checked before the status is returned
kitrules: $(LAYOUTS:%=build/gds/%.gds)
	@status=0; for cell in $(LAYOUTS); do \
	  tclsh tools/kitrules.tcl build/gds/$$cell.gds $$cell || status=1; \
	done; exit $$status

# power-mode sequencer through the stock flow, with its routed netlist in the
# kit's standard-cell transistors for the sleep bench
flow: build/flow/ps_pmseq.cdl build/flow/ps_pmseq.v build/flow/sg13g2_stdcell.spice

build/flow/ps_pmseq.cdl build/flow/ps_pmseq.v &: rtl/ps_pmseq.sv $(wildcard flow/*)
	tclsh flow/run.tcl

build/flow/sg13g2_stdcell.spice:
	@mkdir -p build/flow
	cp $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice $@

# the sequencer's logic for d_cosim in the sleep bench
cosim: build/rtl/ps_pmseq_cosim.vvp

build/rtl/ps_pmseq_cosim.vvp: rtl/ps_pmseq_cosim.sv rtl/ps_pmseq.sv
	@mkdir -p build/rtl
	iverilog -g2012 -o $@ $^

macro: netlists layout flow cosim
	signoff sim $(CONFIG) macro --corner tt

# power-down release time against the clock rise at the slow corners, by
# bisection over runs of the wake-up bench with the sequencer co-simulated,
# outside CI: make -j2 twake; every run is listed in build/twake/CORNER.txt
TWAKE_CORNERS := ss sf

.PHONY: twake $(TWAKE_CORNERS:%=twake/%)

twake: $(TWAKE_CORNERS:%=twake/%)
	@cat $(TWAKE_CORNERS:%=build/twake/%.txt)

$(TWAKE_CORNERS:%=twake/%): twake/%: netlists layout flow cosim
	tclsh tools/twake.tcl $* build/twake

# long records on the model at tt, outside CI; counts and failures in
# build/model_records/records.log
model-records: netlists layout
	signoff sim $(CONFIG) model --corner tt --out build/model_records/bench
	tclsh tools/model_records.tcl build/model_records/bench/spec/model/tt build/model_records

# shortest benches at the crossings of the ranges that no corner covers,
# outside CI: make -j3 crossings
CROSSINGS := ff_low ff_cold ss_bcs ff_wcs
CROSSING_BENCHES := ncurve wmargin offset macro sleep
CROSSING_RUNS := $(foreach crossing,$(CROSSINGS),$(CROSSING_BENCHES:%=crossing/$(crossing)/%))

# vdd and temp are both given so that the macro rows with an at of their own
# fall into the same single run
crossing_ff_low := $(CONFIG) --corner ff --at vdd=1.08 --at temp=85
crossing_ff_cold := $(CONFIG) --corner ff --at vdd=1.32 --at temp=0
crossing_ss_bcs := crossings/passives.toml --corner ss_bcs --at vdd=1.08 --at temp=0
crossing_ff_wcs := crossings/passives.toml --corner ff_wcs --at vdd=1.32 --at temp=85

.PHONY: $(CROSSING_RUNS)

crossings: $(CROSSING_RUNS)
	@grep -H -e '^row ' -e 'runs failed' -e '^exit ' $(CROSSING_RUNS:crossing/%=build/crossings/%.log)
	@status=0; for log in $(CROSSING_RUNS:crossing/%=build/crossings/%.log); do \
	  tail -n 1 $$log | grep -qx 'exit 0' || status=1; \
	done; exit $$status

# a missed row must not stop the other runs, so each run records its exit
# status and the summary above fails on it
$(CROSSING_RUNS): crossing/%: netlists layout flow cosim
	@mkdir -p build/crossings/$(*D)
	signoff sim $(crossing_$(*D)) $(*F) --out build/crossings/$* -j 1 > build/crossings/$*.log 2>&1; \
	  echo "exit $$?" >> build/crossings/$*.log

tcltest:
	tclsh tests/all.tcl

# The configurations run side by side. Each line is shown as it comes,
# prefixed by its configuration's name, and kept whole in build/logs.
signoff: netlists layout flow cosim
	@mkdir -p build/logs; pids=(); \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  name=$$(basename $$config .toml); \
	  ( set -o pipefail; PYTHONUNBUFFERED=1 signoff run $$config 2>&1 | tee build/logs/$$name.log \
	    | while IFS= read -r line; do printf '%s: %s\n' "$$name" "$$line"; done ) & pids+=($$!); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	exit $$status

test: netlists layout flow cosim kitrules tcltest signoff

clean:
	rm -rf build
