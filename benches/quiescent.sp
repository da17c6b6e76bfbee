uvlo quiescent: supply current settled at {vdd}
* ------------------------------------------------------------------------------
* quiescent.sp    Settled supply current of the uvlo block
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-5

* up in 20 us, settled for 100 us, then averaged over the last 100 us. The
* maximum step is 0.1 us: with 1 us, Gear's method held both latches at their
* balance point after the power-up crossed the trip, and the run read hundreds
* of uA with both outputs low (SR-9). reltol is 1e-5, ten times tighter than
* the ramp bench's: at 1e-4 ngspice stopped at one of the 81 points at the
* power-up decision (DR-19), and the run is short enough to pay the 35 % more
Vdd  VDD 0 pwl(0 0 1u 0 21u {vdd})
Xdut VDD 0 PGOOD uvlo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
* every pass starts from the all-zero state at VDD = 0 (uic): the
* operating point at 0 V fails once the cmim are in the block
tran 0.1u 221u 0 0.1u uic
wrdata quiescent.txt i(vdd)
.endc

.end
