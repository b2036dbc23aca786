* SUPPLY
* The crossing of 1.1 V is computed from the ramp, because at a 1.1 V corner it is the ramp's end.
.param t_ramp = 100u
.param t_cross = {t_ramp*1.1/vdd}
.param t_release = {t_cross + 100u}
.csparam ramp_time = {t_ramp}
.param clock_period = {1/32768}
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})

* BRIDGE
* Arms 1 kOhm (1 +- 2 strain), gauge factor 2
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_low inp 0 r = {1k*(1 + arm_mismatch)*(1 + 2*v(strain))}
rinp_high exc inp r = {1k*(1 - arm_mismatch)*(1 - 2*v(strain))}
rinn_low inn 0 r = {1k*(1 - arm_mismatch)*(1 - 2*v(strain))}
rinn_high exc inn r = {1k*(1 + arm_mismatch)*(1 + 2*v(strain))}

* CLOCK AND RESET
vclock clock_source 0 pulse(0 {vdd} 0 10n 10n {clock_period/2 - 10n} {clock_period})
rclock clock_source clk 1k
cclock clk 0 5f
vreset reset_source 0 pwl(0 0 {t_release} 0 {t_release + 10n} {vdd})
rreset reset_source rst_n 1k
creset rst_n 0 5f

* CALIBRATION LOGIC
* The input bridge has one threshold at mid-supply, because a gap between in_low and in_high passes X
* and a 0-X-1 edge is two rising edges in Verilog. The including bench drives node en.
ainputs [clk rst_n en cmp_q] [clk_logic rst_n_logic en_logic cmp_q_logic] logic_in
.model logic_in adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=10n fall_delay=10n
* Ports map in the module's declaration order, each vector MSB first.
acal [clk_logic rst_n_logic en_logic cmp_q_logic]
+ [code6 code5 code4 code3 code2 code1 code0 cmp_clk_logic done_logic cal_err_logic] gg_cal
.model gg_cal d_cosim simulation="ivlng" sim_args=["$ROOT/build/gg_cal.vvp"] delay=10n
aoutputs [code6 code5 code4 code3 code2 code1 code0 cmp_clk_logic done_logic cal_err_logic]
+ [d6_logic d5_logic d4_logic d3_logic d2_logic d1_logic d0_logic cmp_clk_drive done_drive cal_err_drive]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=10n t_fall=10n
ccmp_q cmp_q 0 5f

* OUTPUT BUFFERS
xbuf6 d6_logic 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf5 d5_logic 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf4 d4_logic 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf3 d3_logic 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf2 d2_logic 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf1 d1_logic 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf0 d0_logic 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbufclk cmp_clk_drive 0 0 vdd vdd cmp_clk sky130_fd_sc_hd__buf_2
xbufdone done_drive 0 0 vdd vdd done sky130_fd_sc_hd__buf_2
xbuferr cal_err_drive 0 0 vdd vdd cal_err sky130_fd_sc_hd__buf_2

* MACRO
.include cells/gg_analog.spice
* gain-trim tap 4
xmacro vdd 0 en inp inn out 0 0 vdd d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p
