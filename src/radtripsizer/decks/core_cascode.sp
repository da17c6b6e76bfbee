uvlo core with its cascodes: balance VIN and bias current over temperature
* ------------------------------------------------------------------------------
* core_cascode.sp    Core balance with sg13_hv_nmos cascodes on both collectors
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib mos_tt
.lib cornerHBT.lib hbt_typ
.lib cornerRES.lib res_typ
.include @NETLIST@

* bases at VIN, cascode gates at a fixed multiple of VIN
Vin   vin  0 @VIN_START@
Ecas  vcas 0 vin 0 @VCAS_RATIO@

* both drains held at one voltage through current meters
Vdrain drain 0 @VDRAIN@
Vd1    drain d1 0
Vd2    drain d2 0

* cascodes MC1 and MC2, bulk on the substrate
XMC1 d1 vcas c1 0 sg13_hv_nmos w=@CASCODE_W@ l=@CASCODE_L@ ng=1
XMC2 d2 vcas c2 0 sg13_hv_nmos w=@CASCODE_W@ l=@CASCODE_L@ ng=1

* core cell, its VSS port on ground or lifted by extra rhigh units
Xcore vin c1 c2 @CELL_VSS@ @CELL@
@LIFT@

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc

.end
