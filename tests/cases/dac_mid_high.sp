dac figures test: MID 1% high

vsup vdd 0 {vdd}
rsup vdd 0 1k

* expect mid_err_pct 1.0 1e-6
* expect dnl_lsb 0 1e-6
.control
setplot const
let vsupply = 1.2
let vmid = vsupply * (0.5 + 1 / 320)
let vref = (16 + vector(128)) * vsupply / 4800
let vmid = vmid * 1.01
.include benches/dac_dnl.inc
.endc
.end
