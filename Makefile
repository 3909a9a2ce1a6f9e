export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2

CELLS := bias clkgen ota1 sc1 ota2 sc2 comparator
SCHEMATICS := $(wildcard $(CELLS:%=cells/%.sch))
NETLISTS := $(SCHEMATICS:cells/%.sch=build/%.spice)
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschemrc -o build

.PHONY: all sim check test signoff clean

all: $(NETLISTS)

build/%.spice: cells/%.sch xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) $<
	@test -s $@

clean:
	rm -rf build
