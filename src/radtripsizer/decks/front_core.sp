uvlo_core differential transconductance at balance
* ------------------------------------------------------------------------------
* front_core.sp    d(IC1 - IC2)/dVIN of the sized core at balance
* ------------------------------------------------------------------------------
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@

@CORE@

* bases at VIN, collectors held where the cascodes put them
Vin  vin 0 @VIN_START@
Vcol col 0 @VCOL@
Vc1  col c1 0
Vc2  col c2 0
Xcore vin c1 c2 0 @CELL@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
dc Vin @VIN_START@ @VIN_STOP@ @VIN_STEP@
let ic1 = i(Vc1)
let ic2 = i(Vc2)
let imbalance = ic1 - ic2
let slope = deriv(imbalance)
meas dc vin_cross find v(vin) when imbalance=0
meas dc ic_cross find ic1 when imbalance=0
meas dc slope_cross find slope when imbalance=0
let vin_balance = vin_cross
let ic_balance = ic_cross
let gm_core = slope_cross
print vin_balance
print ic_balance
print gm_core
.endc

.end
