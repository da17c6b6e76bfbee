# two rows named hysteresis
[[spec]]
name = "trip_rise"
min  = 2.80
max  = 3.00

[[spec]]
name = "hysteresis"
min  = 100
max  = 200

[[spec]]
name = "hysteresis"
min  = 90
max  = 210
