export PDK_ROOT ?= /opt/pdk
export PDK := ihp-sg13g2
export TMPDIR := /tmp

CELLS := bias clkgen ota1 sc1 ota2 sc2 comparator
NETLISTS := $(CELLS:%=build/%.spice)
XSCHEM := xschem -n -s -q -x --tcl 'set undo_type memory; set top_is_subckt 1' --rcfile xschemrc -o build
LAYOUTS := ota1 sc1 integ1 ota2 sc2 integ2 comparator bias clkgen vigrel
GDS := $(LAYOUTS:%=build/layout/%.gds)
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/$(PDK)/libs.tech/magic/$(PDK).magicrc
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))

.PHONY: all layout plots layout-plots model-plots circuit-plots sim sim-transistor check test signoff spectrum crossings testmode datasheet cost offset-folding clean
.SECONDARY: build/extracted/ota1.spice build/extracted/ota2.spice build/extracted/comparator.spice build/extracted/bias.spice build/extracted/clkgen.spice

all: $(NETLISTS) build/integ1.spice build/integ2.spice build/vigrel.spice layout build/reduced/ota1.spice build/reduced/ota2.spice build/reduced/bias.spice build/reduced/clkgen.spice

layout: $(GDS)

# each script draws its cell in build/layout and writes CELL.gds there
build/layout/%.gds: layout/%.tcl layout/draw.tcl
	@mkdir -p build/layout
	cd build/layout && $(MAGIC) ../../$< > $*.log 2>&1 < /dev/null
	@test -s $@ || { tail -20 build/layout/$*.log; exit 1; }

build/layout/integ1.gds: build/layout/ota1.gds build/layout/sc1.gds
build/layout/integ2.gds: build/layout/ota2.gds build/layout/sc2.gds
build/layout/vigrel.gds: build/layout/integ1.gds build/layout/integ2.gds build/layout/comparator.gds build/layout/bias.gds build/layout/clkgen.gds
build/layout/vigrel.lef: build/layout/vigrel.gds

# magic's extraction of a drawn cell, matched against its schematic
build/extracted/%.spice: build/layout/%.gds build/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*
	@test -s $@

# identical parallel fingers folded into one instance with m and shorted
# dummies dropped, every parasitic kept: in the whole-modulator runs each
# finger cost a full device evaluation
build/reduced/%.spice: build/extracted/%.spice layout/reduce.tcl
	@mkdir -p build/reduced
	tclsh layout/reduce.tcl $< $@

plots: layout-plots model-plots circuit-plots

# layout pictures committed in doc/
layout-plots: layout
	for cell in $(LAYOUTS); do GDS=build/layout/$$cell.gds PNG=doc/$${cell}_layout.png klayout -zz -r layout/plot.py || exit 1; done

# schematic of the assembled first integrator, for its layout's lvs
build/integ1.spice: spice/integ1.spice build/sc1.spice build/ota1.spice
	cat build/sc1.spice build/ota1.spice spice/integ1.spice > $@

build/integ2.spice: spice/integ2.spice build/sc2.spice build/ota2.spice
	cat build/sc2.spice build/ota2.spice spice/integ2.spice > $@

# the top for its layout's lvs, every level in one file
TOP_NETLISTS := $(CELLS:%=build/%.spice)
build/vigrel.spice: spice/vigrel.spice spice/integ1.spice spice/integ2.spice $(TOP_NETLISTS)
	cat $(TOP_NETLISTS) > $@
	grep -hv '^\.include' spice/integ1.spice spice/integ2.spice spice/vigrel.spice >> $@

build/%.spice: cells/%.sch cells/%.sym xschemrc
	@mkdir -p build $(HOME)/.xschem
	$(XSCHEM) $<
	@grep -q '^\.subckt $*' $@

# the model at tt with parameters from that run's block benches, its SNDR
# and output spectrum in build/sim
sim: all
	signoff sim signoff/vigrel.toml model_sndr --corner tt --out build/sim
	tclsh model/plots.tcl sim build/sim build/sim/spec/model_sndr/tt

# the whole modulator on transistors at tt: five-level transfer and power
sim-transistor: all
	signoff sim signoff/vigrel.toml modulator_levels --corner tt
	signoff sim signoff/vigrel.toml modulator_dc --corner tt

# model pictures committed in doc/: spectra at tt and fast_hot, and SNDR
# against input level at the three corners (gnuplot)
MODEL_RUNS := build/plots/spec/model_sndr
model-plots: all
	signoff sim signoff/vigrel.toml model_sndr --corner tt,slow_cold,fast_hot --out build/plots
	tclsh model/plots.tcl spectra doc $(MODEL_RUNS)/tt $(MODEL_RUNS)/fast_hot
	tclsh model/plots.tcl sweep doc $(MODEL_RUNS)/tt $(MODEL_RUNS)/slow_cold $(MODEL_RUNS)/fast_hot

# circuit pictures committed in doc/: ota1's open-loop response and integ1's
# settling of the full-scale packet at the three corners, extracted (gnuplot).
# signoff sim exits 1 while ota1_ac misses its open noise row, so its status
# is ignored. The run folder is emptied first, and a run that fails before it
# writes its data stops the drawing.
CIRCUIT_RUNS := build/plots_circuit/spec
circuit-plots: all
	rm -rf build/plots_circuit
	-signoff sim signoff/vigrel.toml ota1_ac integ1_settle --corner tt,slow_cold,fast_hot -j 2 --out build/plots_circuit
	tclsh measure/plots.tcl open_loop doc $(CIRCUIT_RUNS)/ota1_ac/tt $(CIRCUIT_RUNS)/ota1_ac/slow_cold $(CIRCUIT_RUNS)/ota1_ac/fast_hot
	tclsh measure/plots.tcl settling doc $(CIRCUIT_RUNS)/integ1_settle/tt $(CIRCUIT_RUNS)/integ1_settle/slow_cold $(CIRCUIT_RUNS)/integ1_settle/fast_hot
	-signoff sim signoff/ota2.toml ota2_block_cm --corner tt,slow_cold,fast_hot -j 2 --out build/plots_cm
	tclsh measure/plots.tcl cm_step doc build/plots_cm/spec/ota2_block_cm/tt build/plots_cm/spec/ota2_block_cm/slow_cold build/plots_cm/spec/ota2_block_cm/fast_hot

test:
	tclsh tests/all.tcl

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: all test signoff

clean:
	rm -rf build

# transistor-level spectrum: 8192 coherent clocks at tt, hours on one thread
spectrum: all
	signoff sim benches/spectrum.toml modulator_spectrum --corner tt --out build/spectrum

# transistor-level test mode from reset, its bitstream replayed through the
# offset counter in icarus: 4166 clocks at tt, hours on one thread
testmode: all
	signoff sim benches/testmode.toml modulator_testmode --corner tt --out build/testmode

# each block's shortest bench at the crossings of process, supply, temperature
# and passives, run once outside CI
CROSSINGS := ff_low_hot,ss_low_hot,ff_high_cold,sf_low_cold,fs_low_cold,ss_passives_low,ff_passives_high
CROSSING_BLOCKS := ota2_block_loop ota2_block_cm sc2_sample comparator_block bias_block clkgen_block
crossings: all build/crossings_integ2.toml
	signoff sim benches/crossings.toml ota1_ac ota1_loop ota2_ac ota2_loop bias_startup clkgen_gap comparator_decide sc1_sample --corner $(CROSSINGS) --out build/crossings
	signoff sim benches/crossings.toml integ1_settle --corner ff_low_hot,ss_low_hot,ff_high_cold --out build/crossings_settle
	signoff sim benches/crossings.toml integ1_settle_cm --corner slow_cold --at dvcmota=-0.1,0.1 --out build/crossings_cm
	signoff sim benches/crossings.toml $(CROSSING_BLOCKS) --corner $(CROSSINGS) -j 2 --out build/crossings_blocks
	signoff sim build/crossings_integ2.toml integ2_block --corner $(CROSSINGS) -j 2 --out build/crossings_integ2

# integ2_block needs the extracted integ2 assembly, which the crossing
# configuration cannot list beside its leaves, so it runs on integ2's own
# configuration with the crossing corners added
build/crossings_integ2.toml: signoff/integ2.toml benches/crossings.toml
	@mkdir -p build
	{ cat signoff/integ2.toml; echo; awk '/^\[/ { keep = ($$0 == "[[corner]]") } keep' benches/crossings.toml; } > $@

# datasheet rows from the figures of the last signoff run; RUN names that run
RUN ?= the last signoff run in build/signoff
SHEET_CONFIGS := signoff/vigrel.limits.toml signoff/vigrel.toml signoff/ota1.toml signoff/sc1.toml signoff/integ1.toml \
	signoff/ota2.toml signoff/sc2.toml signoff/integ2.toml signoff/comparator.toml signoff/bias.toml signoff/clkgen.toml
datasheet:
	tclsh measure/datasheet.tcl "$(RUN)" $(wildcard build/signoff/*/spec/values.csv) -- $(SHEET_CONFIGS) > doc/datasheet_figures.rst.new
	mv doc/datasheet_figures.rst.new doc/datasheet_figures.rst

# core-minutes of each bench in the last signoff run, for the README
cost:
	tclsh measure/cost.tcl build/signoff

# ota1 alone under mismatch, 200 samples at tt on the folded and on magic's
# netlist, outside CI. ota1_offset_integ1 gives ota1 the draws that it takes
# in integ1_offset for the same seed.
offset-folding: all
	signoff sim benches/folding.toml ota1_offset ota1_offset_integ1 -j 2 --out build/folding/reduced
	signoff sim benches/folding.toml ota1_offset ota1_offset_integ1 -j 2 --out build/folding/extracted -D ota1_netlist=build/extracted/ota1.spice
