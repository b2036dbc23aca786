offset search test: comparator that flips 9.00 mV below INN, inside the bracket near its end

vsup vdd 0 {vdd}
vinn inn 0 0.6
vcm cm 0 0.6
vdiff src cm 0
rout src inp 5k
cload inp 0 20p
* expect vos_mv -9.00 0.05
bq q 0 v = {vdd} * (0.5 + 0.5 * tanh((v(inp) - v(inn) + 9m) / 1u))

.control
.include benches/comp_search.inc
.endc
.end
