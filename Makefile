SHELL := bash
.SHELLFLAGS := -e -o pipefail -c
export TMPDIR ?= /tmp

XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
CELLS := comparator clk1_gen trim_array sr_latch sampler cdac clock_gen
NETLISTS := $(CELLS:%=build/xschem/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
PYTHON ?= python3

.PHONY: all netlists cosim test check signoff sim generated sampler-rc clean

all: netlists cosim

# NETLISTS
netlists: $(NETLISTS)

build/xschem/%.spice: xschem/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(@D) -N $(@F) $< > build/xschem/$*.log 2>&1
	@if ! test -s $@ || grep -qi "error" build/xschem/$*.log; then cat build/xschem/$*.log >&2; rm -f $@; exit 1; fi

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

signoff: all
	@for config in $(CONFIGS); do echo "== signoff run $$config"; signoff run $$config || exit 1; done

check: all generated test signoff

sim: all
	signoff sim signoff/mayarc.toml adc_dc --corner tt

# OUTSIDE CI
CORNER ?= ss_cold
sampler-rc: netlists
	signoff sim signoff/mayarc.toml sampler_rc --corner $(CORNER)

clean:
	rm -rf build spec
