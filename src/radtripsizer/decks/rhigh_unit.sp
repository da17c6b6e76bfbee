rhigh unit resistance at one temperature
* ------------------------------------------------------------------------------
* rhigh_unit.sp    Operating point of one rhigh unit
* ------------------------------------------------------------------------------
.lib cornerRES.lib res_typ

* unit forced at the few mV it carries in the core strings
Vforce top 0 @VFORCE@
XRunit top 0 0 rhigh w=@W@ l=@L@ b=0

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
let r_unit = v(top) / abs(i(Vforce))
print r_unit
.endc

.end
