[[spec]]
name = "carry"
figure = "carry.carry_pct"
max = 1.5
unit = "%"

[[spec]]
name = "stability"
figure = "stability.pm_deg"
min = 45
unit = "deg"

[[spec]]
name = "power"
figure = "channel.power_mw"
max = 0.9
corners = ["tt"]

[[spec]]
name = "dnl"
figure = "dnl.dnl_lsb"
max = 0.6
samples = 2
