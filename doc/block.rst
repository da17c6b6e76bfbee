.. ------------------------------------------------------------------------------
.. block.rst    The uvlo block netlist and its benches
.. ------------------------------------------------------------------------------

The uvlo block netlist
======================

1 Design
--------

``cells/uvlo.spice`` is written by ``radtripsizer netlist specs/uvlo.toml``
from the sizing record of ``uvlo_core``. It holds the core cell and the block
``uvlo`` with the ports VDD, VSS and PGOOD. Every device is a kit device
(sg13_hv_nmos, sg13_hv_pmos, rhigh, npn13G2), and the block contains no
capacitor. The stages follow the architecture, with the changes below, each
of which was needed for the block to trip cleanly in transient runs.

The table lists the changes against the architecture and their reasons.

========================= ============================================================
Change                    Reason
========================= ============================================================
Latch load sized for the  Once the load has steered, MP1 carries both collector
steered current           currents. At ss, bcs, bcs and 125 C these are 2.28 uA, and
                          the former 0.7/20 diode needed about 3.3 V of VSG there.
                          D1 then fell onto the cascode, Q1 saturated above the trip,
                          the falling trip at ss_bcs_bcs, 125 C read 2.587 V (314.6 mV
                          of hysteresis) and the passed gain branch drew 1.2 uA (run
                          P1). The
                          front end now also holds VSG(MP1) at that current to 1.40 V
                          (2.90 V less 1.35 V of hot collector and 0.15 V across the
                          cascode), and the search widths reach 8 um. The chosen load
                          is 8/14 (cross-coupled 6.56/14) with 4/7 gain-stage PMOS.
Bias switches MSW1, MSW2  Driven by the MH buffer (HBN, HB) instead of the pre-latch.
and resets MR1, MR2       Driven from PL, the handover cut the passed branch while the
                          pre-latch was half way, and the block oscillated at the trip.
Pre-latch hold devices    0.3/2 (NMOS) and 0.3/1 (PMOS) instead of 0.3/10 and 0.3/2, so
                          the pre-latch switches near VDD/2 and regenerates at once.
Second MH inverter        0.3/10, so MH and the handover switch over tens of ns.
Low-supply clamp          A 10/1 NMOS on a tap inside RC at 0.27 of VDD against a
                          0.3/50 pull-up, buffered to CLR and CLRB. CLR holds PL and
                          PGOOD low, PLB, PGOOD_B and GA high.
npn13G2 self-heating      ``selft=0`` on every unit. The units carry tens of nA, and
                          the kit's thermal node turns NaN in transient runs.
========================= ============================================================

The clamp must stay active until the core current has outgrown the
displacement current of a 20 us power-up, because during the ramp that current
reaches the Q1 side first and would release PGOOD early. With the tap at 0.27
of VDD it releases between 2.1 and 2.5 V at -40 C and between 1.7 and 2.3 V at
27 C (DC sweeps of the detector alone, run D1). It stays active at 1.0 V. At 125 C and
the fast MOS corner it releases near 1.4 V, where the core current is already
up. At ff and -40 C the stronger load now follows that displacement current,
and the block releases PGOOD at about 2.19 V during the power-up and takes it
back at 2.47 V (run F2, section 3).

The new load raises the latch-load line of the trip sigma from 5.12 to 5.96 mV
and the RSS total from 16.11 to 16.41 mV (budget 18 mV), the predicted delay
from 3910 to 4775 ns, and the area budget from 45908 to 46506 um2, against
the record of the previous revision (run M2 of the uvlo sizing study,
section 7).

2 Benches
---------

Both benches are listed in ``signoff/uvlo.toml`` and run on the block netlist
at every corner and temperature of their rows. The block has no layout yet, so
each row is judged on the schematic as the item ROW/schematic.

``benches/ramp.sp`` runs three passes in one ngspice run. A coarse pass at
2 V/ms finds both trips. A slow pass then crosses each trip at 0.1 V/ms from
60 mV before the coarse trip, moves at 2 V/ms between the windows, and writes
``ramp_trips.txt``. A step pass places the rail steps (from 2.5 V up, from
3.63 V down) and the near steps 50 mV past the trips just read and writes
``ramp_steps.txt``. ``benches/measure.py ramp`` reads both files and prints
trip_rise, trip_fall, hysteresis, delay_rise and delay_fall. It fails the run
when PGOOD crosses VDD/2 more than once in a direction, when a step has no
single response, or when trip_rise lies below trip_fall.
``benches/quiescent.sp`` brings VDD to {vdd} in 20 us, and ``measure.py
quiescent`` averages the supply current over the last 100 us.

The slow pass first moved at 10 V/ms between the windows. At five points both
latches then flipped within one 2 ns step, with no input that drives them,
after a 1.6 us step during the fast fall, and the same point with another stop
time did not flip (run P2). At 2 V/ms none of those points flips (run F2). The single-thread
time of one ramp run is 14 to 33 s on this machine, and up to 60 s at
ff_wcs_wcs and ff_bcs_wcs, 125 C (run F2).

3 Results on the schematic
--------------------------

Run F2 is the ramp bench on the netlist of this revision at all 27 corner and
temperature points, one thread a run, through ``radtripsizer.blockbench``.
Run Q2 is ``signoff sim quiescent`` on the same netlist at all 81 corner,
temperature and supply points. Run S1 is ``signoff run --only spec`` on the
same netlist; it gave the same ramp and quiescent stops and ran the 40 Monte
Carlo samples. The table gives the figures of the points that ran to their
end.

=================== ============================= ==========================
Figure              Result                        Limit
=================== ============================= ==========================
trip_rise           2.854 to 2.964 V, 22 points   2.80 to 3.00 V
hysteresis          143.8 to 153.3 mV, 22 points  100 to 200 mV
delay_rise          4441 to 10450 ns, 22 points   1000 ns
delay_fall          4636 to 10070 ns, 22 points   1000 ns
quiescent_current   at most 6.88 uA, 79 points    10 uA
=================== ============================= ==========================

The largest quiescent current, 6.88 uA, is at ff_bcs_bcs, 125 C and 3.63 V
(run Q2).

Five ramp points give no figure. At tt, 125 C, ss_bcs_bcs, 125 C and
ff_wcs_bcs, -40 C ngspice stops with "timestep too small" and names the VBIC
instance of the first Q1 unit (DR-19). The stops move with the step sequence.
These option changes were tried on the stopped points: tmax 0.5 us, gmin
1e-12, abstol 1e-10, reltol 1e-3, itl4 50, rshunt, chgtol 1e-16, the solver
without KLU, the trapezoidal method and backward Euler. Each moved the stops
to other points or samples, or left a point chattering, and none ran every
point; chgtol 1e-16 also raised one run to 140 to 600 s. At ff_wcs_wcs and
ff_bcs_wcs, -40 C PGOOD is released at about 2.19 V during the 20 us power-up
and drops again at 2.47 V, about 2.3 us later. This is a circuit result: the
collector nodes follow VCAS during the ramp, C1 carries more junction
capacitance than C2 (the off devices' collector-base junctions go to VSS, Q2's
to VIN), and once the clamp lets go the larger displacement current on the Q1
side reads as IC1 > IC2 (DR-17). Two of the 81 quiescent points stop in
ngspice in the same way during the power-up: tt, -40 C, 3.3 V ("trouble with
node xdut.rht") and ss_wcs_wcs, 125 C, 3.63 V (run Q2). In run S1, 8 of the 40
Monte Carlo samples stop or cross PGOOD more than once, so no sigma is formed.

4 Checks of the benches
-----------------------

Each measure is held once against a second simulation or a hand reading, and
the review cases of the block run on the same netlist. All are pytest cases.

====================================== =====================================================
Check                                  Test
====================================== =====================================================
Trips against a ramp ten times slower  ``tests/test_benchchecks.py``
(DR-11), within 2 mV, tt, 27 C; +0.83  ``test_trips_hold_at_a_ramp_ten_times_slower``
and -0.65 mV in run R2
Delay against a hand-read waveform,    ``test_hand_read_delay_of_the_rising_rail_step``
within 1 ns
Supply current against the sum of      ``test_supply_current_is_the_sum_of_its_branches``
every branch on VDD, within 1 %; 3.590
uA on both sides at tt, 27 C, 3.3 V in
run R2
Predicted delay against the bench at   ``test_predicted_delay_within_a_factor_of_2``, a
ss, wcs, wcs, -40 C (DR-2)             listed miss: 9771 ns (run F2) is 2.05 times 4775 ns
Predicted quiescent current at res_bcs ``test_predicted_quiescent_current_against_the_bench``
125 C, 3.63 V, within 10 % (DR-9)
Pre-latch forced high at 1.0 V (DR-1)  ``tests/test_blockcases.py``
                                       ``test_forced_high_releases_once_inside_the_window``
Core and load without hysteresis of    ``test_core_load_has_no_hysteresis`` and the planted
its own (DR-6)                         ``test_core_load_planted_latching_load_fails``
====================================== =====================================================

5 Open items
------------

The rows trip_rise, hysteresis, quiescent_current, delay_rise, delay_fall
and trip_rise_sigma stay in ``signoff/pending`` on the schematic with the
figures above. The faults r2_plus_20pct and bypass_open are not planted yet,
because a fault must turn a passing row into a failing one and both rows
still fail at five points on the clean design.

6 Runs
------

Every figure above names one of these runs, all on an 8-core machine with one
thread a ngspice run.

=== ==========================================================================
Run Command and conditions
=== ==========================================================================
F2  The ramp bench on the netlist of this revision at all 27 corner and
    temperature points through ``radtripsizer.blockbench.run``, taken by the
    earlier try at this issue; not repeated here in full.
Q2  ``signoff sim quiescent`` on the same netlist, all 81 points, taken by the
    earlier try at this issue.
S1  ``signoff run --only spec`` on the same netlist, taken by the earlier try
    at this issue. The CI run of this revision gave the same stops and the
    same 8 of 40 Monte Carlo samples without a value.
R1  ``radtripsizer.blockbench.run("ramp", ...)`` at tt, 27 C, 3.3 V on one
    pinned core: 26.0 s, trip_rise 2.900 V, hysteresis 147.4 mV.
R2  The DR-11 slow ramp and the branch-current run of
    ``tests/test_benchchecks.py`` at tt, 27 C, 3.3 V, called from a script so
    that their figures are printed.
P1  Scratch ramp and quiescent runs of the previous revision with the 0.7/20
    load at ss_bcs_bcs, 125 C, taken by the earlier try at this issue. Their
    decks are not committed, so these figures cannot be reproduced from the
    repository.
D1  Scratch DC sweeps of the clamp detector alone at -40 and 27 C, taken by
    the earlier try at this issue; decks not committed.
P2  Scratch ramp runs with 10 V/ms segments between the slow windows, taken
    by the earlier try at this issue; decks not committed.
=== ==========================================================================
