dac ends test: MID never read, left at its start of 0

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail mid_err_pct
* expect fail v_code127_mv
.control
setplot const
let vsupply = 1.2
let vmid = 0
let vref_code0 = 16 * 1.2 / 4800
let vref_code127 = 143 * 1.2 / 4800
.include benches/dac_ends.inc
.endc
.end
