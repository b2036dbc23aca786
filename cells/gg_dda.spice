.subckt gg_dda VDD VSS INP INN FB REF OUT VBP

* TAILS
xts SS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xtf SF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16

* SENSE PAIR
xs1 Y INP SS VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64
xs2 X INN SS VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64

* FEEDBACK PAIR
xf1 X FB SF VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64
xf2 Y REF SF VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64

* MIRROR LOADS
xlx X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1600 l=4 nf=80 ad=232 as=232 pd=1623.2 ps=1623.2
xly Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1600 l=4 nf=80 ad=232 as=232 pd=1623.2 ps=1623.2

* OUTPUT STAGE
xo OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1200 l=4 nf=60 ad=174 as=174 pd=1217.4 ps=1217.4
xpo OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16

* COMPENSATION
xcc1 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc2 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc3 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc4 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc5 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc6 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends gg_dda
