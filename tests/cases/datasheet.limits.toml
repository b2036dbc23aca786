kind = "models"
kit = "sky130"

[models]
no_liberty = "a test configuration of the datasheet generator"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27
params = {vexc = 0.3}

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.1
temp = 0
res = "high"
cap = "high"
params = {vexc = 0.3}

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.1
temp = 70
res = "high"
cap = "high"
params = {vexc = 0.3}

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.3
temp = 70
res = "low"
cap = "low"
params = {vexc = 0.3}

[[corner]]
name = "ff_hot_1v1"
process = "ff"
vdd = 1.1
temp = 70
res = "high"
cap = "high"
params = {vexc = 0.3}

[[spec]]
name = "gain"
figure = "ac.gain_1k"
min = 28.8
max = 31.2
unit = "V/V"
about = "gain at 1 kHz"

[[spec]]
name = "bandwidth"
figure = "ac.bw_khz"
min = 20
unit = "kHz"
about = "closed-loop bandwidth"

[[spec]]
name = "dac_dnl"
figure = "dac.dnl_lsb"
max = 0.5
unit = "LSB"
corners = ["tt"]
reason = "a test"
about = "DAC DNL"

[[spec]]
name = "model_code"
figure = "model.code_err"
max = 1
unit = "codes"
about = "model against transistors"

[[spec]]
name = "cmrr_50hz_stretch"
figure = "ac.t0"
min = 95
unit = "dB"
stretch = true
about = "a stretch row on the loop gain"
