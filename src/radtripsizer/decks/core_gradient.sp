uvlo_core balance VIN with and without a sheet gradient across R1 and R2
* ------------------------------------------------------------------------------
* core_gradient.sp    Trip shift of a linear rhigh gradient
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.options reltol=1e-7 vntol=1e-10 abstol=1e-16

* the core as generated, and a copy whose units follow the gradient
@CORES@

* bases at VIN, collectors held near VIN through current meters
Vin  vin 0 @VIN_START@
Vcol col 0 @VCOL@
Vf1  col f1 0
Vf2  col f2 0
Vg1  col g1 0
Vg2  col g2 0
XFLAT   vin f1 f2 0 core_flat
XGRADED vin g1 g2 0 core_graded

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
dc Vin @VIN_START@ @VIN_STOP@ @VIN_STEP@
let flat = i(Vf1) - i(Vf2)
let graded = i(Vg1) - i(Vg2)
meas dc cross_flat find v(vin) when flat=0
meas dc cross_graded find v(vin) when graded=0
let vin_flat = cross_flat
let vin_graded = cross_graded
print vin_flat
print vin_graded
.endc

.end
