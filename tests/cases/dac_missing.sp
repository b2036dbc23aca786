dac figures test: no vref at all

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail dnl_lsb
.control
setplot const
let vsupply = 1.2
let vmid = vsupply * (0.5 + 1 / 320)
.include benches/dac_dnl.inc
.endc
.end
