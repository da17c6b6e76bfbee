uvlo forced high: pre-latch held high at 1.0 V, released, then a slow ramp to {vdd}
* ------------------------------------------------------------------------------
* forced_high.sp    Power-up of uvlo from a pre-latch held high
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-4

* PL is held at VDD and PLB at VSS through switches that open at 20.5 us.
* A .ic would be lost where the operating point falls back to the transient
* op (ss_wcs_wcs at -40 C), so the hold is part of the circuit instead.
Vhold HOLD 0     pwl(0 1 20u 1 21u 0)
Shigh VDD  xdut.pl  HOLD 0 hold
Slow  xdut.plb 0    HOLD 0 hold
.model hold sw vt=0.5 vh=0 ron=1 roff=1e15

* 50 us at 1.0 V, 1 V/ms to 2.75 V, 0.1 V/ms to 3.05 V, then 1 V/ms
Vdd   VDD  0 pwl(0 1.0 50u 1.0 1800u 2.75 4800u 3.05 4850u {vdd})
Xdut  VDD  0 PGOOD uvlo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
tran 0.1u 4850u 0 2u
wrdata forced_high.txt v(vdd) v(pgood) v(xdut.pl) v(xdut.plb)
.endc

.end
