* CODE PINS
* Each D pin through 1 kOhm from a source that the trim search alters; code 64 until it runs.
vd0 d0_source 0 0
vd1 d1_source 0 0
vd2 d2_source 0 0
vd3 d3_source 0 0
vd4 d4_source 0 0
vd5 d5_source 0 0
vd6 d6_source 0 {vdd}
rd0 d0_source d0 1k
rd1 d1_source d1 1k
rd2 d2_source d2 1k
rd3 d3_source d3 1k
rd4 d4_source d4 1k
rd5 d5_source d5 1k
rd6 d6_source d6 1k
