uvlo core and load: D1 - D2 against VIN at {vdd}, swept up then down through balance
* ------------------------------------------------------------------------------
* core_load.sp    Core, cascodes and latch load of uvlo at balance
* ------------------------------------------------------------------------------
.options klu reltol=1e-5

* gmin stays at its default, because at 1e-14 the operating point of the
* alpha = 1.05 load fails at ff_bcs_bcs, 125 C. It moves the balance by up
* to 0.2 mV at VIN, alike on both sweeps.

* core, cascodes and MP1 to MP4 as the block netlist has them. VSS is the
* ground node inside, because through a 0 V source the operating point
* fails at tt.
.subckt core_load VDD VSS VIN VCAS D1 D2
@DEVICES@
.ends core_load

* VCAS at the divider ratio of VIN while MH bypasses RH
Vdd   VDD  0 {vdd}
Vin   VIN  0 1.0
Ecas  VCAS 0 VIN 0 @RATIO@
Xload VDD  0 VIN VCAS D1 D2 core_load

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* each point of a sweep starts from the one before, so a load that
* latches keeps the state it comes from
dc Vin 0.80 1.25 0.5m
wrdata core_load_up.txt v(vin) v(d1) v(d2)
dc Vin 1.25 0.80 -0.5m
wrdata core_load_down.txt v(vin) v(d1) v(d2)
.endc

.end
