uvlo clamp detector alone: pull-up current and capacitance of DET near 1 V
* ------------------------------------------------------------------------------
* det_alone.sp    The clamp detector and its buffer at VDD = 0.9 V
* ------------------------------------------------------------------------------
* The devices of the detector as the block has them, with the tap held at
* 0.27 of VDD by a controlled source and DET held at 0.5 V by a source whose
* AC current gives DET's capacitance. Run at ss, -40 C through
* radtripsizer.blockbench.deck (run D2 of The uvlo block netlist).
Vsup VDD 0 0.9
Etap TAP 0 VDD 0 0.27
XMD1 DET TAP 0 0 sg13_hv_nmos w=10e-6 l=1e-6
XMD2 DET 0 VDD VDD sg13_hv_pmos w=0.3e-6 l=50e-6
XMD3 CLRB DET VDD VDD sg13_hv_pmos w=0.3e-6 l=10e-6
XMD4 CLRB DET 0 0 sg13_hv_nmos w=0.3e-6 l=10e-6
XMD5 CLR CLRB VDD VDD sg13_hv_pmos w=0.6e-6 l=0.45e-6
XMD6 CLR CLRB 0 0 sg13_hv_nmos w=0.3e-6 l=0.45e-6
Vdet DET 0 0.5 ac 1

.control
set num_threads=1
op
print @n.xmd2.nsg13_hv_pmos[ids] @n.xmd1.nsg13_hv_nmos[ids]
ac lin 1 1e6 1e6
let cdet = -imag(i(vdet))/(2*pi*1e6)
print cdet
.endc

.end
