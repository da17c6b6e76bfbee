npn13G2 and cmim node capacitances at one frequency
* ------------------------------------------------------------------------------
* node_caps.sp    Unit, rhigh and cmim capacitances by AC current
* ------------------------------------------------------------------------------
.lib cornerHBT.lib @HBT@
.lib cornerCAP.lib cap_typ
.lib cornerRES.lib res_typ

* collector of one on Q1 unit: base held at VIN, emitter fed by its current alone
Vcu  cu 0 dc @VCOL@ ac 1
Vbcu bcu 0 dc @VIN@
Xcu  cu bcu ecu 0 npn13G2 Nx=1 selft=0
Icu  ecu 0 dc @UNIT_A@

* collector of one on Q2 device
Vcd  cd 0 dc @VCOL@ ac 1
Vbcd bcd 0 dc @VIN@
Xcd  cd bcd ecd 0 npn13G2 Nx=@NX@ selft=0
Icd  ecd 0 dc @DEVICE_A@

* collector of one off device: base, emitter and substrate at 0
Vco  co 0 dc @VCOL@ ac 1
Xco  co 0 0 0 npn13G2 Nx=@OFF_NX@ selft=0

* base of the on unit: collector held, emitter an AC ground through 1 F; the
* collector source also reads the base-collector coupling
Vbu  bu 0 dc @VIN@ ac 1
Vcbu cbu 0 dc @VCOL@
Xbu  cbu bu ebu 0 npn13G2 Nx=1 selft=0
Ibu  ebu 0 dc @UNIT_A@
Cbu  ebu 0 1

* base of the on Q2 device
Vbd  bd 0 dc @VIN@ ac 1
Vcbd cbd 0 dc @VCOL@
Xbd  cbd bd ebd 0 npn13G2 Nx=@NX@ selft=0
Ibd  ebd 0 dc @DEVICE_A@
Cbd  ebd 0 1

* a divider unit and a hold unit, both ends driven: their capacitance to substrate
Vru  ru 0 dc 1 ac 1
Xru  ru ru 0 rhigh w=@RES_W@ l=@RES_L@ b=0
Vrh  rh 0 dc 1 ac 1
Xrh  rh rh 0 rhigh w=@HOLD_W@ l=@HOLD_L@ b=0

* cmim of 10 um x 10 um
Vcm  cm 0 dc 0 ac 1
Xcm  cm 0 cap_cmim w=10e-6 l=10e-6

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
ac lin 1 @FREQ@ @FREQ@
let omega = 2 * pi * @FREQ@
let cc_unit = -imag(i(Vcu)) / omega
let cc_device = -imag(i(Vcd)) / omega
let cc_off = -imag(i(Vco)) / omega
let cb_unit = -imag(i(Vbu)) / omega
let cb_device = -imag(i(Vbd)) / omega
let c_cmim = -imag(i(Vcm)) / omega
let c_rhigh = -imag(i(Vru)) / omega
let c_hold = -imag(i(Vrh)) / omega
let cbc_unit = abs(imag(i(Vcbu))) / omega
let cbc_device = abs(imag(i(Vcbd))) / omega
print cc_unit
print cc_device
print cc_off
print cb_unit
print cb_device
print c_cmim
print cbc_unit
print c_rhigh
print c_hold
print cbc_device
.endc

.end
