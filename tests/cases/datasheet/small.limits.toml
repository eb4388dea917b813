# Small configuration for the datasheet table's tests: three corners and one row of each kind
kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.71
temp = 100

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.89
temp = 0

[[spec]]
name = "transimpedance"
figure = "ac.transimpedance_dbohm"
min = 80
unit = "dBohm"
about = "midband transimpedance"

[[spec]]
name = "noise"
figure = "noise.input_noise_ua"
max = 0.7
unit = "uA rms"
corners = ["tt", "ss_hot"]
about = "input-referred noise"

[[spec]]
name = "offset"
figure = "offset.residual_ua"
min = -2
max = 2
unit = "uA"
samples = 30
statistic = "3sigma"
corners = ["tt"]
about = "residual offset"

[[spec]]
name = "test_code_mismatch"
figure = "test_mode.code_error_ua"
max = 1.5
unit = "uA"
samples = 5
corners = ["tt"]
about = "code error over seeds"

[[spec]]
name = "model_agreement"
figure = "model.bandwidth_error_pct"
max = 10
unit = "%"
about = "model against transistors"

[[spec]]
name = "controller_bench"
figure = "controller.errors"
max = 0
unit = "errors"
corners = ["tt"]
about = "self-checking bench"

[[spec]]
name = "jitter"
figure = "eye.dj_ui"
max = 0.1
unit = "UI"
stretch = true
about = "deterministic jitter"
