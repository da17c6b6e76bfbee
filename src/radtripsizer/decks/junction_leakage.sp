npn13G2 collector-substrate leakage of a unit and of a Q2 device
* ------------------------------------------------------------------------------
* junction_leakage.sp    Off devices with the collector held above the substrate
* ------------------------------------------------------------------------------
.lib cornerHBT.lib hbt_typ

* base and emitter on the substrate, so only the junctions carry current
Vcol col 0 @VCOL@
Vunit col cu 0
Vdevice col cd 0
XQunit cu 0 0 0 npn13G2 Nx=1 selft=0
XQdevice cd 0 0 0 npn13G2 Nx=@NX@ selft=0

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
let leak_unit = i(Vunit)
let leak_device = i(Vdevice)
print leak_unit
print leak_device
.endc

.end
