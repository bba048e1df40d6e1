all: build/xschem/cell_a.spice build/lvs/block.spice

build/xschem/%.spice:
	touch $@

build/lvs/block.spice:
	touch $@

build/gds/block.gds:
	touch $@

.PHONY: all
