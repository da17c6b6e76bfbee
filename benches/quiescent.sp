uvlo quiescent: supply current settled at {vdd}
* ------------------------------------------------------------------------------
* quiescent.sp    Settled supply current of the uvlo block
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-4

* up in 20 us, settled for 100 us, then averaged over the last 100 us. The
* maximum step is 0.1 us: with 1 us, Gear's method held both latches at their
* balance point after the power-up crossed the trip, and the run read hundreds
* of uA with both outputs low (SR-9)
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
