offset search test: gg_comp with 3.00 mV taken off INP

vsup vdd 0 {vdd}
vmid tap 0 {vdd * (0.5 + 1 / 320)}
rmid tap inn 75k
cmid inn 0 21p
vcm cm 0 {vdd * (0.5 + 1 / 320)}
vdiff src cm 0
rout src inp 5k
cload inp 0 20p
vclk clk0 0 pulse(0 {vdd} 200n 10n 10n 15.25u 30.52u)
rclk clk0 clk 1k
* expect vos_mv 3.00 0.05 after comp_real_zero
vshift inp_dut inp -3m
xdut vdd 0 clk inp_dut inn q gg_comp
cq q 0 5f

.control
.include benches/comp_search.inc
.endc
.end
