amp supply figures test: residual after calibration at 1.2 V, then at 1.1 V and 1.3 V
* bench supply
* The DDA adds 2.9513 mV and the bridge is balanced, so the logic lands on code 53 (REF 17.25 mV at
* 1.2 V, as in the ac bench's search case). REF follows the supply and the offset does not:
* OUT = (3000/101)(REF + 2.9513 mV) is 0.600039 V at 1.2 V, 0.557341 V at 1.1 V, 0.642737 V at 1.3 V.
* expect vos_cal_mv 0.00129 0.003
* expect vos_1v1_mv 0.24469 0.003
* expect vos_1v3_mv -0.24211 0.003
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
rload VBP VSS 1meg
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* one pole at 1 kHz, 29.7 V/V closed loop with the stand-in string, 100 kHz wide
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB) + 2.9513m)
rfirst N0 N1 1meg
cfirst N1 VSS 159.15494p
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
etap FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
* REF = VDD (16 + code)/4800 as in the real string, each pin read at half the supply
bref REF VSS v = v(VDD)*(16 + u(v(D0) - v(VDD)/2) + 2*u(v(D1) - v(VDD)/2) + 4*u(v(D2) - v(VDD)/2)
+ + 8*u(v(D3) - v(VDD)/2) + 16*u(v(D4) - v(VDD)/2) + 32*u(v(D5) - v(VDD)/2) + 64*u(v(D6) - v(VDD)/2))/4800
emid MID VSS VDD VSS {0.5 + 1/320}
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
* decides all the time; the logic reads Q on its own edge
bq QI VSS v = v(VDD)*u(v(INP) - v(INN))
rq QI Q 1k
cq Q VSS 1p
.ends gg_comp

.subckt sky130_fd_sc_hd__buf_2 A VGND VNB VPB VPWR X
bx XI VGND v = v(VPWR)*u(v(A) - v(VPWR)/2)
rx XI X 100
cx X VGND 10f
.ends sky130_fd_sc_hd__buf_2
