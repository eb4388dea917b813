include = "tests/cases/datasheet/small.limits.toml"

[[spec]]
name = "level_shift_match"
figure = "open_loop.level_shift_mismatch_mv"
max = 2.8
unit = "mV"
samples = 30
statistic = "sigma"
corners = ["tt"]
about = "level shift mismatch"

[[spec]]
name = "gbw_advantage"
figure = "gbw_advantage.ratio"
min = 1
unit = "x"
about = "gain cell against the pair"
