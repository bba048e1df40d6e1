SHELL := /bin/bash
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CONFIG := signoff/periphsense.toml

LEAVES := $(basename $(notdir $(wildcard xschem/ps_*.sch)))
LEAF_NETLISTS := $(LEAVES:%=build/xschem/%.spice)
GENERATED := netlist/ps_array.sp netlist/ps_array_preload.inc

.PHONY: all netlists macro test tcltest signoff clean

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

macro: netlists
	signoff sim $(CONFIG) macro --corner tt

tcltest:
	tclsh tests/all.tcl

signoff: netlists
	@for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue ;; esac; \
	  signoff run $$config || exit 1; \
	done

test: netlists tcltest signoff

clean:
	rm -rf build
