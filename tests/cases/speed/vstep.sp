uvlo supply step of 100 mV from 2.5 V with PGOOD low: VIN at once and settled
* ------------------------------------------------------------------------------
* vstep.sp    VIN share of a supply step, against the cmim chain
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-4
Vdd   VDD  0 pwl(0 0 1u 0 21u 2.5 100u 2.5 100.01u 2.6 200u 2.6)
Xdut  VDD 0 PGOOD uvlo

.control
set num_threads=1
tran 2n 200u 0 20n uic
meas tran vin_before find v(xdut.vin) at=99.9e-6
meas tran vin_at_once find v(xdut.vin) at=100.03e-6
meas tran vin_settled find v(xdut.vin) at=199e-6
meas tran pgood_at_end find v(pgood) at=199e-6
let step_share = (vin_at_once - vin_before) / 0.1
let settled_share = (vin_settled - vin_before) / 0.1
print step_share
print settled_share
let pgood_end = pgood_at_end
print pgood_end
.endc

.end
