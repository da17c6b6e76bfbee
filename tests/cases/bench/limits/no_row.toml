# trip_rise only; the hysteresis row is missing
[[spec]]
name = "trip_rise"
min  = 2.80
max  = 3.00
