* STATIC PINS
* Tap 4 (GT = 100), the comparator clock low and EN high, each through 1 kOhm.
rgt0 gt0 0 1k
rgt1 gt1 0 1k
rgt2 gt2 vdd 1k
rclk cmp_clk 0 1k
ren en vdd 1k
