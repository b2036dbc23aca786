* DAC CODE SWEEP
* Needs the supply vsup, the code sources vd0 to vd6, nodes vdd, ref and mid, and the variable
* dac_thevenin: at 1 an AC current source iprobe into REF, whose 1 kHz response then gives REF's
* Thevenin impedance at each code; at 0 no .ac runs and zref is left unread.
* Leaves vsupply, vmid, vref (128 codes) and zref in the constants plot; a code left unread keeps -1.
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
destroy all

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
  if dac_thevenin = 1
    ac lin 1 1k 1k
    let const.zref[const.code] = mag(v(ref))
    setplot const
    destroy all
  end
  let code = code + 1
end
