amp psrr figures test: no amplifier at all
* bench psrr
* The DDA is missing, so the deck must fail.
* expect fail psrr_50_db
* expect fail psrr_1k_db
* expect fail psrr_100k_db
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias



.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
etap FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
* REF times the closed-loop gain of 3000/101 is exactly VDD/2.
eref REF VSS VDD VSS {1.01/60}
emid MID VSS VDD VSS 0.503125
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
.ends gg_comp

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx XI VGND v = v(VPWR)*u(v(A) - v(VPWR)/2)
rx XI X 100
cx X VGND 10f
.ends sky130_fd_sc_hd__buf_2
