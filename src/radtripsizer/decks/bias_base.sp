uvlo core base current at VINREF
* ------------------------------------------------------------------------------
* bias_base.sp    Base current that the core draws from the VIN tap
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include @NETLIST@

* bases at VINREF, collectors held at VIN through current meters
Vin  vin 0 @VINREF@
Vcol col 0 @VINREF@
Vc1  col c1 0
Vc2  col c2 0
Xcore vin c1 c2 0 @CELL@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
let base_current = -i(Vin)
let ic1 = i(Vc1)
let ic2 = i(Vc2)
print base_current
print ic1
print ic2
.endc

.end
