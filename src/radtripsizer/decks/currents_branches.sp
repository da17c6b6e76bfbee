Settled branch currents of the block outside the core and the divider
* ------------------------------------------------------------------------------
* currents_branches.sp    Load, gain stages, resets and clamp pull-up settled
* ------------------------------------------------------------------------------
* Written by radtripsizer.branches from the sizing record. The core's
* collector currents at the budget point are drawn from the diode nodes by
* current sinks, the handover sits in the PGOOD-high state (HB low, HBN at
* VDD) and the clamp detector's output DET is held at VSS, as MD1 holds it
* once the clamp has let go.
.lib cornerMOShv.lib @MOS@

Vsup VDD 0 @VDD@
Vss  VSS 0 0
Vhb  HB  0 0
Vhbn HBN 0 @VDD@
Vdet DET 0 0
I1   D1  0 @IC1@
I2   D2  0 @IC2@
@DEVICES@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
op
let supply_a = -i(Vsup)
let clamp_a = i(Vdet)
print supply_a
print clamp_a
.endc

.end
