# fantail-hold build

CELLS := fantail_folded fantail_booster_n fantail_booster_p fantail_bias fantail_cmfb fantail_sampler
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD)/home)
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
PYTHON ?= python3

.PHONY: all netlists schematics clkgen sample test crossings sweeps clean

all: netlists clkgen

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder; give it its own so an empty HOME works
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt line"; rm -f $@; exit 1; }

# the schematics are typed out from their device lists
schematics:
	$(PYTHON) xschem/gen_sch.py $(CELLS:%=xschem/src/%.cir)

clkgen: $(BUILD)/clkgen/fantail_clkgen.spice

$(BUILD)/clkgen/fantail_clkgen.spice: rtl/fantail_clkgen.sv rtl/synth.ys rtl/gen_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -s rtl/synth.ys
	$(PYTHON) rtl/gen_spice.py $(@D)/fantail_clkgen.v $@

# the 64-sample record at tt
sample: all
	signoff sim signoff/fantail.toml sample --corner tt --samples 0

test: all
	$(PYTHON) -m pytest -q tests
	signoff run signoff/fantail.toml -j $$(nproc)

# outside CI: the crossings of the specification's ranges, and the longer sweeps
crossings: all
	$(PYTHON) sweeps/crossings.py 4

sweeps: all
	$(PYTHON) sweeps/sweeps.py 4

clean:
	rm -rf $(BUILD)
