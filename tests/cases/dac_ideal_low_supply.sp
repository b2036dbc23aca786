dac figures test: ideal staircase at 1.1 V, LSB scales with the supply

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect dnl_lsb 0 1e-6
* expect v_code0_mv 3.66667 1e-4
* expect v_code127_mv 32.7708 1e-4
* expect mid_err_pct 0 1e-6
.control
setplot const
let vsupply = 1.1
let vmid = vsupply * (0.5 + 1 / 320)
let vref = (16 + vector(128)) * vsupply / 4800
.include benches/dac_dnl.inc
.endc
.end
