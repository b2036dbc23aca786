dac ends test: code 127 never read, left at its start of -1

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect fail v_code0_mv
* expect fail v_code127_mv
.control
setplot const
let vsupply = 1.2
let vmid = 1.2 * (0.5 + 1 / 320)
let vref_code0 = 16 * 1.2 / 4800
let vref_code127 = -1
.include benches/dac_ends.inc
.endc
.end
