.subckt gg_comp VDD VSS CLK INP INN Q

* TAIL
* W/L 1/8: a few uA, so the pair stays near weak inversion and kicks its inputs little
xmt TAIL CLK VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58

* INPUT PAIR
* W/L 16/2: 32 um^2 each, 1.4 mV offset sigma from the pair
xmip DP INP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmin DN INN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* LATCH
* 4 um^2 NMOS and 8 um^2 PMOS: their mismatch, divided by the pair's gain, stays under the pair's
xmnp XP XN DP VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmnn XN XP DN VSS sky130_fd_pr__nfet_01v8_lvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpp XP XN VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpn XN XP VDD VDD sky130_fd_pr__pfet_01v8_lvt w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* RESET
* L 1: 3 nA off at ff, 70 C, where L 0.35 leaks 0.2 uA each while CLK is high
xmrxp XP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrxn XN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdp DP CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrdn DN CLK VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* BUFFERS
* Two inverters keep the SR latch's state off XP and XN. Loaded by the NANDs directly, the
* comparator showed a threshold that moved with its previous decision.
xbp1 XPB XP VDD VSS gg_comp_inv
xbp2 SN XPB VDD VSS gg_comp_inv
xbn1 XNB XN VDD VSS gg_comp_inv
xbn2 RN XNB VDD VSS gg_comp_inv

* SR LATCH
* XP low sets Q
xnq Q SN QB VDD VSS gg_comp_nand
xnqb QB RN Q VDD VSS gg_comp_nand

.ends gg_comp

* NAND
.subckt gg_comp_nand Y A B VDD VSS
xmpa Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmpb Y B VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmna Y A STACK VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmnb STACK B VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
.ends gg_comp_nand

* INVERTER
.subckt gg_comp_inv Y A VDD VSS
xmp Y A VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xmn Y A VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
.ends gg_comp_inv
