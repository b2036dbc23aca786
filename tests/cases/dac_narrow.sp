dac figures test: step 50 of 0.2 LSB beside step 80 of 1.6 LSB

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect dnl_lsb 0.8 1e-6
.control
setplot const
let vsupply = 1.2
let vmid = vsupply * (0.5 + 1 / 320)
let vref = (16 + vector(128)) * vsupply / 4800
let vref = vref + ((vector(128) ge 80) * 0.6 - (vector(128) ge 50) * 0.8) * 0.25e-3
.include benches/dac_dnl.inc
.endc
.end
