# Burst-mode photodiode TIA

PYTHON ?= python3
CORNER ?= tt
BENCH ?= ac
CONFIGS := $(wildcard signoff/*.toml)
CONFIGS := $(filter-out %.limits.toml,$(CONFIGS))
EYE_MODELS := build/signoff/tia.sim.model/spec/model

.PHONY: setup sim test signoff signoff-configs check prbs eye layout extracted layout-png plots clean

setup:
	$(PYTHON) -m pip install --quiet --no-cache-dir -r requirements.txt

sim: extracted logic
	signoff sim signoff/tia.toml $(BENCH) --corner $(CORNER)

test:
	$(PYTHON) -m pytest -q -p no:cacheprovider

# Every configuration, whole, all at once: tia.toml takes most of the time
# and the block configurations fill the cores it leaves idle. Only SIGNOFF
# PASS is signed off; OPEN means that all that failed stands in
# signoff/pending.
signoff: extracted logic
	@$(MAKE) -s signoff-configs

signoff-configs:
	@mkdir -p build
	@for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		( signoff run $$config > $$log 2>&1; echo $$? > $$log.status ) & \
	done; wait; \
	failed=0; \
	for config in $(CONFIGS); do \
		log=build/$$(basename $$config .toml).signoff.log; \
		echo "== signoff run $$config"; cat $$log; \
		verdict=$$(tail -n 1 $$log); \
		case "$$verdict" in \
		"SIGNOFF PASS"*|"SIGNOFF OPEN"*) ;; \
		*) echo "$$config ended '$$verdict' (exit $$(cat $$log.status))"; failed=1 ;; \
		esac; \
	done; \
	echo "== open items (signoff/pending)"; cat signoff/pending; \
	exit $$failed

# The measurement tests run beside the sign-off, and both must pass.
check: extracted logic
	@mkdir -p build
	@$(MAKE) -s test > build/test.log 2>&1 & tests=$$!; \
	$(MAKE) -s signoff-configs; signoff_status=$$?; \
	wait $$tests; test_status=$$?; \
	echo "== pytest"; cat build/test.log; \
	[ $$test_status -eq 0 ] || echo "the measurement tests failed"; \
	[ $$test_status -eq 0 ] && [ $$signoff_status -eq 0 ]

prbs:
	$(PYTHON) -m tia.prbs > benches/prbs7.inc
	$(PYTHON) -m tia.prbs --start 1e-09 > benches/steps/prbs7.inc

# PRBS15 eye of the model at every corner and range, kept in runs/eye.csv.
# Too long for CI. The recorder runs even when the model bench fails, so the
# corners that have no model are still written down as failed lines.
eye: extracted logic
	@echo "== signoff sim signoff/tia.toml model"
	@signoff sim signoff/tia.toml model; bench=$$?; \
	echo "== eye record"; \
	$(PYTHON) -m tia.eye_record --models $(EYE_MODELS) --output runs/eye.csv; record=$$?; \
	[ $$bench -eq 0 ] || echo "the model bench ended with exit $$bench"; \
	[ $$bench -eq 0 ] && [ $$record -eq 0 ]

# Every drawn block, rebuilt from its script in layout/ on every call;
# layout/sky130_draw.py is the helper module that the scripts share. The
# macro (layout/tia.py) places the leaves and the controller's routed layout,
# so it comes last, after the flow whenever the controller's sources changed.
LEAF_SCRIPTS := layout/tia_amp.py layout/tia_buffer.py layout/tia_bias.py layout/tia_clamp.py layout/tia_range_detect.py
FLOW_RESULTS := build/flow/results/sky130hd/tia_range_ctrl/base
FLOW_SOURCES := logic/tia_range_ctrl.sv $(wildcard flow/*)

layout: $(FLOW_RESULTS)/6_final.def
	@for script in $(LEAF_SCRIPTS); do $(PYTHON) $$script || exit 1; done
	$(PYTHON) layout/tia.py

$(FLOW_RESULTS)/6_final.def: $(FLOW_SOURCES)
	$(PYTHON) -m tia.flow

# The drawn leaves and the macro as signoff/tia.toml simulates them: Magic's
# extraction of each (signoff extract on the block's own configuration, the
# macro's on tia_top.toml) with its parallel fingers merged,
# build/extracted/CELL.merged.spice, and the macro's wiring between leaves as
# loads for the benches that keep the leaves (build/extracted/macro_loads.inc).
DRAWN := tia_amp tia_buffer tia_bias tia_clamp tia_range_detect

extracted: layout
	@for cell in $(DRAWN) tia; do \
		config=signoff/$$cell.toml; [ $$cell = tia ] && config=signoff/tia_top.toml; \
		signoff extract $$config $$cell > build/extracted.$$cell.log 2>&1 \
			|| { cat build/extracted.$$cell.log; exit 1; }; \
		[ -f build/extracted/$$cell.spice ] || { echo "signoff extract wrote no build/extracted/$$cell.spice"; exit 1; }; \
		$(PYTHON) -m tia.merge_fingers build/extracted/$$cell.spice build/extracted/$$cell.merged.spice || exit 1; \
	done
	$(PYTHON) -m tia.wiring --macro build/extracted/tia.spice --loads build/extracted/macro_loads.inc

layout-png:
	@for script in $(LEAF_SCRIPTS) layout/tia.py; do \
		$(PYTHON) $$script --png doc/$$(basename $$script .py)_layout.png || exit 1; done

# Datasheet plots from the last whole run (make signoff), named on every plot
# by RUN_NAME. RUN_DIR can point at another run's spec folder.
RUN_DIR ?= build/signoff/tia/spec
RUN_NAME ?= signoff run signoff/tia.toml
EYE_MODEL ?= build/signoff/tia.sim.model/spec/model/tt/model_high.json
EYE_RUN ?= make eye
plots:
	$(PYTHON) doc/plots.py --dir $(RUN_DIR) --run "$(RUN_NAME)" --eye $(EYE_MODEL) --eye-run "$(EYE_RUN)"

clean:
	rm -rf build

# Range controller
# logic builds the d_cosim view that the transistor benches load, with
# Verilator through ngspice's vlnggen script, because the Icarus view of
# d_cosim loads only once in an ngspice run and every bench runs several
# analyses. vlnggen names its output after a .v file and gives an .sv source
# the bare name .so, which is renamed here. logic-test builds and runs the
# controller's testbench in Icarus in $SIGNOFF_DIR (build/logic when unset)
# and fails when either step fails or no failures line is printed.
VLNGGEN := $(dir $(shell command -v ngspice))../share/ngspice/scripts/vlnggen
.PHONY: logic logic-test flow ctrl-netlist

logic:
	@rm -rf build/logic/cosim && mkdir -p build/logic/cosim
	cd build/logic/cosim && ngspice -b $(VLNGGEN) $(CURDIR)/logic/tia_range_ctrl_cosim.sv $(CURDIR)/logic/tia_range_ctrl.sv > vlnggen.log 2>&1 \
		|| { cat vlnggen.log; exit 1; }
	@[ -f build/logic/cosim/.so ] || { cat build/logic/cosim/vlnggen.log; echo "vlnggen built no library"; exit 1; }
	mv build/logic/cosim/.so build/logic/tia_range_ctrl.so

logic-test:
	@dir="$${SIGNOFF_DIR:-build/logic}"; \
	mkdir -p "$$dir" || exit 1; \
	iverilog -g2012 -o "$$dir/tia_range_ctrl_tb.vvp" logic/tia_range_ctrl_tb.sv logic/tia_range_ctrl.sv || exit 1; \
	vvp -n "$$dir/tia_range_ctrl_tb.vvp" > "$$dir/tia_range_ctrl_tb.log" 2>&1; status=$$?; \
	cat "$$dir/tia_range_ctrl_tb.log"; \
	if [ $$status -ne 0 ]; then echo "tia_range_ctrl_tb ended with exit $$status"; exit 1; fi; \
	if [ "$$(grep -Ec '^failures = [0-9]+$$' "$$dir/tia_range_ctrl_tb.log")" != 1 ]; then \
		echo "tia_range_ctrl_tb printed no single failures line"; exit 1; fi
# flow takes the controller through OpenROAD-flow-scripts into build/flow
# and prints its timing, checks, area and power (tia/flow.py). ctrl-netlist
# does the same and writes the routed netlist as SPICE into
# cells/tia_range_ctrl.spice, the controller's schematic, which is committed.
flow:
	$(PYTHON) -m tia.flow

ctrl-netlist:
	$(PYTHON) -m tia.flow --netlist cells/tia_range_ctrl.spice

# End of range controller
