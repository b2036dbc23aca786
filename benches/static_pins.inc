* STATIC PINS
* Tap 4 (GT = 100), code 64 (D6 only), comparator clock low, each through 1 kOhm.
rgt0 gt0 0 1k
rgt1 gt1 0 1k
rgt2 gt2 vdd 1k
rd0 d0 0 1k
rd1 d1 0 1k
rd2 d2 0 1k
rd3 d3 0 1k
rd4 d4 0 1k
rd5 d5 0 1k
rd6 d6 vdd 1k
rclk cmp_clk 0 1k
