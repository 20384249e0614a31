# Small configuration for tests/test_wires2x.py: two corners and the rows of two margins.

[[corner]]
name = "tt_0p700v_25c"
process = "tt"
vdd = 0.700
temp = 25

[[corner]]
name = "ss_0p665v_125c"
process = "ss"
vdd = 0.665
temp = 125

[[spec]]
name = "eye_height"
figure = "lane.inner_eye_mv"
min = 50
unit = "mV"
corners = ["ss_0p665v_125c"]

[[spec]]
name = "eye_height_other"
figure = "lane.inner_eye_mv"
min = 50
unit = "mV"
stretch = true
corners = ["tt_0p700v_25c"]

[[spec]]
name = "eye_height_doubled"
figure = "lane.inner_eye_mv"
min = 50
unit = "mV"
stretch = true
at = { wirefactor = 2.0 }

[[spec]]
name = "duty"
figure = "clock.duty_pct"
min = 48
max = 52
unit = "%"

[[spec]]
name = "duty_doubled"
figure = "clock.duty_pct"
min = 48
max = 52
unit = "%"
stretch = true
at = { wirefactor = 2.0 }

[[spec]]
name = "capture_margin"
figure = "lane.level1_margin_ps"
min = 0
unit = "ps"
at = { wirefactor = [1.0, 2.0] }
