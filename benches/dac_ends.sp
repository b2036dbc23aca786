gg_dac alone: REF at codes 0 and 127 and the MID tap, by operating points

* SOLVER
* Each operating point goes straight to gmin stepping: the first plain Newton attempt from zero fails
* here at nearly every point and cost a quarter to a third of the run at tt; the figures printed there
* were the same to the last digit with and without it.
.option noopiter

* The extracted DAC's own rows in its configuration: its two ends and MID, two operating points a
* corner. The DNL over all 128 codes and REF's Thevenin are rows of the macro's configuration
* (benches/dac.sp and benches/dac_draws.sp).

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

* EN held high through 1 kOhm
ren en vdd 1k
xdac vdd 0 en d0 d1 d2 d3 d4 d5 d6 ref mid gg_dac

* REF LOAD
* the drawn core's extracted REF capacitance: the DDA's V-- gate and its route
cref ref 0 4.4p

.save v(vdd) v(ref) v(mid)

.control
* Results live in the constants plot, since every op opens a plot of its own. A value left unread keeps
* its start, which dac_ends.inc refuses.
setplot const
let vsupply = 0
let vmid = 0
let vref_code0 = -1
let vref_code127 = -1

* CODE 0
op
let const.vsupply = v(vdd)
let const.vmid = v(mid)
let const.vref_code0 = v(ref)
setplot const
destroy all

* CODE 127
foreach pin 0 1 2 3 4 5 6
  alter vd$pin dc = $&vsupply
end
op
let const.vref_code127 = v(ref)
setplot const
destroy all

.include benches/dac_ends.inc
.endc
.end
