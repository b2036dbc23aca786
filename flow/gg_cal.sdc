# CLOCK
# 32.768 kHz from the chip's crystal oscillator
set period 30517.578
create_clock -name clk -period $period [get_ports clk]

# DERATE
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay

# DRIVERS AND LOADS
# cmp_q is a NAND gate of the comparator's SR latch, so the smallest NAND stands in for it. The code pins
# drive the DAC's switch gates, about 31 fF each: 64 on code[0], halving to one on code[6].
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {clk rst_n en}]
set_driving_cell -lib_cell sky130_fd_sc_hd__nand2_1 -pin Y [get_ports cmp_q]
set index 0
foreach load {2.0 1.0 0.5 0.25 0.13 0.07 0.04} {
    set_load $load [get_ports "code\[$index\]"]
    incr index
}
set_load 0.1 [get_ports cmp_clk]
set_load 0.02 [get_ports {done cal_err}]

# COMPARATOR
# cmp_clk rises after the falling edge and Q cannot move before it. The StrongARM's tail runs at a few uA,
# so Q gets 5 us of the half period to settle before the rising edge samples it.
set_input_delay -clock clk -clock_fall -max 5000 [get_ports cmp_q]
set_input_delay -clock clk -clock_fall -min 0 [get_ports cmp_q]

# cmp_clk's rise comes from the falling edge and must reach the comparator within 1 us of it; its fall,
# from phase on the rising edge, then has half a period.
set_output_delay -clock clk -max [expr {$period / 2 - 1000}] [get_ports cmp_clk]
set_output_delay -clock clk -min 0 [get_ports cmp_clk]

# DAC AND FLAGS
# A new code must reach the switches within 1 us of the rising edge, a small part of the 45.8 us the
# amplifier has to settle before the strobe. The flags are read on the chip's next rising edge.
set_output_delay -clock clk -max [expr {$period - 1000}] [get_ports code*]
set_output_delay -clock clk -min 0 [get_ports code*]
set_output_delay -clock clk -max [expr {$period / 2}] [get_ports {done cal_err}]
set_output_delay -clock clk -min 0 [get_ports {done cal_err}]

# RESET
# rst_n and en are asynchronous and only clear the two-stage synchroniser, whose output releases the rest.
set_false_path -from [get_ports {rst_n en}]
