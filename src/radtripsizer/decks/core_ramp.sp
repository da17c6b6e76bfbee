core transient: a 1 ms ramp of VIN with the collectors held
* ------------------------------------------------------------------------------
* core_ramp.sp    One transient of the generated core netlist, one thread
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include @NETLIST@

* VIN rises through balance while both collectors sit at 1.5 V
Vin  vin 0 PWL(0 0 1m @VIN_TOP@)
Vcol col 0 1.5
Vc1  col c1 0
Vc2  col c2 0
Xcore vin c1 c2 0 @CELL@

.control
set num_threads=1
set numdgt=10
option temp=27
tran 1u 1m
meas tran ic1_end find i(Vc1) at=1m
meas tran ic2_end find i(Vc2) at=1m
let steps = length(time)
print steps
rusage all
.endc

.end
