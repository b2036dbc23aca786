amp startup figures test: the real bias with its start-up device removed
* bench startup
* Without the start-up a ramp from zero still starts the core by itself, but held at full supply with
* VBP at VDD and VN at ground it stays off, so the smallest reading is near zero and the row
* bias_startup (at least 0.1 uA) fails.
* expect iref_held_ua 0 0.01
* expect iref_ua 0 0.01
* expect iref_slow_ua any
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
* gg_bias as drawn, its start-up device xs removed

* PMOS MIRROR
* W/L 12.5/8: one eighth of a DDA tail, 1 uA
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
* n Ut ln(8) over R sets 1 uA
xr1 RS RM VSS sky130_fd_pr__res_high_po_0p69 l=70
xr2 RM VSS VSS sky130_fd_pr__res_high_po_0p69 l=70

* START-UP
* The leaker charges S while the core is off, so xs pulls VBP down. Once VN is up,
* xk holds S low and only the leaker's few tens of nA remain.
* four long leakers in series, gates on VN so they ease off once the core runs
xleak1 S VN L1 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xleak2 L1 VN L2 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xleak3 L2 VN L3 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xleak4 L3 VN L4 VDD sky130_fd_pr__pfet_01v8_lvt w=0.42 l=20 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xk S VN VSS VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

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

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* VBP's load as in the drawn core: the two tails and the output-stage load, 100/8 in four fingers each.
* Without it the gates of the mirror alone hold VBP, and leakage starts the core within the 300 us.
xlts 0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xltf 0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xlpo 0 VBP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
* headroom nodes: tails 0.4 and 0.5 V, feedback pair 0.25 and 0.2 V
vss SS VSS 0.8
vsf SF VSS 0.7
vx X VSS 0.45
vy Y VSS 0.5
bgain N0 VSS v = 3000*(v(INP) - v(INN) + v(REF) - v(FB))
rfirst N0 N1 1meg
cfirst N1 VSS 1.5915494n
ebuffer N2 VSS N1 VSS 1
rsecond N2 OUT 1k
* with the bench's 20 pF, 5.3052 nF in all
csecond OUT VSS 5.2851648n
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
etap FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
eref REF VSS VDD VSS {1/60}
emid MID VSS VDD VSS 0.5
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
.ends gg_comp
