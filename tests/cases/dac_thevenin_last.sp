dac figures test: REF Thevenin largest at code 127

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect ref_thevenin_kohm 10.08 1e-6
* expect ref_thevenin_code127_kohm 10.08 1e-6
.control
setplot const
let zref = 5000 + 40 * vector(128)
.include benches/dac_thevenin.inc
.endc
.end
