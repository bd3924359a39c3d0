# Sign-off configuration for the datasheet tests

name = "driver"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.0
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 3.6
temp = 85
res = "bcs"
cap = "bcs"

[[bench]]
name = "burst"
deck = "benches/burst.sp"

[[spec]]
name = "rise"
about = "Rise of load current"
figure = "burst.rise_ps"
max = 250
unit = "ps"

[[spec]]
name = "fall"
about = "Fall of load current"
figure = "burst.fall_ps"
max = 250
unit = "ps"

[[spec]]
name = "full_scale"
about = "Full scale, with mismatch"
figure = "burst.full_scale_ma"
min = 28.8
max = 35.2
unit = "mA"
samples = 3

[[spec]]
name = "handover"
about = "Least summed switch current"
figure = "burst.handover_pct"
min = 90
unit = "%"

[[spec]]
name = "model_agreement"
about = "Model rise against the circuit"
figure = "model.rise_error_pct"
max = 15
unit = "%"

[[spec]]
name = "pulse_error"
about = "Pulse-width error, model"
figure = "model.pulse_error_ps"
max = 60
unit = "ps"
stretch = true
