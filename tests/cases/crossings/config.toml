include = "tests/cases/crossings/case.limits.toml"

[[corner]]
name = "fs_hot_lv"
process = "fs"
vdd = 1.71
temp = 85

[[spec]]
name = "stopband"
figure = "lpf.stop_min_db"
min = 35.0
unit = "dB"
