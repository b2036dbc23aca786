dac ends test: code 127 read below code 0

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail v_code0_mv
* expect fail mid_err_pct
.control
setplot const
let vsupply = 1.2
let vmid = 1.2 * (0.5 + 1 / 320)
let vref_code0 = 143 * 1.2 / 4800
let vref_code127 = 16 * 1.2 / 4800
.include benches/dac_ends.inc
.endc
.end
