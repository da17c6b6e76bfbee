uvlo core balance VIN with and without collector-substrate leakage
* ------------------------------------------------------------------------------
* currents_shift.sp    Balance shift caused by the junction leakage
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ

@CORE@

* bases at VIN, collectors held near VIN through current meters
Vin vin 0 @VIN_START@
Vcol col 0 @VCOL@

* first copy: every substrate on VSS, so both collector junctions leak
Vleak1 col cl1 0
Vleak2 col cl2 0
Xleak vin cl1 cl2 0 0 0 @CELL@

* second copy: each substrate held at its own collector, so no substrate junction leaks
Vfree1 col cf1 0
Vfree2 col cf2 0
Xfree vin cf1 cf2 0 cf1 cf2 @CELL@

* starting guess at the first sweep point, for the same reason as in the
* quiescent bench: the operating point otherwise takes a long gmin stepping
.nodeset v(xleak.e)=@VE_GUESS@ v(xfree.e)=@VE_GUESS@ v(xleak.e2)=@VE2_GUESS@ v(xfree.e2)=@VE2_GUESS@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
* the default reltol of 1e-3 can stop the operating point short by a few
* tenths of a mV at VIN, more than the figures read here may carry
option reltol=1e-5
dc Vin @VIN_START@ @VIN_STOP@ @VIN_STEP@
let imbalance_leak = i(Vleak1) - i(Vleak2)
let imbalance_free = i(Vfree1) - i(Vfree2)
meas dc cross_leak find v(vin) when imbalance_leak=0
meas dc cross_free find v(vin) when imbalance_free=0
let vin_leak = cross_leak
let vin_free = cross_free
print vin_leak
print vin_free
.endc

.end
