uvlo latch load response to a collector-current step
* ------------------------------------------------------------------------------
* front_load_step.sp    Diode-node crossing after a near step at the core
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib @MOS@

Vdd vdd 0 @VDD@

* collector currents I + x/2 and I - x/2, x stepped from -dIC to +dIC
I1 d1 0 PWL(0 @IC1_BEFORE@ @T_STEP@ @IC1_BEFORE@ @T_END_STEP@ @IC1_AFTER@)
I2 d2 0 PWL(0 @IC2_BEFORE@ @T_STEP@ @IC2_BEFORE@ @T_END_STEP@ @IC2_AFTER@)

* latch load
@LOAD@

* gain-stage gates on the diode nodes, drains held at mid-supply
Vsink sink 0 @VSINK@
@GATES@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
tran @T_PRINT@ @T_STOP@
let vdiff = v(d1) - v(d2)
meas tran t_cross when vdiff=0 cross=1 td=@T_STEP@
let load_time = t_cross - @T_STEP@
print load_time
.endc

.end
