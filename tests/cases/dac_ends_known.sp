dac ends test: ideal ends at 1.2 V, MID 1 % high

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect v_code0_mv 4.00 1e-6
* expect v_code127_mv 35.75 1e-6
* expect v_code0_1v2_mv 4.00 1e-6
* expect v_code127_1v2_mv 35.75 1e-6
* expect mid_err_pct 1.00 1e-6
.control
setplot const
let vsupply = 1.2
let vmid = 1.2 * (0.5 + 1 / 320) * 1.01
let vref_code0 = 16 * 1.2 / 4800
let vref_code127 = 143 * 1.2 / 4800
.include benches/dac_ends.inc
.endc
.end
