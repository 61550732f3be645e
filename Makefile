PDK_ROOT ?= /opt/pdk
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
TESTER := tester/fgmt_calc.sv tester/mudth_tester.sv
TESTER_VVP := $(BUILD)/tester/mudth_tester.vvp

.PHONY: all netlist schematics tester probe stress run test test-python test-tester check signoff blocks clean

all: netlist tester probe stress

stress: $(BUILD)/stress_devices.txt $(BUILD)/stress_save.inc

$(BUILD)/stress_devices.txt $(BUILD)/stress_save.inc &: scripts/device_stress.py spice/mudth.spice benches/stress.sp $(NETLISTS)
	python3 scripts/device_stress.py list --top spice/mudth.spice --cells $(BUILD)/xschem --bench benches/stress.sp \
	  --out $(BUILD)/stress_devices.txt --save $(BUILD)/stress_save.inc

probe: $(BUILD)/caparray_probe.inc $(BUILD)/caparray_probe_core.inc $(BUILD)/caparray_scale_cs_p.inc

$(BUILD)/caparray_scale_cs_p.inc: scripts/caparray_probe.py scripts/caparray_sizes.py
	@mkdir -p $(BUILD)
	python3 scripts/caparray_probe.py --path xdut.xcore.xcap --scale-cs-p $@

$(BUILD)/caparray_probe.inc: scripts/caparray_probe.py scripts/caparray_sizes.py
	@mkdir -p $(BUILD)
	python3 scripts/caparray_probe.py --path xdut.xcore.xcap $@

# benches that reach the summing nodes instantiate mudth_core directly
$(BUILD)/caparray_probe_core.inc: scripts/caparray_probe.py scripts/caparray_sizes.py
	@mkdir -p $(BUILD)
	python3 scripts/caparray_probe.py --path xdut.xcap $@

tester: $(TESTER_VVP)

$(TESTER_VVP): $(TESTER)
	@mkdir -p $(BUILD)/tester
	iverilog -g2012 -Wall -o $@ $(TESTER)

netlist: $(NETLISTS)

# xschem needs a .xschem folder in HOME, and CI runs with an empty HOME
$(BUILD)/xschem/%.spice: xschem/%.sch
	@mkdir -p $(XSCHEM_HOME)/.xschem $(BUILD)/xschem
	HOME=$(XSCHEM_HOME) xschem -n -s -q -x --rcfile $(XSCHEMRC) \
	  --tcl 'set undo_type memory; set top_is_subckt 1' \
	  -o $(abspath $(BUILD))/xschem -N $*.spice $< >/dev/null
	@grep -q '^\.subckt $* ' $@ || { echo "netlist of $* has no .subckt"; rm -f $@; exit 1; }

# the capacitor array is the only schematic typed out by a script
schematics:
	python3 scripts/caparray_sizes.py --schematic xschem/th_caparray.sch

run: all
	signoff sim signoff/mudth.toml func --corner $(CORNER)

test: test-python test-tester

test-python: tester
	python3 -m pytest -q tests

test-tester:
	@mkdir -p $(BUILD)/tester
	iverilog -g2012 -Wall -o $(BUILD)/tester/fgmt_tb.vvp $(TESTER) tester/tests/fgmt_plant.sv tester/tests/fgmt_tb.sv
	vvp -n $(BUILD)/tester/fgmt_tb.vvp

signoff: all
	@for config in $(CONFIGS); do signoff run $$config || exit 1; done

check: test signoff

clean:
	rm -rf $(BUILD)

# block budgets of the plan, outside the sign-off run; figures go to build/blocks/
BLOCK_BENCHES := bootsw_ron bootsw_hd3 bootsw_stress switches_ron switches_leak clkgen_timing \
  clkgen_modes ota_loop ota_gain ota_follower ota_cmdm cmfb_hold caparray_lsb

blocks: all
	@mkdir -p $(BUILD)/blocks
	@for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks/blocks.toml $$bench | tee $(BUILD)/blocks/$$bench.txt; done
