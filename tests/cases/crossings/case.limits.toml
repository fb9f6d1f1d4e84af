[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "thd"
figure = "thd.thd_pct"
max = 1.0
unit = "%"

[[spec]]
name = "startup"
figure = "startup.settle_us"
max = 5.0
unit = "us"

[[spec]]
name = "main_tt"
figure = "lpf.f0_mid_err_pct"
min = -5.0
max = 5.0
corners = ["tt"]

[[spec]]
name = "main"
figure = "lpf.stop_db"
min = 35.0
unit = "dB"

[[spec]]
name = "out_pole"
figure = "lpf.pole_mhz"
min = 30.0
unit = "MHz"
at = { temp = [-40, 85] }
