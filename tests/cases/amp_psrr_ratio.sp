amp psrr figures test: a DAC ratio off by 1e-4 of VDD, no supply term in the DDA
* bench psrr
* REF is 1e-4 of VDD above the ratio whose output is exactly VDD/2: the input-referred error is 1e-4 of the
* tone, 80 dB.
* expect psrr_50_db 80.0 0.05
* expect psrr_1k_db 80.0 0.05
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB))
rout N0 OUT 1k
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
etap FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
eref REF VSS VDD VSS {1.01/60 + 1e-4}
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
