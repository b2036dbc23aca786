BUILD := build
SIGNOFF_CONFIG := signoff/gimgauge.toml

.PHONY: all rtl test unit crossings clean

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

# TESTS
# The project's own measurements first, then the sign-off run and the open items
unit: rtl
	tclsh tests/tone_figures.test.tcl
	ngspice -b tests/cal_figures.test.sp
	tclsh tests/bench_figures.test.tcl

test: unit
	signoff run $(SIGNOFF_CONFIG); status=$$?; \
	echo "--- signoff/pending ---"; cat signoff/pending; exit $$status

# CROSSINGS
# Each block's shortest bench where no locked corner looks, outside CI; writes crossings/table.md
crossings: rtl
	tclsh crossings/crossings.tcl

clean:
	rm -rf $(BUILD)
