* area estimate test: a MOS without its length
.subckt area_no_length A B VSS
xn A B VSS VSS sky130_fd_pr__nfet_01v8 w=1
.ends area_no_length
