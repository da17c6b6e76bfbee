uvlo core and divider current at one quiescent point, PGOOD high
* ------------------------------------------------------------------------------
* currents_core.sp    Core current into VSS with VIN set by the divider
* ------------------------------------------------------------------------------
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@
.include @NETLIST@

* divider string VDD - RA - VCAS - RB - VIN - RC - X - RH - VSS; MH is open
Vdd vdd 0 @VDD@
@DIVIDER@
Vlow low 0 0

* collectors held a fixed step above VIN, as the cascodes hold them
Ecol col step vin 0 1
Vstep step 0 @VCE@
Vc1 col c1 0
Vc2 col c2 0
Xcore vin c1 c2 vss @CELL@
Vvss vss 0 0

* starting guess from the prediction; without it the operating point falls
* back to a long gmin stepping through the many npn13G2 instances
.nodeset v(vin)=@VIN_GUESS@ v(xcore.e)=@VE_GUESS@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
* the default reltol of 1e-3 can stop the operating point short by a few
* tenths of a mV at VIN, more than the figures read here may carry
option reltol=1e-5
op
let core_current = i(Vvss)
let divider_current = i(Vlow)
let vin_tap = v(vin)
print core_current
print divider_current
print vin_tap
.endc

.end
