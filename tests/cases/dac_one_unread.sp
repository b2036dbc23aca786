dac figures test: one code left unread

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail dnl_lsb
.control
setplot const
let vsupply = 1.2
let vmid = vsupply * (0.5 + 1 / 320)
let vref = (16 + vector(128)) * vsupply / 4800
let vref[5] = -1
.include benches/dac_dnl.inc
.endc
.end
