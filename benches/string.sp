gg_fbstring alone: FB's Thevenin resistance and tap 4's ratio, GT = 100, OUT at mid-supply

* SUPPLY AND TRIM
* Tap 4: GT2 high, GT1 and GT0 low, each through 1 kOhm as in the macro's benches
vsup vdd 0 {vdd}
rgt0 gt0 0 1k
rgt1 gt1 0 1k
rgt2 gt2 vdd 1k

* OUT held at mid-supply: an AC ground, so FB's impedance is the Thevenin of the two string halves
vout out 0 {vdd/2}

xfb vdd 0 out fb gt0 gt1 gt2 gg_fbstring

* FB PROBE
* AC current into FB, whose voltage is then FB's Thevenin impedance; FB carries no DC current
iprobe 0 fb dc 0 ac 1

.save v(out) v(fb)

.control
* A failed analysis keeps these values, which print no figure.
setplot const
let ratio = -1
let zfb = -1
op
let const.ratio = v(fb) / v(out)
setplot const
destroy all
ac lin 1 1k 1k
let const.zfb = mag(v(fb))
setplot const
destroy all

* FIGURES
if ratio > 0
  let tap4_ratio_gain = 1 / ratio
  echo "tap4_ratio = $&ratio"
  echo "tap4_ratio_gain = $&tap4_ratio_gain"
else
  echo "tap 4's ratio: FB unread, no figure"
end
if zfb > 0
  let fb_thevenin_kohm = zfb / 1000
  echo "fb_thevenin_kohm = $&fb_thevenin_kohm"
else
  echo "FB Thevenin: FB unread, no figure"
end
.endc
.end
