SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := comparator clk1_gen trim_array sr_latch comparator_group sampler cdac clock_gen
GROUP := comparator clk1_gen trim_array sr_latch
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists layout plots cosim model test check signoff sim generated sampler-rc crossings sndr-transistor trim-converter clean

all: netlists layout cosim model

# NETLISTS
netlists: $(NETLISTS)

# The kit's xschemrc knows only the kit's symbols, so the project's own are
# added for the group's schematic.
build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory; append XSCHEM_LIBRARY_PATH :$(CURDIR)/xschem' \
		-o $(@D) -N $(@F) $< > build/xschem/$*.log 2>&1
	@if ! test -s $@ || grep -qi "error" build/xschem/$*.log; then cat build/xschem/$*.log >&2; rm -f $@; exit 1; fi

build/xschem/comparator_group.spice: $(GROUP:%=xschem/%.sch) $(GROUP:%=xschem/%.sym)

# LAYOUT
# Each drawn cell is placed and wired by its own Magic script, which writes
# NAME.mag and NAME.gds into build/layout. The group's script reads the .mag
# of its four cells from there.
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
DRAWN := comparator trim_array clk1_gen sr_latch comparator_group
layout: $(DRAWN:%=build/layout/%.gds)

build/layout/comparator_group.gds: $(GROUP:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl
	@mkdir -p $(@D)
	rm -f $@ $(@D)/$*.mag
	cd $(@D) && magic -dnull -noconsole -rcfile $(MAGICRC) $(CURDIR)/$< > $*.log 2>&1 < /dev/null
	@if ! test -s $@; then cat $(@D)/$*.log >&2; echo "layout: $* wrote no GDS" >&2; exit 1; fi

# PLOTS
PYTHON_KLAYOUT ?= $(or $(PYTHON_EXE),python3)
plots: $(DRAWN:%=doc/layout_%.png)
	$(PYTHON) scripts/plots.py build/signoff doc

doc/layout_%.png: build/layout/%.gds scripts/layout_png.py
	$(PYTHON_KLAYOUT) scripts/layout_png.py $< $@

# COSIMULATION
cosim: build/cosim/sar_cosim.so

# vlnggen names its library after the first .v file it is given and exits 0
# even when Verilator fails, so the wrapper is linked under that extension and
# the library itself is checked.
build/cosim/sar_cosim.so: bench/sar_cosim.sv rtl/sar_logic.sv
	@mkdir -p $(@D)
	rm -rf $@ $(@D)/sar_cosim_obj_dir
	ln -sf $(CURDIR)/bench/sar_cosim.sv $(@D)/sar_cosim.v
	@cd $(@D) && if ! ngspice vlnggen sar_cosim.v $(CURDIR)/rtl/sar_logic.sv > vlnggen.log 2>&1 || ! test -s sar_cosim.so; then \
		cat vlnggen.log >&2; rm -f sar_cosim.so; echo "cosim: vlnggen failed, see $(@D)/vlnggen.log" >&2; exit 1; fi

# The unit array is typed out by its script and committed beside it.
generated:
	tclsh scripts/cdac.tcl | cmp - xschem/cdac.sch

# TESTS
test:
	$(PYTHON) -m pytest -q tests

# The configurations run side by side, each into its own log, printed whole once all have ended.
signoff: all
	@mkdir -p build/logs
	@pids=(); for config in $(CONFIGS); do \
		signoff run $$config > build/logs/$$(basename $$config .toml).log 2>&1 & pids+=($$!); \
	done; \
	status=0; for pid in $${pids[@]}; do wait $$pid || status=1; done; \
	for config in $(CONFIGS); do echo "== signoff run $$config"; cat build/logs/$$(basename $$config .toml).log; done; \
	exit $$status

check: all generated test signoff

sim: all
	signoff sim signoff/mayarc.toml adc_dc --corner tt

# OUTSIDE CI
CORNER ?= ss_cold
sampler-rc: netlists
	signoff sim signoff/mayarc.toml sampler_rc --corner $(CORNER)

# 64 conversions of a sine near Nyquist on the transistor converter with the extracted core,
# beside the model on the same input and seed
sndr-transistor: all
	signoff sim signoff/mayarc.toml sndr_transistor --corner tt --out build/sndr_transistor

# The production trim through the transistor converter, reading DATA[7] with shorted inputs,
# and the converter's offset at the code it chose, outside CI (about an hour of CPU)
trim-converter: all
	signoff sim signoff/mayarc.toml trim_converter --corner tt --out build/trim_converter

# Shortest bench of each block at the crossings of the specification's ranges, once,
# with failures kept in the summary
CROSSING_CORNERS := ss_cold ff_hot_1v62 ss_cold_passives_low ff_hot_passives_high
CROSSING_BENCHES := comparator_delay trim_range sampler_rc kickback
CROSSING_RUNS := $(foreach bench,$(CROSSING_BENCHES),$(foreach corner,$(CROSSING_CORNERS),build/crossings/$(bench)@$(corner).log))

crossings: all $(CROSSING_RUNS)
	@for log in $(CROSSING_RUNS); do grep -h -e '^[a-z_0-9]* [a-z_0-9]*: ' -e '^exit ' $$log | paste -sd ' '; done | tee build/crossings/summary.txt

build/crossings/%.log: all
	@mkdir -p $(@D)
	-signoff sim bench/crossings.toml $(word 1,$(subst @, ,$*)) --corner $(word 2,$(subst @, ,$*)) --out build/crossings/$* > $@ 2>&1; echo "exit $$?" >> $@

clean:
	rm -rf build spec

# MODEL
MODEL_SOURCES := model/mayarc_params.sv model/sampler_model.sv model/cdac_model.sv \
	model/comparator_model.sv model/mayarc_model.sv rtl/sar_logic.sv
model: build/model/model_tb

build/model/model_tb: $(MODEL_SOURCES) bench/model_tb.sv bench/model_harness.svh
	@mkdir -p $(@D)
	verilator --binary --timing -O2 -Wno-fatal --timescale 1ps/1ps --top-module model_tb -Ibench \
		-Mdir $(@D)/obj -o ../model_tb $(MODEL_SOURCES) bench/model_tb.sv > $(@D)/verilator.log 2>&1 \
		|| { cat $(@D)/verilator.log >&2; exit 1; }
