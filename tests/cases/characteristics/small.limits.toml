# A small specification part in the form of signoff/labhar.limits.toml
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.6
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.3
temp = 85

[[spec]]
name = "droop"
figure = "droop.droop_mv"
max = 150
unit = "mV"
about = "Rail droop for a 10 to 30 uA load step on 2 ns edges"

[[spec]]
name = "reset_rise_mc"
figure = "por.v_rise"
min = 1.92
max = 2.08
unit = "V"
about = "Rising reset threshold, 30 mismatch samples"
samples = 30

[[spec]]
name = "idle_power"
figure = "idle.p_uw"
max = 20
unit = "uW"
about = "Power from a 2.5 V storage node with no RF input and no load"
corners = ["tt"]

[[spec]]
name = "regulate_m6dbm"
figure = "chain_m6.rail_err_pct"
max = 3
unit = "%"
about = "Rail error from 1.2 V at -6 dBm, 10 uA load"
stretch = true
