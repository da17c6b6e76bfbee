uvlo core operating points with cascodes, divider and MH at one corner
* ------------------------------------------------------------------------------
* bias_bench.sp    Core bias over VDD at one corner and three temperatures
* ------------------------------------------------------------------------------
@LIBS@
.include @NETLIST@

* KLU keeps the 125 C sweeps an order of magnitude faster than the default
* solver, with the same figures to ten digits on this circuit
.options klu

* One sweep of the path variable u takes VDD up with MH on, turns MH off,
* takes VDD down and then up to the top of the supply, so that each
* temperature needs one operating point from scratch, not two.
Vpath u 0 0
Bvdd  vdd 0 V = pwl(v(u), @VDD_PATH@)
Bgate gate 0 V = v(vdd) * pwl(v(u), @GATE_PATH@)

* cascode drains one load VSG below VDD
Eload top 0 vdd 0 1
Vld1  top d1 @VSG@
Vld2  top d2 @VSG@

* core cell and cascodes
Xcore vin c1 c2 0 @CELL@
XMC1  d1 vcas c1 0 sg13_hv_nmos w=@MC_W@ l=@MC_L@ ng=1
XMC2  d2 vcas c2 0 sg13_hv_nmos w=@MC_W@ l=@MC_L@ ng=1

* MH across RH, each branch through a current meter
Vmh   x xd 0
XMH   xd gate 0 0 sg13_hv_nmos w=@MH_W@ l=@MH_L@ ng=1
Vrh   x xh 0

* divider VDD - RA - VCAS - RB - VIN - RC - X - RH - VSS
@DIVIDER@

.control
set num_threads=1
set numdgt=10
save all @n.xmc1.nsg13_hv_nmos[vdss] @n.xmc2.nsg13_hv_nmos[vdss]
@POINTS@
.endc

.end
