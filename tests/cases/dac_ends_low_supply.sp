dac ends test: ideal ends at 1.1 V, scaled to 1.2 V; MID 0.5 % low

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect v_code0_mv 3.66667 1e-4
* expect v_code127_mv 32.7708 1e-4
* expect v_code0_1v2_mv 4.00 1e-6
* expect v_code127_1v2_mv 35.75 1e-6
* expect mid_err_pct -0.50 1e-6
.control
setplot const
let vsupply = 1.1
let vmid = 1.1 * (0.5 + 1 / 320) * 0.995
let vref_code0 = 16 * 1.1 / 4800
let vref_code127 = 143 * 1.1 / 4800
.include benches/dac_ends.inc
.endc
.end
