.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID

* COMPLEMENTS
xi0 VDD VSS D0 D0B gg_dac_inv
xi1 VDD VSS D1 D1B gg_dac_inv
xi2 VDD VSS D2 D2B gg_dac_inv
xi3 VDD VSS D3 D3B gg_dac_inv
xi4 VDD VSS D4 D4B gg_dac_inv
xi5 VDD VSS D5 D5B gg_dac_inv
xi6 VDD VSS D6 D6B gg_dac_inv

* STRING, BOTTOM TO TOP
* Every resistor is the same unit, so each tap is an exact unit-count ratio of VDD. A step is 16
* units in parallel (1/4800 of the string), the bottom 16 steps one unit's worth. 2355 units are drawn.
* unit 0.69 x 0.5 um, the kit's shortest: 0.76 kOhm, over half of it the heads, which every unit shares alike
* string 300 units end to end, 228 kOhm, 5.3 uA at 1.2 V (6.4 uA at ff_hot)
* REF's Thevenin at 1 kHz, every code, REF on the core's 4.4 pF, is worst at code 127: on the extraction
* 7.17 kOhm at tt, 8.01 at ss_cold, 8.34 at ff_hot_1v1, against the noise budget's 10 kOhm.
* Code 0 rests on the bottom alone, so it is four strings of four units: a quarter of one unit's mismatch.
xb1 T0 BA1 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb2 BA1 BA2 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb3 BA2 BA3 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb4 BA3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb5 T0 BB1 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb6 BB1 BB2 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb7 BB2 BB3 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb8 BB3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb9 T0 BC1 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb10 BC1 BC2 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb11 BC2 BC3 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb12 BC3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb13 T0 BD1 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb14 BD1 BD2 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb15 BD2 BD3 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xb16 BD3 VSS VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xo0 VSS T0 T7 D0 D0B D1 D1B D2 D2B Y0 gg_dac_oct
xs7 T8 T7 VSS gg_dac_step
xo1 VSS T8 T15 D0 D0B D1 D1B D2 D2B Y1 gg_dac_oct
xs15 T16 T15 VSS gg_dac_step
xo2 VSS T16 T23 D0 D0B D1 D1B D2 D2B Y2 gg_dac_oct
xs23 T24 T23 VSS gg_dac_step
xo3 VSS T24 T31 D0 D0B D1 D1B D2 D2B Y3 gg_dac_oct
xs31 T32 T31 VSS gg_dac_step
xo4 VSS T32 T39 D0 D0B D1 D1B D2 D2B Y4 gg_dac_oct
xs39 T40 T39 VSS gg_dac_step
xo5 VSS T40 T47 D0 D0B D1 D1B D2 D2B Y5 gg_dac_oct
xs47 T48 T47 VSS gg_dac_step
xo6 VSS T48 T55 D0 D0B D1 D1B D2 D2B Y6 gg_dac_oct
xs55 T56 T55 VSS gg_dac_step
xo7 VSS T56 T63 D0 D0B D1 D1B D2 D2B Y7 gg_dac_oct
xs63 T64 T63 VSS gg_dac_step
xo8 VSS T64 T71 D0 D0B D1 D1B D2 D2B Y8 gg_dac_oct
xs71 T72 T71 VSS gg_dac_step
xo9 VSS T72 T79 D0 D0B D1 D1B D2 D2B Y9 gg_dac_oct
xs79 T80 T79 VSS gg_dac_step
xo10 VSS T80 T87 D0 D0B D1 D1B D2 D2B Y10 gg_dac_oct
xs87 T88 T87 VSS gg_dac_step
xo11 VSS T88 T95 D0 D0B D1 D1B D2 D2B Y11 gg_dac_oct
xs95 T96 T95 VSS gg_dac_step
xo12 VSS T96 T103 D0 D0B D1 D1B D2 D2B Y12 gg_dac_oct
xs103 T104 T103 VSS gg_dac_step
xo13 VSS T104 T111 D0 D0B D1 D1B D2 D2B Y13 gg_dac_oct
xs111 T112 T111 VSS gg_dac_step
xo14 VSS T112 T119 D0 D0B D1 D1B D2 D2B Y14 gg_dac_oct
xs119 T120 T119 VSS gg_dac_step
xo15 VSS T120 T127 D0 D0B D1 D1B D2 D2B Y15 gg_dac_oct

* 2272 steps from code 127 to MID: 142 units
xl1 L1 T127 VSS gg_dac_chain
xl2 L2 L1 VSS gg_dac_chain
xl3 L3 L2 VSS gg_dac_chain
xl4 L4 L3 VSS gg_dac_chain
xl5 L5 L4 VSS gg_dac_chain
xl6 L6 L5 VSS gg_dac_chain
xl7 L7 L6 VSS gg_dac_chain
xl8 L8 L7 VSS gg_dac_chain
xl9 L9 L8 VSS gg_dac_chain
xl10 L10 L9 VSS gg_dac_chain
xl11 L11 L10 VSS gg_dac_chain
xl12 L12 L11 VSS gg_dac_chain
xl13 L13 L12 VSS gg_dac_chain
xl14 L14 L13 VSS gg_dac_chain
xl15 L15 L14 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xl16 MID L15 VSS sky130_fd_pr__res_high_po_0p69 l=0.51

* 2385 steps from MID to VDD: 149 units and one step
xu1 U1 MID VSS gg_dac_chain
xu2 U2 U1 VSS gg_dac_chain
xu3 U3 U2 VSS gg_dac_chain
xu4 U4 U3 VSS gg_dac_chain
xu5 U5 U4 VSS gg_dac_chain
xu6 U6 U5 VSS gg_dac_chain
xu7 U7 U6 VSS gg_dac_chain
xu8 U8 U7 VSS gg_dac_chain
xu9 U9 U8 VSS gg_dac_chain
xu10 U10 U9 VSS gg_dac_chain
xu11 U11 U10 VSS gg_dac_chain
xu12 U12 U11 VSS gg_dac_chain
xu13 U13 U12 VSS gg_dac_chain
xu14 U14 U13 VSS gg_dac_chain
xu15 U15 U14 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu16 U16 U15 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu17 U17 U16 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu18 U18 U17 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu19 U19 U18 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu20 U20 U19 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu21 U21 U20 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu22 U22 U21 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu23 U23 U22 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xu24 TOP U23 VSS gg_dac_step

* POWER-DOWN
* EN low opens the string at its VDD end, so the string, REF and MID rest at VSS. At the top the
* switch's resistance scales every tap alike, a ratio that the calibration takes out: 100/0.3 is
* under 0.5 kOhm at ss_cold, 0.2 % of the string, and leaks a few pA when off at ff_hot (L 0.15
* would leak 0.5 uA). Regular Vt and L 1 in the inverter for the same reason.
xen ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=1 nf=1 ad=0.244 as=0.244 pd=2.26 ps=2.26
xenn ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=1 nf=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
xtop TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=100 l=0.3 nf=25 ad=14.5 as=15.08 pd=107 ps=111

* TREE, D3 TO D6
xm30 VSS Y0 Y1 D3 D3B Z0 gg_dac_mux
xm31 VSS Y2 Y3 D3 D3B Z1 gg_dac_mux
xm32 VSS Y4 Y5 D3 D3B Z2 gg_dac_mux
xm33 VSS Y6 Y7 D3 D3B Z3 gg_dac_mux
xm34 VSS Y8 Y9 D3 D3B Z4 gg_dac_mux
xm35 VSS Y10 Y11 D3 D3B Z5 gg_dac_mux
xm36 VSS Y12 Y13 D3 D3B Z6 gg_dac_mux
xm37 VSS Y14 Y15 D3 D3B Z7 gg_dac_mux
xm40 VSS Z0 Z1 D4 D4B W0 gg_dac_mux
xm41 VSS Z2 Z3 D4 D4B W1 gg_dac_mux
xm42 VSS Z4 Z5 D4 D4B W2 gg_dac_mux
xm43 VSS Z6 Z7 D4 D4B W3 gg_dac_mux
xm50 VSS W0 W1 D5 D5B V0 gg_dac_mux
xm51 VSS W2 W3 D5 D5B V1 gg_dac_mux
xm60 VSS V0 V1 D6 D6B REF gg_dac_mux

* MID DECOUPLING
* Twelve 30 x 30 um units (Magic draws none larger), 21.9 pF, over the switch tree clear of the string.
* MID then moves with the comparator's kick-back as far as OUT does on its 20 pF load, so the
* kick-back adds little offset.
xc1 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc2 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc3 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc4 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc5 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc6 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc7 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc8 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc9 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc10 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc11 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
xc12 MID VSS sky130_fd_pr__cap_mim_m3_1 w=30 l=30
.ends gg_dac


* OCTAVE: seven steps and an eight-way tree
.subckt gg_dac_oct VSS T0 T7 D0 D0B D1 D1B D2 D2B Y
xs1 T1 T0 VSS gg_dac_step
xs2 T2 T1 VSS gg_dac_step
xs3 T3 T2 VSS gg_dac_step
xs4 T4 T3 VSS gg_dac_step
xs5 T5 T4 VSS gg_dac_step
xs6 T6 T5 VSS gg_dac_step
xs7 T7 T6 VSS gg_dac_step
xm00 VSS T0 T1 D0 D0B A0 gg_dac_mux
xm01 VSS T2 T3 D0 D0B A1 gg_dac_mux
xm02 VSS T4 T5 D0 D0B A2 gg_dac_mux
xm03 VSS T6 T7 D0 D0B A3 gg_dac_mux
xm10 VSS A0 A1 D1 D1B B0 gg_dac_mux
xm11 VSS A2 A3 D1 D1B B1 gg_dac_mux
xm20 VSS B0 B1 D2 D2B Y gg_dac_mux
.ends gg_dac_oct

* TWO-WAY SWITCH: A when S is low, B when S is high
* W/L 107: seven in series add 0.5 kOhm to REF's Thevenin at tt, 0.8 kOhm at ss_hot
.subckt gg_dac_mux VSS A B S SB Y
xma A SB Y VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmb B S Y VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=0.15 ad=4.64 as=4.64 pd=32.58 ps=32.58
.ends gg_dac_mux

* INVERTER
* drives up to 64 switch gates, about 2 pF
.subckt gg_dac_inv VDD VSS A Y
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends gg_dac_inv

* STEP: 16 units in parallel, 48 Ohm
.subckt gg_dac_step T B VSS
xr1 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr2 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr3 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr4 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr5 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr6 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr7 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr8 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr9 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr10 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr11 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr12 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr13 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr14 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr15 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr16 T B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
.ends gg_dac_step

* CHAIN: 10 units in series
.subckt gg_dac_chain T B VSS
xr1 T n1 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr2 n1 n2 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr3 n2 n3 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr4 n3 n4 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr5 n4 n5 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr6 n5 n6 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr7 n6 n7 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr8 n7 n8 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr9 n8 n9 VSS sky130_fd_pr__res_high_po_0p69 l=0.51
xr10 n9 B VSS sky130_fd_pr__res_high_po_0p69 l=0.51
.ends gg_dac_chain
