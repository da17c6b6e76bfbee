@CELL@ balance VIN at one temperature
* ------------------------------------------------------------------------------
* core_balance.sp    VIN where IC1 = IC2 in the generated core
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

@CORE@

* bases at VIN, collectors held near VIN through current meters
Vin   vin 0 @VIN_START@
Vcol  col 0 @VCOL@
Vc1   col c1 0
Vc2   col c2 0
XCORE vin c1 c2 0 @CELL@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
dc Vin @VIN_START@ @VIN_STOP@ @VIN_STEP@
let ic1 = i(Vc1)
let ic2 = i(Vc2)
let imbalance = ic1 - ic2
meas dc vin_cross find v(vin) when imbalance=0
meas dc ic1_cross find ic1 when imbalance=0
let vinref = vin_cross
let ic_balance = ic1_cross
print vinref
print ic_balance
.endc

.end
