Rising edge of the handover at tt, 27 C, written by hand
* ------------------------------------------------------------------------------
* rise_tt.sp    Second simulation of the handover's switching points
* ------------------------------------------------------------------------------
* Hand-written from the block netlist: PL swept, the pre-latch inverter MN4
* with its three MP10 units drives PLB, and the post-latch input MN5 pulls
* PGOOD_B against the three MP11 units and MN7, whose gate PGOOD is low
* before the rising edge.
.lib cornerMOShv.lib mos_tt

Vdd VDD 0 2.9
Vpl PL 0 0

XMN4 PLB PL 0 0 sg13_hv_nmos w=0.3e-6 l=2e-6
XMP10_1 PLB PL VDD VDD sg13_hv_pmos w=0.3e-6 l=1e-6
XMP10_2 PLB PL VDD VDD sg13_hv_pmos w=0.3e-6 l=1e-6
XMP10_3 PLB PL VDD VDD sg13_hv_pmos w=0.3e-6 l=1e-6

XMN5 PGOOD_B PL 0 0 sg13_hv_nmos w=1e-6 l=1e-6
XMN7 PGOOD_B 0 0 0 sg13_hv_nmos w=0.3e-6 l=2e-6
XMP11_1 PGOOD_B 0 VDD VDD sg13_hv_pmos w=0.5e-6 l=1e-6
XMP11_2 PGOOD_B 0 VDD VDD sg13_hv_pmos w=0.5e-6 l=1e-6
XMP11_3 PGOOD_B 0 VDD VDD sg13_hv_pmos w=0.5e-6 l=1e-6

.control
set num_threads=1
set numdgt=10
option temp=27
dc Vpl 0 2.9 0.001
meas dc pre_v find v(pl) when v(plb)=1.45 fall=1
meas dc post_v find v(pl) when v(pgood_b)=1.45 fall=1
.endc

.end
