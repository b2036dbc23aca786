dac figures test: REF Thevenin largest at code 0

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect ref_thevenin_kohm 11.0 1e-6
* expect ref_thevenin_code127_kohm 7.19 1e-6
.control
setplot const
let zref = 11000 - 30 * vector(128)
.include benches/dac_thevenin.inc
.endc
.end
