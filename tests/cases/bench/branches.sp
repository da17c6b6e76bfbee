uvlo branches: supply current beside the current of every device on VDD
* ------------------------------------------------------------------------------
* branches.sp    Quiescent bench with the branch currents on VDD saved
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-4

* stimulus and window of benches/quiescent.sp
Vdd  VDD 0 pwl(0 0 1u 0 21u {vdd})
Xdut VDD 0 PGOOD uvlo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save i(vdd) @VECTORS@
tran 0.1u 221u 0 1u
wrdata quiescent.txt i(vdd)
wrdata branches.txt @VECTORS@
.endc

.end
