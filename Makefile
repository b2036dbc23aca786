BUILD := build
SIGNOFF_CONFIG := signoff/gimgauge.toml
SIGNOFF_CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all rtl gds layout test unit crossings clean

# MAIN JOB
# The whole macro at tt: calibration, then the 1 kHz tone
all: rtl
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

gds:
	$(MAGIC) layout/gg_dda.tcl < /dev/null

layout: gds
	$(PYTHON_EXE) layout/png.py $(BUILD)/layout/gg_dda.gds doc/gg_dda_layout.png

# TESTS
# The project's own measurements first, then a sign-off run of every configuration and the open items
unit: rtl
	tclsh tests/tone_figures.test.tcl
	ngspice -b tests/cal_figures.test.sp
	tclsh tests/bench_figures.test.tcl
	tclsh tests/model_figures.test.tcl

test: unit gds
	status=0; \
	for config in $(SIGNOFF_CONFIGS); do signoff run $$config || status=1; done; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# CROSSINGS
# Each block's shortest bench where no locked corner looks, outside CI; writes crossings/table.md
crossings: rtl
	tclsh crossings/crossings.tcl

# REAL-NUMBER MODEL
# The model bench at tt: block runs, the model's calibration and the transistors', codes compared
.PHONY: model cal-sweep
model: rtl gds
	signoff sim $(SIGNOFF_CONFIG) model --corner tt

# The model over offset and bridge draws at every corner, outside CI; writes doc/cal_sweep.md
CAL_SWEEP_DRAWS ?= 1000
CAL_SWEEP_SAMPLES ?= 10
cal-sweep: rtl gds
	tclsh scripts/cal_sweep.tcl $(CAL_SWEEP_DRAWS) $(CAL_SWEEP_SAMPLES) 2

clean:
	rm -rf $(BUILD)
