Off-state drain leakage of MOS devices at one MOS corner
* ------------------------------------------------------------------------------
* currents_mos.sp    Drain leakage of off sg13_hv devices
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib @MOS@

* every device off with the full supply across drain and source; a meter in
* each drain reads its leakage
Vdd vdd 0 @VDD@
@MOS_DEVICES@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
@MOS_FIGURES@
.endc

.end
