@CELL@ node capacitances at balance
* ------------------------------------------------------------------------------
* node_caps_core.sp    VIN, C1 and C2 of the sized core, one AC run a node
* ------------------------------------------------------------------------------
.lib cornerHBT.lib @HBT@
.lib cornerRES.lib @RES@

@CORE@

* bases at VIN, collectors held where the cascodes put them; the AC source
* moves from VIN to C1 to C2 between the runs, the others are AC grounds
Vin  vin 0 dc @VIN@ ac 1
Vc1  c1 0 dc @VCOL@ ac 0
Vc2  c2 0 dc @VCOL@ ac 0
Xcore vin c1 c2 0 @CELL@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
ac lin 1 @FREQ@ @FREQ@
let c_vin = -imag(i(Vin)) / (2 * pi * @FREQ@)
print c_vin
alter Vin acmag = 0
alter Vc1 acmag = 1
ac lin 1 @FREQ@ @FREQ@
let c_c1 = -imag(i(Vc1)) / (2 * pi * @FREQ@)
print c_c1
alter Vc1 acmag = 0
alter Vc2 acmag = 1
ac lin 1 @FREQ@ @FREQ@
let c_c2 = -imag(i(Vc2)) / (2 * pi * @FREQ@)
print c_c2
.endc

.end
