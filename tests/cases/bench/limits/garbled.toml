# a limits file cut in the middle of a row
[[spec]]
name = "trip_rise
min  = 2.80
