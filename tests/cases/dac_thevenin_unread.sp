dac figures test: REF Thevenin with code 90 unread

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail ref_thevenin_kohm
* expect fail ref_thevenin_code127_kohm
.control
setplot const
let zref = 5000 + 40 * vector(128)
let zref[90] = -1
.include benches/dac_thevenin.inc
.endc
.end
