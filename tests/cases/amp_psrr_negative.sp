amp psrr figures test: a supply term of -3.162e-4, the other sign
* bench psrr
* The supply term subtracts at the DDA's input, so OUT moves less than VDD/2 does: 70 dB.
* expect psrr_50_db 70.0 0.05
* expect psrr_1k_db 70.0 0.05
* expect psrr_100k_db 70.0 0.05
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB) - 3.162278e-4*v(VDD))
rout N0 OUT 1k
.ends gg_dda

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
