amp standby figures test: a stand-in macro whose current is known on and off
* bench standby
* With EN high the stand-in bias draws 20 uA; with EN low 50 nA plus 1 uA decaying from EN's fall with a
* time constant of 20 us. Over the window 110 to 150 us the mean is 0.05 + 0.5 (e^-2.5 - e^-4.5) = 0.08549 uA,
* its first half 0.05 + e^-2.5 - e^-3.5 = 0.10189 uA and its second 0.05 + e^-3.5 - e^-4.5 = 0.06909 uA, so
* halves swapped, a window read before the fall or a current in mA or nA fails. OUT rests at 5 mV.
* expect idd_on_ua 20.0 0.05
* expect idd_ua 0.08549 0.0005
* expect idd_first_ua 0.10189 0.0005
* expect idd_last_ua 0.06909 0.0005
* expect v_out_mv 5.0 0.05
* expect v_vbp_mv 1200 1
* expect v_vn_mv 0 0.01
* expect v_enb_bias_mv 1200 1
.param arm_mismatch = 0
.param vexc=0.3

.subckt gg_bias VDD VSS EN VBP
bsup VDD VSS i = v(EN) > 0.6 ? 20u : 50n + 1u*exp(-(time - 60u)/20u)
bvbp VBP VSS v = v(EN) > 0.6 ? 0.6 : v(VDD)
rvn VN VSS 1meg
rs S VSS 1meg
benb ENB VSS v = v(EN) > 0.6 ? 0 : v(VDD)
.ends gg_bias

.subckt gg_dda VDD VSS INP INN FB REF OUT VBP
* on: OUT at 0.6 V; off: 5 mV, so that a level read in V and not in mV shows
bout N0 VSS v = v(VBP) < 0.9 ? 0.6 : 0.005
rout N0 OUT 1k
rx X VSS 1meg
ry Y VSS 1meg
rss SS VSS 1meg
rsf SF VSS 1meg
.ends gg_dda

.subckt gg_fbstring VDD VSS OUT FB GT0 GT1 GT2
efb FB VSS OUT VSS {1/30}
.ends gg_fbstring

.subckt gg_dac VDD VSS EN D0 D1 D2 D3 D4 D5 D6 REF MID
eref REF VSS EN VSS 0.01
emid MID VSS EN VSS 0.5
renb ENB VSS 1meg
.ends gg_dac

.subckt gg_comp VDD VSS CLK INP INN Q
rq Q VSS 1meg
rxp XP VDD 1meg
rxn XN VDD 1meg
.ends gg_comp
