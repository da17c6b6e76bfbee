# ------------------------------------------------------------------------------
# hysteresis_below_supply.toml    Bad specification case: hysteresis below supply
# ------------------------------------------------------------------------------

block = "uvlo"
kit   = "ihp-sg13g2"

# trips at VDD
[trip]
rise_v        = 1.10
hysteresis_mv = 150

# PGOOD is defined from min_v upward
[supply]
min_v     = 1.0
nominal_v = 3.3
max_v     = 3.63

[temperature]
min_c = -40
max_c = 125

# Q2 is N units a tile, K tiles; current is IC1 = IC2 at balance
[core]
n                 = 4
k                 = 1
current_ua        = 0.5
resistor_width_um = 2.0
