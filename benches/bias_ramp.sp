gg_bias alone: reference current after slow and fast supply ramps from zero, VBP loaded as in the macro

* SUPPLY
* The ramp time is a parameter, so one deck runs both cases.
.param t_ramp = 1m
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})

* ZERO STATE
* Every node of the bias at ground, where the core alone would stay.
.ic v(vbp)=0 v(xbias.vn)=0 v(xbias.rs)=0

xbias vdd 0 vbp gg_bias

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

setplot const
let iref_slow_ua = 1e6*iref_slow
let iref_fast_ua = 1e6*iref_fast
echo "iref_slow_ua = $&iref_slow_ua"
echo "iref_fast_ua = $&iref_fast_ua"

* the smaller of the two, once both ran
if iref_slow > 0
  if iref_fast > 0
    let iref_ua = iref_slow_ua
    if iref_fast_ua < iref_ua
      let iref_ua = iref_fast_ua
    end
    echo "iref_ua = $&iref_ua"
  end
end
.endc
.end
