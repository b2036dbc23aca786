amp psrr figures test: a supply term of 1e-3 at the DDA's input
* bench psrr
* The DDA reads 1e-3 of VDD as an input, and REF times the closed-loop gain tracks VDD/2 exactly, so the
* input-referred error is 1e-3 of the tone at every frequency: 60 dB. MID sits 1/320 above VDD/2, as the
* real tap does, so a reading against MID (61.0 dB), against VDD (35 dB) or without the gain (30.5 dB) fails.
* expect psrr_50_db 60.0 0.05
* expect psrr_1k_db 60.0 0.05
* expect psrr_100k_db 60.0 0.05
* expect gain_dm_100k 29.703 0.01
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB) + 1e-3*v(VDD))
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
