BUILD := build
SIGNOFF_CONFIG := signoff/gimgauge.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds layouts layout test unit fill antenna crossings plots datasheet clean

# MAIN JOB
# The whole macro at tt: calibration, then the 1 kHz tone. Its benches simulate the drawn blocks'
# extractions, so every layout is drawn first.
all: rtl layouts
	signoff sim $(SIGNOFF_CONFIG) tone --corner tt

# RTL
# d_cosim loads the compiled design through ivlng.
rtl: $(BUILD)/gg_cal.vvp

$(BUILD)/gg_cal.vvp: rtl/gg_cal.sv
	mkdir -p $(BUILD)
	iverilog -g2012 -Wall -o $@ $<

# LAYOUT
# The drawn core, and its picture for the datasheet
PYTHON_EXE ?= python3
MAGIC := magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

# The leaves first; the macro's top reads their GDS.
LEAF_SCRIPTS := $(filter-out layout/gg_analog.tcl,$(wildcard layout/gg_*.tcl))
LAYOUT_SCRIPTS := $(LEAF_SCRIPTS) $(wildcard layout/gg_analog.tcl)
LAYOUT_CELLS := $(patsubst layout/%.tcl,%,$(LAYOUT_SCRIPTS))

# Magic exits 0 after an uncaught Tcl error, so each script's GDS is removed first and must be there after,
# and its log must end in the script's last step. CELLS= draws some of them alone, in this order (a planted
# layout fault redraws only its block).
CELLS ?= $(LAYOUT_CELLS)

gds:
	mkdir -p $(BUILD)/layout
	for cell in $(CELLS); do \
	  log=$(BUILD)/layout/$$cell.log; \
	  rm -f $(BUILD)/layout/$$cell.gds; \
	  $(MAGIC) layout/$$cell.tcl < /dev/null > $$log 2>&1 || { cat $$log; exit 1; }; \
	  grep -q "^layout $$cell finished" $$log || { cat $$log; echo "layout/$$cell.tcl stopped before its end (log $$log)"; exit 1; }; \
	  test -s $(BUILD)/layout/$$cell.gds || { echo "layout/$$cell.tcl wrote no $(BUILD)/layout/$$cell.gds"; exit 1; }; \
	  grep -E "^(magic drc|size|cover|fill blockage|mirror loads)" $$log | sed "s|^|$$cell: |"; \
	done

# Each GDS is remade only when its script, the shared files or (for the macro) a leaf's GDS changed, so that
# make test after make draws nothing again; gds draws every one, or CELLS, whatever their age.
LEAF_GDS := $(patsubst %,$(BUILD)/layout/%.gds,$(filter-out gg_analog,$(LAYOUT_CELLS)))
MACRO_GDS := $(BUILD)/layout/gg_analog.gds

layouts: $(MACRO_GDS)

$(BUILD)/layout/%.gds: layout/%.tcl layout/primitives.tcl layout/rows.tcl
	$(MAKE) --no-print-directory gds CELLS=$*

$(MACRO_GDS): $(LEAF_GDS)

layout: gds
	for cell in $(LAYOUT_CELLS); do $(PYTHON_EXE) layout/png.py $(BUILD)/layout/$$cell.gds doc/$${cell}_layout.png || exit 1; done

# TESTS
# The project's own measurements first, then a sign-off run of every configuration and the open items
unit: rtl
	tclsh tests/tone_figures.test.tcl
	ngspice -b tests/cal_figures.test.sp
	ngspice -b tests/enable_figures.test.sp
	ngspice -b tests/tap_drift_figures.test.sp
	tclsh tests/bench_figures.test.tcl
	tclsh tests/datasheet.test.tcl
	tclsh tests/logic_bench.test.tcl
	tclsh tests/flow_figures.test.tcl
	tclsh tests/model_figures.test.tcl
	tclsh tests/antenna_figures.test.tcl

# Each configuration has its own log in build/test/. The macro's runs with all the cores that the process
# may use (signoff counts them by its affinity) less one, at least one; the blocks' run one after another,
# each with one core, beside it, so that no more runs than cores share the machine (seven block runs on top
# of the macro's, side by side, put 154 CPU-minutes on the whole .ci/run); Magic's antenna check of the
# macro runs beside them. Each log's verdict is printed, a failed run's whole log too, and any failure fails
# the target.
TEST_LOGS := $(BUILD)/test

test: unit layouts fill
	rm -rf $(TEST_LOGS); mkdir -p $(TEST_LOGS); \
	( ( $(ANTENNA_CHECK) ) > $(TEST_LOGS)/antenna.log 2>&1; echo $$? > $(TEST_LOGS)/antenna.status ) & \
	cores=$$(nproc); main=$$((cores > 1 ? cores - 1 : 1)); \
	echo "signoff run $(SIGNOFF_CONFIG) -j $$main > $(TEST_LOGS)/$$(basename $(SIGNOFF_CONFIG) .toml).log"; \
	( signoff run $(SIGNOFF_CONFIG) -j $$main > $(TEST_LOGS)/$$(basename $(SIGNOFF_CONFIG) .toml).log 2>&1; \
	  echo $$? > $(TEST_LOGS)/$$(basename $(SIGNOFF_CONFIG) .toml).status ) & \
	( for config in $(filter-out $(SIGNOFF_CONFIG),$(SIGNOFF_CONFIGS)); do \
	    name=$$(basename $$config .toml); \
	    echo "signoff run $$config -j 1 > $(TEST_LOGS)/$$name.log"; \
	    signoff run $$config -j 1 > $(TEST_LOGS)/$$name.log 2>&1; echo $$? > $(TEST_LOGS)/$$name.status; \
	  done ) & \
	wait; status=0; \
	for config in $(SIGNOFF_CONFIGS); do \
	  name=$$(basename $$config .toml); \
	  code=$$(cat $(TEST_LOGS)/$$name.status 2>/dev/null || echo missing); \
	  if [ "$$code" != 0 ]; then status=1; echo "--- $$config: FAILED (exit $$code), its log ---"; cat $(TEST_LOGS)/$$name.log; fi; \
	  echo "--- $$config: $$(tail -n 1 $(TEST_LOGS)/$$name.log) (exit $$code; log $(TEST_LOGS)/$$name.log)"; \
	done; \
	code=$$(cat $(TEST_LOGS)/antenna.status 2>/dev/null || echo missing); \
	if [ "$$code" != 0 ]; then status=1; echo "--- make antenna: FAILED (exit $$code), its log ---"; cat $(TEST_LOGS)/antenna.log; fi; \
	echo "--- make antenna (exit $$code; log $(TEST_LOGS)/antenna.log):"; tail -n 6 $(TEST_LOGS)/antenna.log; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# FILL BLOCKAGE
# The macro's release GDS for the chip: the signed-off GDS with the leaves' fill blockage drawn in
fill: layouts
	$(PYTHON_EXE) layout/fill.py $(BUILD)/layout/gg_analog.gds $(BUILD)/release/gg_analog.gds

# ANTENNA
# signoff runs no antenna rules on analog cells, so Magic checks the macro against the kit's ratios.
ANTENNA_CHECK = mkdir -p $(BUILD)/antenna && \
	$(MAGIC) scripts/antenna.tcl < /dev/null > $(BUILD)/antenna/magic.log 2>&1 && \
	tclsh scripts/antenna_figures.tcl $(BUILD)/antenna/magic.log

antenna: layouts
	$(ANTENNA_CHECK)

# CROSSINGS
# Each block's shortest bench where no locked corner looks, outside CI; writes crossings/table.md
crossings: rtl
	tclsh crossings/crossings.tcl

# DATASHEET
# Curves from the benches at tt, outside CI; needs gnuplot (Debian's gnuplot-nox). The histogram comes
# from make cal-sweep and the target fails while it is missing; HISTOGRAM= draws the other curves alone.
PLOT_RUN := $(BUILD)/plots/run
HISTOGRAM := doc/cal_sweep_histogram.txt

plots: rtl layouts
	signoff sim $(SIGNOFF_CONFIG) cal ac noise --corner tt --samples 0 -j 2 --out $(PLOT_RUN)
	tclsh scripts/plots.tcl $(PLOT_RUN) --output-dir doc $(if $(HISTOGRAM),--histogram $(HISTOGRAM))

# From the last whole sign-off runs of both configurations and the model's sweep
datasheet:
	tclsh scripts/datasheet.tcl --output doc/datasheet.md

# CALIBRATION LOGIC
# The logic bench and reset test in Icarus; the logic through the stock OpenROAD flow into build/flow
.PHONY: logic flow

logic:
	sh benches/logic/run.sh

flow:
	sh flow/run.sh $(BUILD)/flow

# REAL-NUMBER MODEL
# The model bench at tt: block runs, the model's calibration and the transistors', codes compared
.PHONY: model cal-sweep
model: rtl layouts
	signoff sim $(SIGNOFF_CONFIG) model --corner tt

# The model over offset and bridge draws at every corner, outside CI; writes doc/cal_sweep.md
CAL_SWEEP_DRAWS ?= 1000
CAL_SWEEP_SAMPLES ?= 10
CAL_SWEEP_JOBS ?= 2
cal-sweep: rtl layouts
	tclsh scripts/cal_sweep.tcl $(CAL_SWEEP_DRAWS) $(CAL_SWEEP_SAMPLES) $(CAL_SWEEP_JOBS)

clean:
	rm -rf $(BUILD)
