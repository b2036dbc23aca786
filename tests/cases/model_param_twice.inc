* two values for one parameter
.param arm_mismatch = 1.5m
.param arm_mismatch = 2m
