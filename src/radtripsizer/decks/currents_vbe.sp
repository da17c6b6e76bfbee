npn13G2 unit VBE and base current at the bias law, one HBT corner
* ------------------------------------------------------------------------------
* currents_vbe.sp    VBE and beta of a Q1 unit at one HBT corner
* ------------------------------------------------------------------------------
.lib cornerHBT.lib @HBT@

* collector current forced, base and substrate held at the collector (VBC = 0,
* VCS = 0) by sources that also supply the base current
Iforce 0 c @I_START@
Ebase b 0 c 0 1
Esub s 0 c 0 1
XQ1 c b 0 s npn13G2 Nx=1 selft=0

.control
set num_threads=1
set numdgt=10
@POINTS@
.endc

.end
