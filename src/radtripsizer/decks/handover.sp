Pre-latch and post-latch switching points of one edge
* ------------------------------------------------------------------------------
* handover.sp    The pre-latch node swept through both halves of the handover
* ------------------------------------------------------------------------------
* Written by radtripsizer.handover from the sizing record. IN is the
* pre-latch node that moves first on the edge. PRE is the other pre-latch
* node, driven by the pre-latch inverter on IN, and POST the post-latch node
* that the post-latch input pulls down, against the pull-up that is on
* before the edge. The node held low before the edge sits at VSS.
.lib cornerMOShv.lib @MOS@

Vsup VDD 0 @VDD@
Vss  VSS 0 0
Vin  IN  0 0
@DEVICES@

.control
set num_threads=1
set numdgt=10
option temp=@TEMP@
dc Vin 0 @VDD@ @STEP@
meas dc pre_v find v(in) when v(pre)=@HALF@ fall=1
meas dc post_v find v(in) when v(post)=@HALF@ fall=1
.endc

.end
