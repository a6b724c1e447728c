include = "signoff/small.limits.toml"

[library]
cells = ["stack", "match"]
schematic = "spice/{cell}.sp"

[[spec]]
name = "model_gain"
figure = "model_ss.gain_db"
min = 10
unit = "dB"
about = "small-signal gain"

[[spec]]
name = "bias_window"
figure = "dcop.ibias_ma"
min = 15
max = 17
unit = "mA"
about = "bias current"

[[cell]]
name = "stack"
layout = "build/gds/stack.gds"
