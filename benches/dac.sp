gg_dac alone: REF and its Thevenin at every code, MID tap

* SUPPLY AND CODE
vsup vdd 0 {vdd}
vd0 d0 0 0
vd1 d1 0 0
vd2 d2 0 0
vd3 d3 0 0
vd4 d4 0 0
vd5 d5 0 0
vd6 d6 0 0

xdac vdd 0 d0 d1 d2 d3 d4 d5 d6 ref mid gg_dac

* REF LOAD
* the drawn core's extracted REF capacitance: the DDA's V-- gate and its route
cref ref 0 4.4p

* REF PROBE
* AC current into REF, whose voltage is then REF's Thevenin impedance
iprobe 0 ref dc 0 ac 1

.save v(vdd) v(ref) v(mid)

.control
* Results live in the constants plot, since every op opens a plot of its own.
setplot const
let vsupply = 0
let vmid = 0
let vref = vector(128) * 0 - 1
let zref = vector(128) * 0 - 1
let code = 0
op
let const.vsupply = v(vdd)
let const.vmid = v(mid)
setplot const

* SWEEP
repeat 128
  let rest = code
  foreach pin 0 1 2 3 4 5 6
    let level = vsupply * (rest - 2 * floor(rest / 2))
    alter vd$pin dc = $&level
    let rest = floor(rest / 2)
  end
  op
  let const.vref[const.code] = v(ref)
  setplot const
  destroy all
  ac lin 1 1k 1k
  let const.zref[const.code] = mag(v(ref))
  setplot const
  destroy all
  let code = code + 1
end

* FIGURES
.include benches/dac_dnl.inc
.include benches/dac_thevenin.inc
.endc
.end
