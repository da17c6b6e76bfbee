rhigh units of the core and the divider at one resistor corner
* ------------------------------------------------------------------------------
* currents_rhigh.sp    rhigh unit resistance over temperature at one corner
* ------------------------------------------------------------------------------
.lib cornerRES.lib @RES@

* each unit forced at about the voltage it carries in its own string
Vcore core 0 @V_CORE@
XRcore core 0 0 rhigh w=@W_CORE@ l=@L_CORE@ b=0
Vdivider divider 0 @V_DIVIDER@
XRdivider divider 0 0 rhigh w=@W_DIVIDER@ l=@L_DIVIDER@ b=0

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc

.end
