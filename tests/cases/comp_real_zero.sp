offset search test: gg_comp as built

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
* expect vos_mv any
xdut vdd 0 clk inp inn q gg_comp
cq q 0 5f

.control
.include benches/comp_search.inc
.endc
.end
