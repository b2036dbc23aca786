gimgauge cmrr: 50 Hz common-mode rejection of the closed loop at gain 30

* SUPPLY
vsupply vdd 0 {vdd}

* BRIDGE
* The whole bridge rides on vcm, so both inputs move together through their 500 Ohm.
* The differential run uses the lower arms instead, half on each.
vcm foot 0 dc 0 ac 0
vexcite exc foot {vexc}
rinp_high exc inp 1k
rinp_low inp inp_foot 1k
vsig_p inp_foot foot dc 0 ac 0
rinn_high exc inn 1k
rinn_low inn inn_foot 1k
vsig_n inn_foot foot dc 0 ac 0

.include benches/static_pins.inc

* AMPLIFIER
xdut vdd 0 inp inn out gt0 gt1 gt2 d0 d1 d2 d3 d4 d5 d6 cmp_clk cmp_q gg_analog
cload out 0 20p

.include cells/gg_analog.spice

.save v(out) v(inp) v(inn)

.control
* Each ac opens a plot of its own, so the two gains are kept in the constants plot.
setplot const
let a_dm = 0
let a_cm = 0

* DIFFERENTIAL
alter @vsig_p[acmag] = 0.5
alter @vsig_n[acmag] = -0.5
ac lin 1 50 50
let gain_dm = mag(v(out)/(v(inp) - v(inn)))
let const.a_dm = gain_dm

* COMMON MODE
alter @vsig_p[acmag] = 0
alter @vsig_n[acmag] = 0
alter @vcm[acmag] = 1
ac lin 1 50 50
let gain_cm = mag(v(out)/((v(inp) + v(inn))/2))
let const.a_cm = gain_cm

setplot const
if a_dm > 1
  if a_cm > 0
    let cmrr_db = 20*log10(a_dm/a_cm)
    echo "gain_dm_50hz = $&a_dm"
    echo "cmrr_db = $&cmrr_db"
  end
end
.endc
.end
