dac figures test: REF Thevenin at only 100 codes

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail ref_thevenin_kohm
* expect fail ref_thevenin_code127_kohm
.control
setplot const
let zref = 5000 + 40 * vector(100)
.include benches/dac_thevenin.inc
.endc
.end
