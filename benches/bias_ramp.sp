gg_bias alone: reference current after two supply ramps from zero and held in its zero state

* SUPPLY
* Ramp time and start level (held) are parameters, so one deck runs every case.
.param t_ramp = 1m
.param held = 0
vsupply vdd 0 pwl(0 {held*vdd} {t_ramp} {vdd})

* ZERO STATE
* The held case starts at full supply with VBP at VDD and VN and RS at ground, where the core alone would
* stay; a ramp from zero starts every node of the bias at ground, from where the core starts by itself.
.ic v(vbp)={held*vdd} v(xbias.vn)=0 v(xbias.rs)=0

* EN held high through 1 kOhm
ren en vdd 1k
xbias vdd 0 en vbp gg_bias

* VBP'S LOAD
* The DDA's two tails and its output-stage load, 100/8 in four fingers each, drains to ground.
xlts 0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xltf 0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16
xlpo 0 vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=100 l=8 nf=4 ad=14.5 as=14.5 pd=101.16 ps=101.16

* REFERENCE READ
* The bench's own copy of the bias's mirror pair: a 12.5/8 PMOS from VBP, as xp2, into a 10/1 NMOS
* diode, as xn1. It carries the reference current at the output branch's own drain voltage, and its
* name is the bench's, so the reading survives the extraction of the bias.
xpref dref vbp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=12.5 l=8 nf=1 ad=3.625 as=3.625 pd=25.58 ps=25.58
xnref dref dref 0 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=1 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

.save v(vdd) v(vbp) @m.xpref.msky130_fd_pr__pfet_01v8_lvt[id]

.control
* Results live in the constants plot, since every tran opens a plot of its own.
setplot const
let iref_slow = 0
let iref_fast = 0
let iref_held = 0

* SLOW RAMP, 1 MS
tran 5u 1.3m uic
let iref = abs(@m.xpref.msky130_fd_pr__pfet_01v8_lvt[id])
let const.iref_slow = iref[length(iref) - 1]

* FAST RAMP, 1 US
alterparam t_ramp = 1u
reset
tran 100n 300u uic
let iref = abs(@m.xpref.msky130_fd_pr__pfet_01v8_lvt[id])
let const.iref_fast = iref[length(iref) - 1]

* HELD IN THE ZERO STATE, 300 US
alterparam held = 1
reset
tran 1u 300u uic
let iref = abs(@m.xpref.msky130_fd_pr__pfet_01v8_lvt[id])
let const.iref_held = iref[length(iref) - 1]

setplot const
let iref_slow_ua = 1e6*iref_slow
let iref_fast_ua = 1e6*iref_fast
echo "iref_slow_ua = $&iref_slow_ua"
echo "iref_fast_ua = $&iref_fast_ua"
let iref_held_ua = 1e6*iref_held
echo "iref_held_ua = $&iref_held_ua"

* the smallest of the three, once all three ran
if iref_slow > 0
  if iref_fast > 0
    if iref_held > 0
      let iref_ua = iref_slow_ua
      if iref_fast_ua < iref_ua
        let iref_ua = iref_fast_ua
      end
      if iref_held_ua < iref_ua
        let iref_ua = iref_held_ua
      end
      echo "iref_ua = $&iref_ua"
    end
  end
end
.endc
.end
