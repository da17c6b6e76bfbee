MH on-resistance and the divider unit at one corner
* ------------------------------------------------------------------------------
* bias_switch.sp    MH at its gate drive, and one rhigh divider unit
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib @MOS@
.lib cornerRES.lib @RES@

* MH with its gate at VDD and a drain drop of about a millivolt
Vgate g 0 @VGATE@
Vds   x 0 @VDS@
XMH   x g 0 0 sg13_hv_nmos w=@W@ l=@L@ ng=1

* one divider unit at the few mV it carries
Vunit u 0 @VUNIT@
XRu   u 0 0 rhigh w=@UNIT_W@ l=@UNIT_L@ b=0

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc

.end
