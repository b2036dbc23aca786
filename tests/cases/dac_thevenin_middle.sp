dac figures test: REF Thevenin largest at code 63

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect ref_thevenin_kohm 10.0 1e-6
* expect ref_thevenin_code127_kohm 6.8 1e-6
.control
setplot const
let zref = 10000 - 50 * abs(vector(128) - 63)
.include benches/dac_thevenin.inc
.endc
.end
