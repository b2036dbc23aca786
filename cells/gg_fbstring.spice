.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2

* TOP
* ten 23.3 kOhm segments, the bottom's width, so the ratio tracks over corners.
* 241 kOhm in all: FB's Thevenin stays under 9.1 kOhm with the passives high, for 2.5 uA at tt.
xrt0 OUT T1 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt1 T1 T2 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt2 T2 T3 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt3 T3 T4 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt4 T4 T5 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt5 T5 T6 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt6 T6 T7 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt7 T7 T8 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt8 T8 T9 VSS sky130_fd_pr__res_high_po_1p41 l=100
xrt9 T9 TAP0 VSS sky130_fd_pr__res_high_po_1p41 l=100

* STEPS
* two 5.73 x 0.8 um units in parallel: 59 Ohm, a 0.76 % gain step
xrs0a TAP0 TAP1 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs0b TAP0 TAP1 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs1a TAP1 TAP2 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs1b TAP1 TAP2 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs2a TAP2 TAP3 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs2b TAP2 TAP3 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs3a TAP3 TAP4 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs3b TAP3 TAP4 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs4a TAP4 TAP5 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs4b TAP4 TAP5 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs5a TAP5 TAP6 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs5b TAP5 TAP6 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs6a TAP6 TAP7 VSS sky130_fd_pr__res_high_po_5p73 l=0.8
xrs6b TAP6 TAP7 VSS sky130_fd_pr__res_high_po_5p73 l=0.8

* BOTTOM
* 7.56 kOhm: with three steps over it, tap 4 gives 30.0 at tt with the loop gain of 34
xrb TAP7 VSS VSS sky130_fd_pr__res_high_po_1p41 l=31.6

* COMPLEMENTS
xip0 GB0 GT0 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin0 GB0 GT0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip1 GB1 GT1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin1 GB1 GT1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xip2 GB2 GT2 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xin2 GB2 GT2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* SWITCH TREE
* lvt, W/L 16/0.15: under 100 Ohm each at ss, so three in series add little to FB's Thevenin
xa0 A0 GB0 TAP0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa1 A0 GT0 TAP1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa2 A1 GB0 TAP2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa3 A1 GT0 TAP3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa4 A2 GB0 TAP4 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa5 A2 GT0 TAP5 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa6 A3 GB0 TAP6 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xa7 A3 GT0 TAP7 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb0 B0 GB1 A0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb1 B0 GT1 A1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb2 B1 GB1 A2 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xb3 B1 GT1 A3 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc0 FB GB2 B0 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xc1 FB GT2 B1 VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends gg_fbstring
