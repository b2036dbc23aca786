.subckt gg_dda VDD VSS INP INN FB REF OUT VBP

* TAILS
* W/L 100/8: gm/I about 10 /V and 800 um^2, so the tails' ratio sigma stays near 0.5 %
xts SS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xtf SF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16

* SENSE PAIR
* W/L 320/4: Vsg low enough for the tail at ss_cold, high enough for the fb pair at ff.
* 1280 um^2 keeps the offset, and with it the 50 Hz common-mode error, small.
xs1 Y INP SS VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64
xs2 X INN SS VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64

* FEEDBACK PAIR
xf1 X FB SF VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64
xf2 Y REF SF VDD sky130_fd_pr__pfet_01v8_lvt w=320 l=4 nf=16 ad=46.4 as=46.4 pd=324.64 ps=324.64

* MIRROR LOADS
* W/L 800/2: weak inversion at 8 uA, low Vgs for the fb pair's headroom
xlx X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=2 nf=40 ad=116 as=116 pd=811.6 ps=811.6
xly Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=800 l=2 nf=40 ad=116 as=116 pd=811.6 ps=811.6

* OUTPUT STAGE
* W/L 340/2: Y rests within 2 mV of X at tt, so the sense pair's drains match.
* A few mV between them turns the 50 Hz common mode into offset.
xo OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=340 l=2 nf=17 ad=52.2 as=52.2 pd=365.22 ps=365.22
* W/L 75/8: three quarters of a tail, 6 uA
xpo OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=75 l=8 nf=3 ad=14.5 as=14.5 pd=101.16 ps=101.16

* COMPENSATION
* 70 x 70 um: 10 pF, bottom plate on OUT
xcc Y OUT sky130_fd_pr__cap_mim_m3_1 w=70 l=70

* estimated wire load
cw1 SS VSS 10f
cw2 SF VSS 10f
cw3 X VSS 10f
cw4 Y VSS 10f
.ends gg_dda
