sg13_hv_nmos cascode VGS with body effect at one MOS corner
* ------------------------------------------------------------------------------
* bias_cascode.sp    Cascode source follower at the core current
* ------------------------------------------------------------------------------
.lib cornerMOShv.lib @MOS@

* gate held, source drawn at the collector current, bulk at VSS; a second
* device one gate step higher gives the source-follower gain
Vd     d 0 @VDRAIN@
Vgate  g 0 @VGATE@
Isrc   s 0 @CURRENT@
XMC    d g s 0 sg13_hv_nmos w=@W@ l=@L@ ng=1
Vgate2 g2 0 @VGATE2@
Isrc2  s2 0 @CURRENT@
XMC2   d g2 s2 0 sg13_hv_nmos w=@W@ l=@L@ ng=1

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc

.end
