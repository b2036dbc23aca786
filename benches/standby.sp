gimgauge standby: supply current of the whole macro with EN low, after it ran with EN high

* SUPPLY
* Up in 10 us; EN follows it, runs the macro for 50 us and falls at 60 us. The window starts 50 us after
* the fall, when OUT, MID and VBP have long settled.
.param t_ramp = 10u
.param t_fall = 60u
vsupply vdd 0 pwl(0 0 {t_ramp} {vdd})

* BRIDGE
* On its own source, so the supply current leaves it out
.include benches/bridge_imbalance.inc
vexcite exc 0 {vexc}
rinp_low inp 0 {1k*(1 + arm_mismatch)}
rinp_high exc inp {1k*(1 - arm_mismatch)}
rinn_low inn 0 {1k*(1 - arm_mismatch)}
rinn_high exc inn {1k*(1 + arm_mismatch)}

* STATIC PINS
* Tap 4, code 64 and the comparator clock low (its latch held in reset), each through 1 kOhm from the
* ramping supply
rgt0 gt0 0 1k
rgt1 gt1 0 1k
rgt2 gt2 vdd 1k
rclk cmp_clk 0 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 vdd 1k

* ENABLE
* From its own source through 1 kOhm, with a 10 ns edge
ven en_source 0 pwl(0 0 {t_ramp} {vdd} {t_fall} {vdd} {t_fall + 10n} 0)
ren en_source en 1k
cen en 0 5f

* MACRO
.include cells/gg_analog.spice
xmacro vdd 0 en inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.save v(vdd) v(en) v(out) i(vsupply) v(xmacro.ref) v(xmacro.mid) v(xmacro.fb) v(xmacro.vbp)
.save v(xmacro.xbias.vn) v(xmacro.xbias.s) v(xmacro.xbias.enb) v(xmacro.xdac.enb)
.save v(xmacro.xdda.x) v(xmacro.xdda.y) v(xmacro.xdda.ss) v(xmacro.xdda.sf)
.save v(xmacro.xcomp.xp) v(xmacro.xcomp.xn)

.control
tran 100n 150u 0 200n
let t_on_from = 40e-6
let t_fall = 60e-6
let t_from = 110e-6
let t_to = 150e-6

* NODES READ
* Each copy fails alone where the extraction has no such net.
let node_out = v(out)
let node_ref = v(xmacro.ref)
let node_mid = v(xmacro.mid)
let node_fb = v(xmacro.fb)
let node_vbp = v(xmacro.vbp)
let node_vn = v(xmacro.xbias.vn)
let node_s = v(xmacro.xbias.s)
let node_enb_bias = v(xmacro.xbias.enb)
let node_enb_dac = v(xmacro.xdac.enb)
let node_x = v(xmacro.xdda.x)
let node_y = v(xmacro.xdda.y)
let node_ss = v(xmacro.xdda.ss)
let node_sf = v(xmacro.xdda.sf)
let node_xp = v(xmacro.xcomp.xp)
let node_xn = v(xmacro.xcomp.xn)
.endc

.include benches/standby_figures.inc
.end
