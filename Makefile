PDK_ROOT ?= /opt/pdk
PYTHON_EXE ?= python3
XSCHEMRC := $(PDK_ROOT)/sky130A/libs.tech/xschem/xschemrc
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc
BUILD := build
XSCHEM_HOME := $(abspath $(BUILD))/xschem_home
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
CORNER ?= tt
DRAWN := th_bootsw th_caparray
EXTRACTED := $(DRAWN:%=$(BUILD)/extracted/%.spice)

CELLS := $(basename $(notdir $(wildcard xschem/*.sch)))
NETLISTS := $(CELLS:%=$(BUILD)/xschem/%.spice)
TESTER := tester/fgmt_calc.sv tester/mudth_tester.sv
TESTER_VVP := $(BUILD)/tester/mudth_tester.vvp
LAYOUTS := $(DRAWN:%=$(BUILD)/layout/%.gds)
comma := ,

.PHONY: all netlist schematics layout layout-png tester probe stress run test test-python test-tester tester-reset check \
  signoff blocks crossings clean model-selfcheck model-params model-records plots func-draws

all: netlist layout tester probe stress

stress: $(BUILD)/stress_devices.txt $(BUILD)/stress_save.inc

$(BUILD)/stress_devices.txt $(BUILD)/stress_save.inc &: scripts/device_stress.py spice/mudth.spice benches/stress.sp \
  $(NETLISTS) $(EXTRACTED)
	python3 scripts/device_stress.py list --top spice/mudth.spice --cells $(BUILD)/xschem \
	  $(EXTRACTED:%=--extracted %) --bench benches/stress.sp \
	  --out $(BUILD)/stress_devices.txt --save $(BUILD)/stress_save.inc

probe: $(BUILD)/caparray_probe.inc $(BUILD)/caparray_probe_core.inc $(BUILD)/caparray_scale_cs_p.inc

# the benches simulate the extracted array, so the probes name its devices
CAPARRAY_NETLIST := $(BUILD)/extracted/th_caparray.spice
PROBE_NEEDS := scripts/caparray_probe.py scripts/caparray_sizes.py $(CAPARRAY_NETLIST)

$(BUILD)/caparray_scale_cs_p.inc: $(PROBE_NEEDS)
	python3 scripts/caparray_probe.py --netlist $(CAPARRAY_NETLIST) --path xdut.xcore.xcap --scale-cs-p $@

$(BUILD)/caparray_probe.inc: $(PROBE_NEEDS)
	python3 scripts/caparray_probe.py --netlist $(CAPARRAY_NETLIST) --path xdut.xcore.xcap $@

# benches that reach the summing nodes instantiate mudth_core directly
$(BUILD)/caparray_probe_core.inc: $(PROBE_NEEDS)
	python3 scripts/caparray_probe.py --netlist $(CAPARRAY_NETLIST) --path xdut.xcap $@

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

layout: $(LAYOUTS) $(EXTRACTED)

# the netlist that signoff simulates for a drawn cell, for the probes and the stress list
$(BUILD)/extracted/%.spice: $(BUILD)/layout/%.gds $(BUILD)/xschem/%.spice signoff/%.toml
	signoff extract signoff/$*.toml $*

# magic writes into its working folder, and after an error it waits at its prompt unless stdin is closed
$(BUILD)/layout/%.gds: layout/%.tcl
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	cd $(BUILD)/layout && magic -dnull -noconsole -rcfile $(MAGICRC) $(abspath $<) </dev/null >$*.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see $(BUILD)/layout/$*.log"; exit 1; }

# the array script reads its sizes from scripts/caparray_sizes.py, so it runs from the root
$(BUILD)/layout/th_caparray.gds: layout/th_caparray.tcl scripts/caparray_sizes.py
	@mkdir -p $(BUILD)/layout
	@rm -f $@
	LAYOUT_OUT=$(BUILD)/layout magic -dnull -noconsole -rcfile $(MAGICRC) $< </dev/null >$(BUILD)/layout/th_caparray.log 2>&1
	@test -s $@ || { echo "magic wrote no $@, see $(BUILD)/layout/th_caparray.log"; exit 1; }

# the pictures in the documents, outside the CI run
layout-png: $(DRAWN:%=doc/%_layout.png)

doc/%_layout.png: $(BUILD)/layout/%.gds scripts/layout_png.py
	$(PYTHON_EXE) scripts/layout_png.py $< $@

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

tester-reset:
	@mkdir -p $(BUILD)/tester
	iverilog -g2012 -Wall -o $(BUILD)/tester/reset_tb.vvp $(TESTER) tester/tests/fgmt_plant.sv tester/tests/reset_tb.sv
	vvp -n $(BUILD)/tester/reset_tb.vvp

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

# each block's shortest bench at the crossing corners, and the trim at ff with 1.62 V, outside CI
CROSSING_CORNERS := ss_cold,ss_cold_1v98,ff_hot_1v62,tt_res_high_cap_low,tt_res_low_cap_high
CROSSING_BENCHES := bootsw_ron switches_ron caparray_lsb clkgen_timing clkgen_modes ota_loop ota_follower \
  ota_cmdm cmfb_hold

crossings: all
	@mkdir -p $(BUILD)/crossings
	@for bench in $(CROSSING_BENCHES); do \
	  signoff sim benches/crossings.toml $$bench --corner $(CROSSING_CORNERS) -j 3 \
	    > $(BUILD)/crossings/$$bench.txt || exit 1; cat $(BUILD)/crossings/$$bench.txt; done
	signoff sim signoff/mudth.toml trim --corner ff_hot --at vdd=1.62 --samples 2 --seed 1 -j 2 \
	  > $(BUILD)/crossings/trim_ff_hot_1v62.txt
	@cat $(BUILD)/crossings/trim_ff_hot_1v62.txt

# offset, gain error, aperture delay and what is left of the held error, over mismatch draws, outside CI
FUNC_DRAWS_DIR := $(BUILD)/func_draws
FUNC_DRAWS_CORNERS := tt ss_hot
FUNC_DRAWS_SAMPLES := 5
FUNC_DRAWS_SEED := 1
FUNC_RUNS := $(BUILD)/signoff/mudth.sim.func/spec/func

# signoff names a draw's folder CORNER_sample_N, with N = 10000 * seed + draw, and runs the nominal
# draw in CORNER beside them. The folder is removed first, so that a record left from an earlier run
# is never fitted, and each record is copied out because later runs reuse the folder.
func-draws: all
	@mkdir -p $(FUNC_DRAWS_DIR)
	@for corner in $(FUNC_DRAWS_CORNERS); do \
	  echo "== $$corner, $(FUNC_DRAWS_SAMPLES) draws, seed $(FUNC_DRAWS_SEED)"; \
	  rm -rf $(FUNC_RUNS); \
	  signoff sim signoff/mudth.toml func --corner $$corner --samples $(FUNC_DRAWS_SAMPLES) \
	    --seed $(FUNC_DRAWS_SEED) -j 2 || exit 1; \
	  test $$(ls -d $(FUNC_RUNS)/$${corner}_sample_* | wc -l) -eq $(FUNC_DRAWS_SAMPLES) || \
	    { echo "expected $(FUNC_DRAWS_SAMPLES) draws in $(FUNC_RUNS)"; exit 1; }; \
	  for run in $(FUNC_RUNS)/$$corner $(FUNC_RUNS)/$${corner}_sample_*; do \
	    name=$$(basename $$run); \
	    echo "-- $$name"; \
	    cp $$run/held_samples.txt $(FUNC_DRAWS_DIR)/$$name.txt || exit 1; \
	    grep '^max_error_mv = ' $$run/run.log || { echo "no max_error_mv in $$run/run.log"; exit 1; }; \
	    python3 scripts/func_fit.py $(FUNC_DRAWS_DIR)/$$name.txt || exit 1; \
	  done; \
	done > $(FUNC_DRAWS_DIR)/record.txt 2>&1 || { cat $(FUNC_DRAWS_DIR)/record.txt; exit 1; }
	@cat $(FUNC_DRAWS_DIR)/record.txt

# real-number model: the tester's self-check on a typical part, and the records too long for CI
MODEL_PART := model/mudth_model.sv model/model_part.sv model/sample_clock.sv
MODEL := tester/fgmt_calc.sv tester/mudth_tester.sv $(MODEL_PART) model/model_rig.sv
MODEL_DIR := $(BUILD)/model
MODEL_CORNERS := tt ss_cold ss_hot ff_hot
MODEL_RUNS := $(BUILD)/signoff/mudth.sim.model_trim/spec/model_trim

model-selfcheck:
	@mkdir -p $(MODEL_DIR)
	@iverilog -g2012 -o $(MODEL_DIR)/selfcheck.vvp $(MODEL) model/selfcheck_tb.sv
	@vvp -n $(MODEL_DIR)/selfcheck.vvp +model_params=tests/cases/model_params_typical.txt

# the block simulations of the model bench at every corner, kept for the records
model-params: all
	@mkdir -p $(MODEL_DIR)
	signoff sim signoff/mudth.toml model_trim --corner $(subst $(eval) ,$(comma),$(MODEL_CORNERS)) -j 3 \
	  > $(MODEL_DIR)/model_trim.txt || { cat $(MODEL_DIR)/model_trim.txt; exit 1; }
	@cat $(MODEL_DIR)/model_trim.txt
	@for corner in $(MODEL_CORNERS); do mkdir -p $(MODEL_DIR)/$$corner; \
	  cp $(MODEL_RUNS)/$$corner/model_params.txt $(MODEL_DIR)/$$corner/model_params.txt || exit 1; done

model-records: model-params
	@for corner in $(MODEL_CORNERS); do \
	  echo "== $$corner"; \
	  case $$corner in tt) cap=typical;; ff_hot) cap=low;; *) cap=high;; esac; \
	  python3 scripts/model_draws.py --params $(MODEL_DIR)/$$corner/model_params.txt \
	    --cap $$cap --draws 1000 --seed 1 --jobs 3 --out $(MODEL_DIR)/$$corner/draws || exit 1; \
	  mkdir -p $(MODEL_DIR)/$$corner/sfdr; \
	  iverilog -g2012 -o $(MODEL_DIR)/$$corner/sfdr/sfdr.vvp $(MODEL_PART) model/sfdr_tb.sv || exit 1; \
	  vvp -n $(MODEL_DIR)/$$corner/sfdr/sfdr.vvp +model_params=$(MODEL_DIR)/$$corner/model_params.txt \
	    +samples=$(MODEL_DIR)/$$corner/sfdr/held.txt +transfer=$(MODEL_DIR)/$$corner/sfdr/transfer.txt >/dev/null || exit 1; \
	  python3 scripts/sfdr.py $(MODEL_DIR)/$$corner/sfdr/held.txt --count 4096 --bin 1967 || exit 1; \
	  python3 scripts/model_sweeps.py --params $(MODEL_DIR)/$$corner/model_params.txt --jobs 3 \
	    --out $(MODEL_DIR)/$$corner/sweeps || exit 1; \
	done > $(MODEL_DIR)/records.txt 2>&1 || { cat $(MODEL_DIR)/records.txt; exit 1; }
	@cat $(MODEL_DIR)/records.txt

plots:
	python3 scripts/datasheet_plots.py --records $(MODEL_DIR) --out doc
