.subckt gg_dda VDD VSS INP INN FB REF OUT VBP

* TAILS
* W/L 100/8, 7 uA: gm/I about 10 /V and 800 um^2, so the tails' ratio sigma stays near 0.5 %
xts SS VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xtf SF VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16

* SENSE PAIR
* W/L 480/6: Vsg low enough for the tail at ss_cold, high enough for the fb pair at ff and 1.1 V.
* L = 6 keeps the pairs' output conductance, which turns Y - X into common-mode error, small.
xs1 Y INP SS VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 ad=69.6 as=69.6 pd=487 ps=487
xs2 X INN SS VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 ad=69.6 as=69.6 pd=487 ps=487

* FEEDBACK PAIR
xf1 X FB SF VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 ad=69.6 as=69.6 pd=487 ps=487
xf2 Y REF SF VDD sky130_fd_pr__pfet_01v8_lvt w=480 l=6 nf=24 ad=69.6 as=69.6 pd=487 ps=487

* MIRROR LOADS
* W/L 1600/4: weak inversion at 8 uA for the fb pair's headroom, L = 4 for the loop gain
xlx X X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1600 l=4 nf=80 ad=232 as=232 pd=1623.2 ps=1623.2
xly Y X VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1600 l=4 nf=80 ad=232 as=232 pd=1623.2 ps=1623.2

* OUTPUT STAGE
* The load's 7 uA less the string's 2.5 uA leaves about 4.5 uA, 0.64 of a mirror load's current at
* tt, so Y - X moves by about 3 mV over the corners. W = 1080 at the loads' finger width and L puts
* the CMRR's best point, near Y - X = -2 mV at tt, in the middle of that range (1160 at 8 uA tails).
xo OUT Y VSS VSS sky130_fd_pr__nfet_01v8_lvt w=1080 l=4 nf=54 ad=156.6 as=156.6 pd=1095.6 ps=1095.6
* one tail's size, 7 uA
xpo OUT VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16

* COMPENSATION
* six 29 x 29 um units, 10 pF, bottom plates on OUT
xcc1 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc2 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc3 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc4 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc5 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
xcc6 Y OUT sky130_fd_pr__cap_mim_m3_1 w=29 l=29
.ends gg_dda
