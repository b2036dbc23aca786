dac figures test: no REF Thevenin at all

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail ref_thevenin_kohm
* expect fail ref_thevenin_code127_kohm
.control
setplot const
let vref = vector(128)
.include benches/dac_thevenin.inc
.endc
.end
