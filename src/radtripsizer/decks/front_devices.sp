uvlo front-end device operating points
* ------------------------------------------------------------------------------
* front_devices.sp    Operating points of front-end devices at their bias
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib @MOS@

Vdd vdd 0 @VDD@

@DEVICES@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
@FIGURES@
.endc

.end
