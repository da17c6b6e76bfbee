* small block: one device of each kind on and off VDD

.subckt inner A B VSS
XR1 A B VSS rhigh w=2e-6 l=10e-6 b=0
.ends inner

.subckt uvlo VDD VSS PGOOD
XRA_1 TOP VDD VSS rhigh w=2e-6 l=16.83e-6 b=0
XMP1 D1 D1 VDD VDD sg13_hv_pmos w=0.7e-6
+ l=20e-6
XMN1 D1 D1 VSS VSS sg13_hv_nmos w=2e-6 l=20e-6
XMG PGOOD VDD VSS VSS sg13_hv_nmos w=1e-6 l=1e-6
XCORE TOP VSS VSS inner
.ends uvlo
