# limits of the plot readers' test
kind = "models"

[[corner]]
name = "tt"
vdd = 1.2

[[corner]]
name = "ss_cold"
vdd = 1.08

[[spec]]
name = "conv_gain"
figure = "gain.gain_db"
min = 15
unit = "dB"

[[spec]]
name = "load_imbalance"
figure = "calibration.imbalance_db"
max = -40
corners = ["tt", "ss_cold"]
samples = 8

[[spec]]
name = "trim_step"
min = 0.1   # share of R0
max = 0.35
