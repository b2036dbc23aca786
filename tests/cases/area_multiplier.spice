* area estimate test: a multiplier, which the project never uses
.subckt area_multiplier A B VSS
xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=2
.ends area_multiplier
