* MODEL PARAMETERS AT REF*
* Runs after offset.inc, with vref at REF*. Each figure is printed only when its step was read.

* DAC ENDS, MID AND REF'S THEVENIN
* Codes 0 and 127 for the ends, then the code nearest REF*, whose Thevenin resistance feeds REF.
setplot const
let dac_codes = vector(3)
let dac_codes[0] = 0
let dac_codes[1] = 127
let dac_codes[2] = floor((ref_star / supply_v * 1200 - 4) / 0.25 + 0.5)
if dac_codes[2] < 0
  let dac_codes[2] = 0
end
if dac_codes[2] > 127
  let dac_codes[2] = 127
end
let dac_ref = vector(3) * 0 - 1
let dac_supply = vector(3) * 0 - 1
let dac_mid = vector(3) * 0 - 1
let ref_thevenin = -1
let point = 0
repeat 3
  let code_rest = dac_codes[point]
  foreach bit 0 1 2 3 4 5 6
    let bit_level = supply_v * (code_rest - 2 * floor(code_rest / 2))
    alter vd$bit dc = $&bit_level
    let code_rest = floor(code_rest / 2)
  end
  op
  let const.dac_ref[const.point] = v(ref_tap)
  let const.dac_supply[const.point] = v(vdd)
  let const.dac_mid[const.point] = v(mid)
  setplot const
  destroy all
  let point = point + 1
end
alter @iprobe[acmag] = 1
ac lin 1 1k 1k
let const.ref_thevenin = mag(v(ref_tap))
setplot const
destroy all
alter @iprobe[acmag] = 0

if vecmin(dac_supply) > 0.5
  if vecmin(dac_ref) > 0
    let ref0_ratio = dac_ref[0] / dac_supply[0]
    let ref127_ratio = dac_ref[1] / dac_supply[1]
    let mid_ratio = dac_mid[0] / dac_supply[0]
    let code_near = dac_codes[2]
    echo "ref0_ratio = $&ref0_ratio"
    echo "ref127_ratio = $&ref127_ratio"
    echo "mid_ratio = $&mid_ratio"
    echo "code_near = $&code_near"
  end
end
if ref_thevenin > 0
  let ref_thevenin_kohm = ref_thevenin / 1000
  alter rref = $&ref_thevenin
  echo "ref_thevenin_kohm = $&ref_thevenin_kohm"
end

* LOOP GAIN
* The DDA's FB input is a gate, so the voltage ratio across vinj is the loop gain.
let t0 = -1
alter @vinj[acmag] = 1
ac lin 1 1 1
let found_t0 = mag(v(fb_string)/v(fb_dda))
let loop_phase = 180/pi*cph(-v(fb_string)/v(fb_dda))
if abs(loop_phase) < 45
  let const.t0 = found_t0
else
  let const.t0 = -1
end
setplot const
destroy all
alter @vinj[acmag] = 0
if t0 > 1
  echo "t0 = $&t0"
end

* INPUT NOISE AT 1 KHZ
let vn_1k_nv = -1
noise v(out) vsig_p lin 1 1k 1k 1
setplot noise1
let const.vn_1k_nv = 1e9 * inoise_spectrum
setplot const
destroy all
if vn_1k_nv > 0
  echo "vn_1k_nv = $&vn_1k_nv"
end

* DC TRANSFER
* 13 inputs from -9 to +9 mV, half on each input, REF held at REF*
let transfer_out = vector(13) * 0 - 1e3
let point = 0
repeat 13
  let level_in = -9e-3 + 1.5e-3 * point
  let level_p = level_in / 2
  let level_n = -level_in / 2
  alter vsig_p dc = $&level_p
  alter vsig_n dc = $&level_n
  op
  let const.transfer_out[const.point] = v(out) - v(mid)
  setplot const
  destroy all
  let point = point + 1
end
alter vsig_p dc = 0
alter vsig_n dc = 0
if vecmin(transfer_out) > -1
  let point = 0
  repeat 13
    let level_mv = -9 + 1.5 * point
    let level_out = transfer_out[point]
    echo "transfer: in_mv $&level_mv out_minus_mid_v $&level_out"
    let point = point + 1
  end
else
  echo "transfer: an operating point unread, no transfer"
end
