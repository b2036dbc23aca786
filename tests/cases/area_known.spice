* area estimate test: every kind of device, a child cell used twice, a wire load
.subckt area_child A B VSS
* 1.41 x (2 + 4.16) = 8.6856
xr A B VSS sky130_fd_pr__res_high_po_1p41 l=2
.ends area_child

.subckt area_known A B VDD VSS
* one finger: (16 + 0.88) x (2 + 0.58) = 43.5504
xn A B VSS VSS sky130_fd_pr__nfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
* two fingers of 20: (20 + 0.88) x (2 x 4 + 3 x 0.29) = 185.2056
xp A B VDD VDD sky130_fd_pr__pfet_01v8_lvt w=40 l=4 nf=2
+ ad=5.8 as=5.8 pd=42.58 ps=42.58
* 0.69 x (0.5 + 4.16) = 3.2154
xr A B VSS sky130_fd_pr__res_high_po_0p69 l=0.5
xc1 A B VSS area_child
xc2 A B VSS area_child
* (10 + 1.86) x (10 + 0.4) = 123.344
xm A B sky130_fd_pr__cap_mim_m3_1 w=10 l=10
cwire A VSS 2f
.ends area_known
