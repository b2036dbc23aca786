offset search test: Q sits at half the supply

vsup vdd 0 {vdd}
vinn inn 0 0.6
vcm cm 0 0.6
vdiff src cm 0
rout src inp 5k
cload inp 0 20p
* expect fail vos_mv
vq q 0 {vdd / 2}

.control
.include benches/comp_search.inc
.endc
.end
