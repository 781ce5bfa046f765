# fantail-hold build

CELLS := fantail_folded fantail_booster_n fantail_booster_p fantail_bias fantail_cmfb fantail_sampler
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD)/home)
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
PYTHON ?= python3

# a recipe that fails leaves no half-written target for the next build to take as up to date
.DELETE_ON_ERROR:

ifeq ($(strip $(PDK_ROOT)),)
ifneq ($(MAKECMDGOALS),clean)
$(error PDK_ROOT is not set: point it at the folder that holds sky130A)
endif
endif

.PHONY: all netlists clkgen routed logic logic_bench sample test crossings sweeps model_sweep clean

all: netlists clkgen routed

netlists: $(NETLISTS)

# xschem wants a ~/.xschem folder; give it its own so an empty HOME works
$(BUILD)/xschem/%.spice: xschem/%.sch xschem/xschemrc
	@mkdir -p $(@D) $(XSCHEM_HOME)/.xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile xschem/xschemrc -o $(@D) -N $(@F) $<
	@grep -q '^\.subckt $*' $@ || { echo "$@: no .subckt line"; rm -f $@; exit 1; }
	@! grep -n 'IS MISSING' $@ || { echo "$@: symbols missing, is PDK_ROOT right?"; rm -f $@; exit 1; }

clkgen: $(BUILD)/clkgen/fantail_clkgen.spice $(BUILD)/clkgen/fantail_clkgen_static.spice

$(BUILD)/clkgen/fantail_clkgen.spice: rtl/fantail_clkgen.sv rtl/synth.ys rtl/gen_spice.py
	@mkdir -p $(@D)
	TMPDIR=/tmp yosys -q -l $(@D)/yosys.log -s rtl/synth.ys
	$(PYTHON) rtl/gen_spice.py $(@D)/fantail_clkgen.v $@

# the generator without its hold counter, for the benches that hold clk still
$(BUILD)/clkgen/fantail_clkgen_static.spice: $(BUILD)/clkgen/fantail_clkgen.spice
	$(PYTHON) rtl/gen_spice.py --static $(@D)/fantail_clkgen.v $@

# the stock OpenROAD flow, and the routed netlist with its wire capacitance for the benches
FLOW_RESULTS := $(BUILD)/flow/results/sky130hd/fantail_clkgen/base

routed: clkgen
	flow/run.sh
	$(PYTHON) rtl/gen_spice.py --routed $(FLOW_RESULTS)/6_final.v $(FLOW_RESULTS)/6_final.spef \
	  $(BUILD)/clkgen/fantail_clkgen.v $(BUILD)/clkgen/fantail_clkgen_routed.spice

# Icarus testbench on the kit-cell netlist, with the kit's functional cell models
KIT_VERILOG := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/verilog
LOGIC_DIR ?= $(if $(SIGNOFF_DIR),$(SIGNOFF_DIR),$(BUILD)/logic)

# logic_bench prints the figures that the sign-off judges; logic also fails on any failure
logic: logic_bench
	@awk '/^(failures|unknown_outputs) = / { if ($$3 + 0 > 0) bad = 1 } END { exit bad }' \
	  $(LOGIC_DIR)/fantail_clkgen_tb.log || { echo "logic: the testbench reports failures"; exit 1; }

# a figure missing from the log fails the target, as a failed compile or run does
logic_bench: clkgen
	@mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s fantail_clkgen_tb \
	  -o $(LOGIC_DIR)/fantail_clkgen_tb.vvp \
	  tb/fantail_clkgen_tb.sv $(BUILD)/clkgen/fantail_clkgen.v \
	  $(KIT_VERILOG)/primitives.v $(KIT_VERILOG)/sky130_fd_sc_hd.v
	vvp -n $(LOGIC_DIR)/fantail_clkgen_tb.vvp > $(LOGIC_DIR)/fantail_clkgen_tb.log; \
	  status=$$?; cat $(LOGIC_DIR)/fantail_clkgen_tb.log; test $$status -eq 0 && \
	  grep -q '^failures = [0-9]' $(LOGIC_DIR)/fantail_clkgen_tb.log && \
	  grep -q '^unknown_outputs = [0-9]' $(LOGIC_DIR)/fantail_clkgen_tb.log

# drawn OTA core, and the schematic that its layout is compared with
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
OTA_CELLS := fantail_folded fantail_booster_n fantail_booster_p

.PHONY: layout extract ota_schematic

layout: $(BUILD)/layout/fantail_ota.gds

$(BUILD)/layout/fantail_ota.gds: layout/fantail_ota.tcl
	@mkdir -p $(@D)
	rm -f $@
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/fantail_ota.tcl > $(@D)/magic.log 2>&1 || { tail -20 $(@D)/magic.log; exit 1; }
	@test -s $@ || { tail -20 $(@D)/magic.log; exit 1; }

# our own extraction, parallel fingers merged, for the benches
extract: $(BUILD)/layout/fantail_ota_extracted.spice

$(BUILD)/layout/fantail_ota_extracted.spice: $(BUILD)/layout/fantail_ota.gds layout/extract.tcl layout/merge_fingers.py
	rm -f $@ $(@D)/fantail_ota_fingers.spice
	magic -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl > $(@D)/extract.log 2>&1 || { tail -20 $(@D)/extract.log; exit 1; }
	@test -s $(@D)/fantail_ota_fingers.spice || { tail -20 $(@D)/extract.log; exit 1; }
	$(PYTHON) layout/merge_fingers.py $(@D)/fantail_ota_fingers.spice $@

ota_schematic: $(BUILD)/fantail_ota_schematic.spice

# the layout brings its own wiring, so the wire load estimate in fantail_folded is left out
$(BUILD)/fantail_ota_schematic.spice: $(OTA_CELLS:%=$(BUILD)/xschem/%.spice) spice/fantail_ota.spice
	sed '/^XC[0-9]* .*cap_mim_m3_1/d' $(BUILD)/xschem/fantail_folded.spice > $@
	cat $(BUILD)/xschem/fantail_booster_n.spice $(BUILD)/xschem/fantail_booster_p.spice spice/fantail_ota.spice >> $@

# the 64-sample record at tt
sample: all layout extract ota_schematic
	signoff sim signoff/fantail.toml sample --corner tt --samples 0

# every configuration in signoff/; a failing one does not stop the others
test: all layout extract ota_schematic
	$(PYTHON) -m pytest -q tests
	status=0; for config in signoff/*.toml; do \
	  case $$config in *.limits.toml) continue;; esac; \
	  signoff run $$config -j $$(nproc) || status=1; \
	done; exit $$status

# outside CI: the crossings of the specification's ranges, and the longer sweeps
crossings: all layout extract ota_schematic
	$(PYTHON) sweeps/crossings.py 4

sweeps: all layout extract ota_schematic
	$(PYTHON) sweeps/sweeps.py 4

# outside CI: the system model at tt against input frequency and level
MODEL_RUN := signoff sim signoff/fantail.toml model --corner tt --out $(BUILD)/model_sweep

model_sweep: all layout extract ota_schematic
	$(MODEL_RUN)
	$(PYTHON) -m fantail.model sweep $(BUILD)/model_sweep/spec/model/tt doc/model_sweep.md "$(MODEL_RUN)"

clean:
	rm -rf $(BUILD)
