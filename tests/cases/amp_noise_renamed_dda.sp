amp noise figures test: the real macro with its DDA's devices renamed and split
* bench noise
* The DDA as an extraction returns it: devices numbered x0 to x14, each pair device two units of half
* the width. No schematic name is left, so the split lumps the DDA, and the figures must still print.
* expect code any
* expect vn_1k_nv any
* expect vn_int_uv any
* The stand-ins were worked out for a balanced bridge.
.param arm_mismatch = 0
.param vexc=0.3

.include cells/gg_bias.spice
.include cells/gg_fbstring.spice
.include cells/gg_dac.spice
.include cells/gg_comp.spice

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
x0 SS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
x1 SF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
x2 Y INP SS VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x3 Y INP SS VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x4 X INN SS VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x5 X INN SS VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x6 X FB SF VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x7 X FB SF VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x8 Y REF SF VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x9 Y REF SF VDD sky130_fd_pr__pfet_01v8_lvt w=160 l=4 nf=8 ad=23.2 as=23.2 pd=162.32 ps=162.32
x10 X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=2 nf=40 ad=116 as=116 pd=811.6 ps=811.6
x11 Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=2 nf=40 ad=116 as=116 pd=811.6 ps=811.6
x12 OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=340 l=2 nf=17 ad=52.2 as=52.2 pd=365.22 ps=365.22
x13 OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=8 nf=3 ad=14.5 as=14.5 pd=101.16 ps=101.16
x14 Y OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70
c0 SS VSS 10f
c1 SF VSS 10f
c2 X VSS 10f
c3 Y VSS 10f
.ends gg_dda
