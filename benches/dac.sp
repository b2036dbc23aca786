gg_dac alone: REF and its Thevenin at every code, MID tap

* SOLVER
* Each operating point goes straight to gmin stepping: the first plain Newton attempt from zero fails
* here at nearly every point and cost a quarter to a third of the run at tt; the figures printed there
* were the same to the last digit with and without it.
.option noopiter

* The nominal rows: REF's ends and DNL at tt, its Thevenin at every corner. The mismatch draws run
* benches/dac_draws.sp, the same sweep without the .ac.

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

* REF PROBE
* AC current into REF, whose voltage is then REF's Thevenin impedance
iprobe 0 ref dc 0 ac 1

.save v(vdd) v(ref) v(mid)

.control
let dac_thevenin = 1
.include benches/dac_sweep.inc

* FIGURES
.include benches/dac_dnl.inc
.include benches/dac_thevenin.inc
.endc
.end
