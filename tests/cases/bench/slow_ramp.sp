uvlo slow ramp: each trip crossed at 0.01 V/ms from a settled start
* ------------------------------------------------------------------------------
* slow_ramp.sp    Trips at a ramp ten times slower than the ramp bench
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-4

* points from benchchecks.slow_points around the trips of a bench run
Vdd  VDD 0 pwl(@POINTS@)
Xdut VDD 0 PGOOD uvlo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u @STOP@ 0 2u
wrdata ramp_trips.txt v(vdd) v(pgood)
.endc

.end
