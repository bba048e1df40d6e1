SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/periphsense.toml
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc

LEAVES := $(basename $(notdir $(wildcard xschem/ps_*.sch)))
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GENERATED := netlist/ps_array.sp netlist/ps_array_preload.inc

.PHONY: all netlists layout kitrules plots macro crossings test tcltest signoff clean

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

# drawn column slice and the schematic it is matched against
layout: build/gds/ps_colslice.gds build/lvs/ps_colslice.spice

build/gds/ps_colslice.gds: layout/ps_colslice.tcl
	@mkdir -p build/gds
	@rm -f $@
	cd build/gds && magic -dnull -noconsole -rcfile $(MAGICRC) ../../layout/ps_colslice.tcl </dev/null
	@test -s $@ || { echo "$@: not written"; exit 1; }

# picture of the drawn slice for the README, outside CI
plots: build/gds/ps_colslice.gds
	$(PYTHON_EXE) tools/plot_layout.py $< doc/ps_colslice.png 560 $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp

# the project's own LU.b and wide-line spacing checks
kitrules: build/gds/ps_colslice.gds
	tclsh tools/kitrules.tcl $< ps_colslice

build/lvs/ps_colslice.spice: netlist/ps_colslice.sp build/xschem/ps_precharge.spice build/xschem/ps_wdrv.spice build/xschem/ps_senseamp.spice
	@mkdir -p build/lvs
	cat $^ > $@

macro: netlists
	signoff sim $(CONFIG) macro --corner tt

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
$(CROSSING_RUNS): crossing/%: netlists layout
	@mkdir -p build/crossings/$(*D)
	signoff sim $(crossing_$(*D)) $(*F) --out build/crossings/$* -j 1 > build/crossings/$*.log 2>&1; \
	  echo "exit $$?" >> build/crossings/$*.log

tcltest:
	tclsh tests/all.tcl

# the configurations run side by side; each log is printed whole when all are done
signoff: netlists layout
	@mkdir -p build/logs; pids=(); logs=(); \
	for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  log=build/logs/$$(basename $$config .toml).log; \
	  signoff run $$config > $$log 2>&1 & pids+=($$!); logs+=($$log); \
	done; \
	status=0; for pid in "$${pids[@]}"; do wait $$pid || status=1; done; \
	for log in "$${logs[@]}"; do echo "== $$log"; cat $$log; done; \
	exit $$status

test: netlists layout kitrules tcltest signoff

clean:
	rm -rf build
