.subckt gg_bias VDD VSS EN VBP

* PMOS MIRROR
* W/L 12.5/8: one eighth of a DDA tail, 0.875 uA
xp1 VBP VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xp2 VN VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58

* NMOS PAIR
* W/L 10: weak inversion at 1 uA, K = 8
xn1 VN VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2a VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2b VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2c VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2d VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2e VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2f VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2g VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xn2h VBP VN RS VSS sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* DEGENERATION
* n Ut ln(8) over R sets 0.875 uA: two 80 um units put a tail at 7 uA at tt, so the macro stays
* under 40 uA at ff_hot, where the current runs highest (low passives, 70 C, 1.3 V)
xr1 RS RM VSS sky130_fd_pr__res_high_po_0p69 l=80
xr2 RM VSS VSS sky130_fd_pr__res_high_po_0p69 l=80

* START-UP
* The leaker charges S while the core is off, so xs pulls VBP down. Once VN is up,
* xk holds S low and only the leaker's few tens of nA remain.
* four long leakers in series, gates on VN so they ease off once the core runs
xleak1 S VN L1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xleak2 L1 VN L2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xleak3 L2 VN L3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xleak4 L3 VN L4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk S VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
* regular Vt: little leakage from VBP once off
xs VBP S VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58


* POWER-DOWN
* EN low: VBP at VDD turns the tails, the output-stage load and the mirror off; the leakers are cut
* from VDD and S and VN held at VSS, so the start-up cannot pull VBP down and no DC path remains.
* EN rising releases the zero state, from which the start-up runs as after a supply ramp.
* Regular Vt and L 1: each leaks a few pA or less onto VBP, VN or S while EN is high.
xen ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xoff VBP EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xcut L4 ENB VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xhs S ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xhn VN ENB VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends gg_bias
