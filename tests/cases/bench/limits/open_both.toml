# a hysteresis row with neither limit
[[spec]]
name = "trip_rise"
min  = 2.80
max  = 3.00

[[spec]]
name = "hysteresis"
unit = "mV"
