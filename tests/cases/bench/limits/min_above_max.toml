# hysteresis limits in the wrong order
[[spec]]
name = "trip_rise"
min  = 2.80
max  = 3.00

[[spec]]
name = "hysteresis"
min  = 200
max  = 100
