npn13G2 collector leakage at one HBT corner
* ------------------------------------------------------------------------------
* currents_leakage.sp    Collector junction leakage of units and Q2 devices
* ------------------------------------------------------------------------------
.lib cornerHBT.lib @HBT@

* off npn13G2: base and emitter on the substrate, collector held above it, so
* the collector meter reads the substrate junction and the reverse base junction
Vcol col 0 @VCOL@
Vunit col cu 0
Vdevice col cd 0
XQunit cu 0 0 0 npn13G2 Nx=1 selft=0
XQdevice cd 0 0 0 npn13G2 Nx=@NX@ selft=0

* base and emitter held at the collector by their own sources, so the
* collector meter reads the substrate junction alone
Vsu col su 0
Vsub col sub 0
Vseu col seu 0
XQsunit su sub seu 0 npn13G2 Nx=1 selft=0
Vsd col sd 0
Vsbd col sbd 0
Vsed col sed 0
XQsdevice sd sbd sed 0 npn13G2 Nx=@NX@ selft=0

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
let leak_unit = i(Vunit)
let leak_device = i(Vdevice)
let substrate_unit = i(Vsu)
let substrate_device = i(Vsd)
print leak_unit
print leak_device
print substrate_unit
print substrate_device
.endc

.end
