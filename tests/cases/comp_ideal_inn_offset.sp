offset search test: comparator at 1.00 mV, INN 5 mV off the bracket's centre

vsup vdd 0 {vdd}
vinn inn 0 0.605
vcm cm 0 0.6
vdiff src cm 0
rout src inp 5k
cload inp 0 20p
* expect vos_mv 1.00 0.05
bq q 0 v = {vdd} * (0.5 + 0.5 * tanh((v(inp) - v(inn) - 1m) / 1u))

.control
.include benches/comp_search.inc
.endc
.end
