offset search test: comparator that flips 12 mV above INN, past the +10 mV end of the bracket

vsup vdd 0 {vdd}
vinn inn 0 0.6
vcm cm 0 0.6
vdiff src cm 0
rout src inp 5k
cload inp 0 20p
* expect fail vos_mv
bq q 0 v = {vdd} * (0.5 + 0.5 * tanh((v(inp) - v(inn) - 12m) / 1u))

.control
.include benches/comp_search.inc
.endc
.end
