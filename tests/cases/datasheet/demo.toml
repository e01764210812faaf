[[corner]]
name = "tt"
process = "tt"
vdd = 1.80
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.71
temp = -20
res = "high"
cap = "high"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.89
temp = 100
res = "low"
cap = "low"

[[bench]]
name = "vco_tune"
deck = "benches/vco_tune.sp"

[[spec]]
name = "gain"
figure = "adc_cal.gain_error_pct"
min = -5
max = 5
unit = "%"

[[spec]]
name = "vco_step"
figure = "vco_tune.max_step_pct"
max = 2
unit = "%"

[[spec]]
name = "power"
figure = "adc_fixed.power_mw"
max = 5.4
unit = "mW"
corners = ["tt"]

[[spec]]
name = "offset_spread"
figure = "front_offset.offset_mv"
min = -14.7
max = 14.7
samples = 30
statistic = "3sigma"
unit = "mV"
