# A small configuration for the results table's tests.

kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "slow_cold"
process = "ss"
vdd = 3.135
temp = -40

[[corner]]
name = "fast_hot"
process = "ff"
vdd = 3.465
temp = 85

[[spec]]
name = "gain"
figure = "compress.gain_db"
min = 10
unit = "dB"
about = "small-signal gain"

[[spec]]
name = "vce_dc_mismatch"
figure = "dcop.vce_error_pct"
max = 8
unit = "%"
samples = 3
corners = ["slow_cold", "fast_hot"]
about = "largest DC Vce error"

[[spec]]
name = "gain_sigma"
figure = "sparam.s21_db"
statistic = "sigma"
max = 0.3
unit = "dB"
samples = 3
corners = ["slow_cold", "fast_hot"]
about = "standard deviation of S21"

[[spec]]
name = "model_agreement"
figure = "model.pout_error_db"
max = 0.5
unit = "dB"
about = "model against transistors"

[[spec]]
name = "psat"
figure = "compress.psat_dbm"
min = 12
unit = "dBm"
stretch = true
corners = ["tt"]
about = "saturated output power"
