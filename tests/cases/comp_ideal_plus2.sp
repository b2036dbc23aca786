offset search test: comparator that flips 2.00 mV above INN

vsup vdd 0 {vdd}
vinn inn 0 0.6
vcm cm 0 0.6
vdiff src cm 0
rout src inp 5k
cload inp 0 20p
* expect vos_mv 2.00 0.05
bq q 0 v = {vdd} * (0.5 + 0.5 * tanh((v(inp) - v(inn) - 2m) / 1u))

.control
.include benches/comp_search.inc
.endc
.end
