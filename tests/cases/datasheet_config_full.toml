# datasheet generator test: a configuration with the model's bench
include = "tests/cases/datasheet.limits.toml"

[library]
cells = ["gg_bias", "gg_dda", "gg_fbstring", "gg_dac", "gg_comp"]
schematic = "cells/{cell}.spice"

[[cell]]
name = "gg_dda"
layout = "build/layout/gg_dda.gds"
parasitics = "c"

[[bench]]
name = "ac"
deck = "benches/ac.sp"

[[bench]]
name = "dac"
deck = "benches/dac.sp"

[[spec]]
name = "gain_mismatch"
figure = "ac.gain_1k"
min = 28.8
max = 31.2
unit = "V/V"
samples = 3
corners = ["tt"]
reason = "a test"
about = "gain over draws"

[[bench]]
name = "taps"
deck = "benches/taps.sp"

[[bench]]
name = "drift"
deck = "benches/drift.sp"

[[spec]]
name = "drift_residual_cold"
figure = "drift.vos_0c_mv"
min = -0.75
max = 0.75
unit = "mV"
at = {temp = 27}

[[spec]]
name = "drift_residual_hot"
figure = "drift.vos_70c_mv"
min = -0.75
max = 0.75
unit = "mV"
at = {temp = 27}

[[bench]]
name = "model"
command = "true"
cell = ["gg_dda"]
