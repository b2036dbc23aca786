dac figures test: step 10 of 0.7 LSB, step 100 of 1.5 LSB

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect dnl_lsb 0.5 1e-6
* expect v_code127_mv 35.80 1e-6
.control
setplot const
let vsupply = 1.2
let vmid = vsupply * (0.5 + 1 / 320)
let vref = (16 + vector(128)) * vsupply / 4800
let vref = vref + ((vector(128) ge 100) * 0.5 - (vector(128) ge 10) * 0.3) * 0.25e-3
.include benches/dac_dnl.inc
.endc
.end
