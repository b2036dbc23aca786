* BRIDGE IMBALANCE
* Arms +,-,-,+ at 0.15 % for +0.45 mV, shared by every bench whose code must be the calibration's.
.param arm_mismatch = 1.5m
