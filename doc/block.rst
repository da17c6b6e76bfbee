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
(sg13_hv_nmos, sg13_hv_pmos, rhigh, npn13G2, cap_cmim), and it holds no
ideal element. The stages follow the architecture, with the changes below,
each of which was needed for the block to trip cleanly in transient runs, and
with the speed revision of sections 1.1 and 1.2.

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
27 C (DC sweeps of the detector alone, run D1). At 125 C the detector alone
lets go between 1.1 and 1.2 V at tt, and at the fast MOS corner it never
asserts on a slow ramp, because MD1 out-pulls MD2 at every VDD (run D3);
there only the kick cap CD of section 1.2 can assert it, in a fast power-up.
In the previous revision, at ff and -40 C the stronger load followed that
displacement current, and the block released PGOOD at about 2.19 V during the
power-up and took it back at 2.47 V (run F2). On the netlist of the hold
bypass the clamp asserted only near 1.02 V of a 20 us power-up at the slow
MOS corner and -40 C (run N17), because its detector output DET lagged the
supply (SR-3). The clamp kick cap CD of section 1.2 removed that. In the
power-up of the quiescent bench to 3.63 V in 20 us, CLR is above VDD/2 from
0.87 V at the three slow points at -40 C and from 0.81 V at tt, -40 C, lets
go at 2.58 to 2.65 V and at 2.45 V, and PGOOD stays below VDD/2 from 1.0 to
2.6 V (run P3, section 6). PGOOD is held low on power-ups from 0 V that take
20 us or longer, and a faster power-up can pulse PGOOD high below the falling
trip (SR-3 of the uvlo design review cases).

The new load raises the latch-load line of the trip sigma from 5.12 to 5.96 mV
and the RSS total from 16.11 to 16.41 mV (budget 18 mV), the predicted delay
from 3910 to 4775 ns, and the area budget from 45908 to 46506 um2, against
the record of the previous revision (run M2 of the uvlo sizing study,
section 7).

1.1 Speed revision
^^^^^^^^^^^^^^^^^^

The block of section 1 decides in 2 to 12 us, because four nodes move
slowly after a supply step: the VIN tap (about 1.9 pF of bases on a 430 kohm
Thevenin resistance), the collector nodes C1 and C2 (about 1 pF each, which
follow the divider tap VCAS on every step), the diode nodes D1 and D2 of the
latch load (0.84 pF against about 0.24 uS of differential conductance at ss,
wcs, wcs and -40 C) and the gain-stage outputs. The revision below removes
the first two from the path and shortens the third. It was written here
before the tool sized it, and a reviewer who had no part in it worked
concrete cases through it as written, with a hand-built netlist of it (run
RV1). The findings are recorded in the uvlo design review cases, section 5,
and section 1.2 gives the changes they led to.

The table lists the changes of the speed revision as the reviewer received them.

========================= ============================================================
Change                    Design
========================= ============================================================
Compensated divider       A kit cmim is placed across RA (VDD to VCAS), across RB
                          (VCAS to VIN) and across RC (VIN to RHT). The three follow
                          C = c/R of their string, and the caps across RA and RB
                          carry an extra share for the base capacitance at VIN, so
                          that the taps take the resistive ratio at once after a
                          supply step. RH has no capacitor. The base capacitance is
                          taken with the emitters held, at the HBT corner where it
                          is largest, so the compensation is never short and the
                          tap overshoots in the direction of the step.
Hysteresis injection      A cmim from HBN (high while PGOOD is high) to VIN carries
                          the hysteresis step at once, 0.0188 of the capacitance at
                          VIN, so VIN moves by the step of the RH switch as soon as
                          the post-latch flips, in both directions (DR-16).
Held cascode gates        The cascode gates MC1 and MC2 sit on VCASG, fed from VCAS
                          through a string of narrow rhigh units (about 2 Mohm) with
                          a cmim of 2 pF to VSS. The collectors then do not follow a
                          supply step within the decision, and their slow drift
                          afterwards draws less than the collector current (DR-17).
Matched collector nodes   A cmim of 130 fF from C1 to VSS brings C1 to the
                          capacitance of C2, so the drift of the held gates draws
                          the same current from both sides.
Smaller latch load        The front-end search allows 9 mV for the latch-load line
                          and 4 mV for the gain-stage line of the trip sigma. The
                          RSS total stays within its 18 mV budget, and the smaller
                          devices cut the diode-node capacitance.
Power-up of the benches   Each transient starts from the all-zero state at VDD = 0
                          (``uic``), which is the true state, because the operating
                          point at 0 V fails with the capacitors in place.
========================= ============================================================

The following cases were expected to need more than this revision. At 125 C
the clamp releases near 1.8 V, while the held cascode gates still lag the
fast power-up, so the core can read above the trip before the collectors are
up. A falling supply step leaves RHT floating for about 100 ns, so VIN
undershoots the resistive value and a step that ends just above the falling
trip can pull PGOOD low.

1.2 Changes after the review
^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The review showed that supply steps ending 40 mV short of a trip flipped
PGOOD at 26 of 27 points. Two causes add up. The compensation overshot, and
a step at VIN couples through the base-collector capacitance of the array,
which is 49 x 15.0 fF on Q2 and 49 x 1.9 fF on Q1, so it puts about 0.64 pF
times the step of VIN more charge through MC2 than through MC1. The load
reads that charge as a collector-current difference, so the block answered
the rate of a step, not its level. The fast delays of the first netlists
(180 to 275 ns, run N6) came from this kick and are not a property to keep.
The table lists the changes made after the review.

========================= ============================================================
Change                    Design
========================= ============================================================
cmim to VSS at VIN        CC now runs from VIN to VSS (3 pF), so RHT never floats.
                          The caps across RA and RB are sized for the capacitance at
                          VIN as a step sees it: the bases with their emitters
                          following (core AC run, 0.86 pF at tt), the kick cap and
                          half of the RB and RC strings (4.17 fF a unit), and for
                          half of the RA, RB and hold strings at VCAS. VIN then takes
                          59/167 of a step at once with PGOOD low and 64/172 with
                          PGOOD high within 1 %.
Kick cap CK               A cmim of the base-collector coupling of Q2 less Q1
                          (0.64 pF) from VIN to C1, so a step at VIN puts equal
                          charge through both cascodes. The collector-node match
                          (CM1 or CM2) is then placed on whichever collector node is
                          smaller, counting CK on C1.
Swing limiter MEQ         A 0.3/40 PMOS between D1 and D2 with its gate at VSS. Once
                          the load has steered, the off diode's node would rise
                          almost to VDD, and a rail step must first pull it back on
                          the diode-node capacitance. MEQ keeps that swing to 150 to
                          300 mV and halves the rail-step delay. It takes 2 g/gm of
                          about 0.42 (tt) to 0.57 (ss, -40 C) from the load's gain,
                          so the gain-stage line of the trip sigma grows to 12.7 mV
                          and the RSS total to 21.6 mV, above the 18 mV budget and
                          inside the 25 mV limit. The weaker diode also stays on, so
                          the passed gain branch draws about 0.5 uA once settled at
                          125 C.
Hold bypass MHS           A 1/0.5 PMOS from VCAS to VCASG with its gate at CLRB. While
                          the clamp is active the held gates follow VCAS, so they
                          are up when the clamp lets go in a 20 us power-up and
                          fall with a dip. This removed the power-up release at
                          125 C of SR-3 (runs N12 and N17). A return from a dip
                          within a few microseconds at 125 C still outruns them
                          (SR-2).
Clamp kick cap CD         The smallest kit cmim (7 x 7 um, about 75 fF) from VDD to
                          the detector output DET. At 0.9 V, ss and -40 C the 0.3/50
                          pull-up MD2 carries 3.4 nA and DET holds 17.8 fF (run D2,
                          ``tests/cases/clamp/det_alone.sp``), about what DET needs
                          to follow a 20 us power-up and less below, so DET lagged
                          near 0.25 V and CLR was low from about 0.86 to 1.08 V
                          (SR-3, run N17). CD carries DET up with about four fifths of a
                          power-up. MD1 discharges it once it turns on, and the
                          static release point does not change.
Post-latch inputs MN5,    1/1 NMOS instead of 2/0.5. At 2/0.5 the post-latch input
MN6                       switched at a lower PL than the pre-latch's own switching
                          point, so the post-latch flipped, the handover took the
                          gain stage's drive away and the pre-latch fell back before
                          it had regenerated (SR-10). The longer input follows a
                          regenerated pre-latch. The worst rising step went from
                          3358 ns (run N18) to 1411 ns (run S5), and every ramp point
                          and Monte Carlo sample runs to its end. The tool holds the
                          order (module ``handover``): at every MOS corner and
                          temperature a DC sweep of the pre-latch node that moves
                          first reads the post-latch input's switching point at least
                          208 mV above the pre-latch's own, on the falling edge at
                          ff and -40 C, against 49 mV of four sigma of VT mismatch
                          (sizing record of this revision). At 2/0.5 the rising edge
                          read 260 to 420 mV below it (run H1).
========================= ============================================================

Every cmim of the block shares one corner, and the benches run them at
cap_typ. The share of a step that VIN takes at once then moves by -1.9 and
+1.6 % at cmim 0.9 and 1.1 times typical, and by -1.0 and +1.0 % between the
HBT corners wcs and bcs, because the bases and strings do not scale with the
cmim (sizing record of this revision). A rail step from 3.63 V moves VIN by
about 0.35 V, so 1.9 % is about 7 mV of VIN against the 18 mV that 50 mV of
VDD gives.

The tool computes the delay of every moving node for the rail and the near
step in both directions at all 9 corners and 3 temperatures and prints it
with its worst line (``radtripsizer size``, module ``speed``). Its lines are
the VIN tap (its share of a step at once, and the uncompensated time printed
beside it), the hysteresis injection, the held cascode gates, the collector
nodes, the diode nodes with the limiter, the NMOS mirror, the gain-stage
output and both latches. Every capacitance it uses comes from an ngspice AC
run, and each is held once against a second run (section 4).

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

Every transient of both benches starts from the all-zero state at VDD = 0
(``uic``). That is the true state of a power-up, and the operating point at
0 V fails once the cmim are in the block.

The maximum time step is 1 us on the coarse and slow passes and 0.1 us on
the steps of the ramp bench, and 0.1 us in the quiescent bench, which also
runs at reltol 1e-5 against the ramp bench's 1e-4 (section 3). With the
former 2 us, 0.2 us and 1 us, Gear's method held a latch at its balance point
whenever a decision fell inside a step of more than about four of the latch's
regeneration time constants: at tt, -40 C, 3.63 V the quiescent run read
316.7 uA with both latches between their states, and 4.54 uA with a maximum
step of 0.1 us or 20 ns (SR-9, run C1). The delay figures depend on the
step. On the netlist before the post-latch change the rising step at
ss_bcs_wcs, -40 C read 1446 and 1452 ns with maximum steps of 50 and 20 ns
and 2394 ns with 10 and 5 ns (trapezoidal method, run C1), because the
pre-latch there half set, fell back and set again (SR-10). On the netlist of
this revision a maximum step of 10 ns on the step pass gives delays 13 to
103 ns longer than the bench's 0.1 us at six points (ss_bcs_wcs at -40 and
125 C, tt, 27 C, ff_wcs_bcs, 27 C, ss_wcs_wcs, -40 C and ff_bcs_wcs, -40 C),
at most 8 % of the figure, and the worst figures of each edge move from
1411 to 1433 ns and from 1785 to 1800 ns (run C2). A step of 10 ns on every
ramp run would take about 100 s a run and the sign-off run over the CI
budget, so the bench keeps 0.1 us and its delays are lower bounds by up to
about 8 %.

The slow pass first moved at 10 V/ms between the windows. At five points both
latches then flipped within one 2 ns step, with no input that drives them,
after a 1.6 us step during the fast fall, and the same point with another stop
time did not flip (run P2). At 2 V/ms none of those points flips (run F2).
One ramp run on the netlist of this revision takes 28.3 s on one thread at
tt, 27 C (run R5), against the 20 s that the architecture budgets for the
extracted block.

3 Results on the schematic
--------------------------

Run S5 is ``signoff run signoff/uvlo.toml`` on the netlist of this revision:
the ramp bench at all 27 corner and temperature points, the quiescent bench
at all 81 corner, temperature and supply points and the 40 Monte Carlo
samples, one thread a run. Run Q20 is the quiescent bench with its
tolerance tightened as described below at all 81 points, and run M19 the
steps that end short of a trip at all 27 points, both through
``radtripsizer.blockbench``. The table gives the figures of runs S5 and
Q20.

=================== ============================== ==========================
Figure              Result                         Limit
=================== ============================== ==========================
trip_rise           2.854 to 2.965 V, 27 points    2.80 to 3.00 V
hysteresis          141.0 to 169.5 mV, 27 points   100 to 200 mV
delay_rise          967 to 1411 ns, 27 points      1000 ns
delay_fall          1200 to 1785 ns, 27 points     1000 ns
trip_rise_sigma     24.4 mV, 40 samples            25 mV
quiescent_current   at most 8.76 uA, 81 points     10 uA
=================== ============================== ==========================

The slowest rising step is ss_bcs_wcs, -40 C with 1411 ns, and the slowest
falling step ss_bcs_wcs, 125 C with 1785 ns (run S5). Two points meet the
limit on the rising step at the bench's time step (ff_wcs_bcs, 27 C, 967 ns,
and ff_bcs_bcs, 27 C, 989 ns), none on the falling one, and none the 300 ns
stretch figure. With a maximum step of 10 ns ff_wcs_bcs, 27 C reads 1043 ns
(run C2, section 2). The speed budget predicts the rail steps as the longest, bound by the diode-node
line (the load recovering from its steered swing on about 17 nA of
difference current at 50 mV past a trip), and reads 1834 ns at its worst
step (ss_wcs_wcs, 125 C, falling rail step, 1537 ns of it on the diode
nodes, sizing record of this revision).

The 40 Monte Carlo samples at tt, 27 C read 2.839 to 2.960 V with a mean of
2.897 V and a sigma of 24.4 mV, inside the 25 mV limit by 0.6 mV (run S5).
The RSS table predicts 21.6 mV, 11 % less, about the spread of a 40-sample
estimate. Both lie above the 18 mV budget (section 1.2).

All 27 ramp points and all 40 samples run to their end. With reltol at
1e-4, as in the ramp bench, one of the 81 quiescent points stopped in
ngspice with "timestep too small" (run S5): ff_wcs_bcs,
-40 C, 3.63 V, at 17.78 us of the power-up, where VDD passes 3.05 V and the
pre-latch regenerates with about 170 uA through its input and hold devices.
ngspice names the VBIC instance of the first Q1 unit (DR-19). In the last
five accepted points every node, the models' inner nodes included, lies
between the rails or within 0.2 mV of them. At that point a maximum step of
0.2 us, 50 ns or 20 ns, reltol 1e-5, abstol 1e-14, vntol 1e-7, chgtol 1e-16,
gmin 1e-13, the trapezoidal method or the sparse solver in place of KLU each
let it run, and itl4 of 50 or 100 does not (run C2). With the sparse solver
all 81 quiescent points run but ss_wcs_wcs, -40 C, 3.63 V, and all 27 ramp
points, the 40 samples and the six ramp runs that stopped on the netlist
before this revision (runs N18 and S4) run. So the stop is a numerical event
on the solution's path through a regeneration, and it is rarer since the
post-latch change: 1 of 148 runs of the sign-off set stops, against 6 of 148
in run S4. The quiescent bench now runs at reltol 1e-5, which lets all 81
points run to their end and changes no figure by more than 0.01 nA against
the sparse-solver run at 1e-4 (runs Q20 and C2). It costs about 35 % more
time a run, a few seconds there. The ramp bench keeps 1e-4: at about 30 s a
run the same 35 % would add about 6 minutes to a sign-off run on 2 cores,
and all its points ran on that netlist (section 3.1 gives the repaired
core).

The solver moves the delays. With the sparse solver the 27 ramp points and
40 samples give the same trips within 0.09 mV, the same hysteresis within
0.12 mV and the same sigma within 0.01 mV as KLU, but delays that differ by
-75 to +96 ns at a point, with the extremes within 3 ns (run C2). Section 2
gives the dependence on the time step.

Steps of 10 ns that end 40 mV short of a trip (from 2.5 V up, and twice from
3.63 V down) leave PGOOD where it is at all 27 points (run M19).

The largest quiescent figure is 8.76 uA at ff_wcs_bcs, 125 C and 3.3 V
(runs S5 and Q20), and ff_wcs_bcs, -40 C, 3.63 V reads 5.59 uA (run Q20).
The point tt, -40 C, 3.63 V, which
read 316.7 uA with the former 1 us step (SR-9), reads 4.54 uA. At
ss_bcs_bcs, 125 C and 3.63 V, the point of the current budget, the bench
reads 7.99 uA against the budget's 7.97 uA (-0.3 %). The budget carries the
settled branches from an operating point of the record's own load, gain
stage, switches, resets and clamp pull-up with the core's collector currents
drawn from the diode nodes (module ``branches``): 1.16 uA for the passed gain
branch and the reset MR1 that feeds branch A backwards through MP5, and
0.51 uA for the clamp pull-up MD2, against 0.52, 0.67 and 0.51 uA in a
branch run of the quiescent bench (run Q17).

On the netlist before the post-latch change five ramp points (ss_bcs_wcs at
-40 and 27 C, ff_wcs_wcs at -40 and 27 C and ff_bcs_wcs, 125 C) and one of
the 40 samples stopped, each on a slow pass as a latch started to regenerate
after a slow approach (runs N18 and S4). The search for a cause then changed
one thing at a time (run C1): the method, the maximum steps, gmin and a
1 Tohm resistor from SA or SB to VSS each moved the stops to other points or
removed them at the points tried.

3.1 After the core repair
^^^^^^^^^^^^^^^^^^^^^^^^^

The common-centroid rows of R1 and R2 (uvlo sizing study, section 2.1) put
six dummy units into the core netlist instead of four. Every Monte Carlo
draw after them moves, so the 40 samples are a new set. Two of them (samples
11 and 15) stop in ngspice with a timestep too small at the first Q1 unit,
at 770 and 235 us of the slow pass (runs S9 and S13). The row
trip_rise_sigma/schematic then has no figure and is listed on
``signoff/pending``. The 38 samples that run give a sigma of 22.8 mV.

Every other setting of the ramp bench that was tried lets both samples run
but stops other runs of the sign-off set. The table lists them.

=========================== ================================================
Ramp bench setting          Runs that stop
=========================== ================================================
KLU, reltol 1e-4 (kept)     samples 11 and 15 (runs S9, S13)
sparse solver               the ramp case of the bypass_open fault at tt,
                            27 C, so that fault is no longer caught (runs
                            S10, S11)
KLU, reltol 1e-5            7 of 27 corner points and 6 of 40 samples
                            (run S12)
KLU, gmin 1e-12             the bypass_open case, not run at every point
                            (run C4)
sparse solver, gmin 1e-12   5 of 27 corner points (run C4)
KLU, vntol 1e-7             3 of 40 samples (run C5)
KLU, abstol 1e-14           3 of 27 corner points and 3 of 40 samples
                            (run C5)
KLU, trapezoidal method     none of samples 11, 15 and the bypass_open
                            case, not run at every point (run C5)
=========================== ================================================

The stops are the numerical event of DR-19 on a slow pass, and they move
with any change of the solver's path. The bench keeps KLU at reltol 1e-4,
which runs all 27 corner points and the ramp cases of both netlist faults.
With the sparse solver all 40 samples run and read 2.865 to 2.967 V, with a
mean of 2.901 V and a sigma of 22.6 mV against the 25 mV limit (run S10).

The table gives the figures of run S13 on the repaired core.

=================== ============================== ==========================
Figure              Result                         Limit
=================== ============================== ==========================
trip_rise           2.854 to 2.965 V, 27 points    2.80 to 3.00 V
hysteresis          141.0 to 169.5 mV, 27 points   100 to 200 mV
delay_rise          967 to 1411 ns, 27 points      1000 ns
delay_fall          1200 to 1785 ns, 27 points     1000 ns
trip_rise_sigma     22.8 mV, 38 of 40 samples      25 mV
quiescent_current   at most 8.76 uA, 81 points     10 uA
=================== ============================== ==========================

4 Checks of the benches
-----------------------

Each measure and each budget line is held once against a second simulation
or a hand reading, and the review cases of the block run on the same
netlist. All are pytest cases.

====================================== =====================================================
Check                                  Test
====================================== =====================================================
Trips against a ramp ten times slower  ``tests/test_benchchecks.py``
(DR-11), within 2 mV, tt, 27 C         ``test_trips_hold_at_a_ramp_ten_times_slower``
Delay against a hand-read waveform,    ``test_hand_read_delay_of_the_rising_rail_step``
within 1 ns
Supply current against the sum of      ``test_supply_current_is_the_sum_of_its_branches``
every branch on VDD, within 1 %,
cmim included
Speed budget against the ramp bench    ``tests/test_speed.py``
within a factor of 2 at tt, -40 C and  ``test_predicted_delay_against_the_ramp_within_a_factor_of_2``
ss_bcs_bcs, 125 C, both edges
Share of a 100 mV step that VIN takes  ``test_tap_share_against_a_supply_step``
at once, predicted against the block
20 ns after the step, within 15 %
Steps 40 mV short of a trip leave      ``test_steps_short_of_a_trip_leave_pgood``
PGOOD where it is, tt, 27 C and
ss_wcs_wcs, -40 C
Array node capacitances against a      ``tests/test_capacitance.py``
core AC run, within 10 % (C1, C2; VIN  ``test_node_sum_against_core_run``
a listed miss, because the emitters
follow VIN), cmim against its area,
base-collector and rhigh units against
scratch AC runs
Speed budget at ss, wcs, wcs, -40 C    ``tests/test_benchchecks.py``
against the bench, within a factor     ``test_predicted_delay_within_a_factor_of_2``:
of 2 (DR-2)                            1578 ns against 1699 ns (run S5)
Predicted quiescent current at res_bcs ``test_predicted_quiescent_current_against_the_bench``:
125 C, 3.63 V, within 10 % (DR-9)      7.97 against 7.99 uA (run S5)
Settled branch run: devices on the     ``tests/test_branches.py``
run's nodes only, collector currents
and clamp taken off the supply,
refused inputs
Pre-latch forced high at 1.0 V (DR-1)  ``tests/test_blockcases.py``
                                       ``test_forced_high_releases_once_inside_the_window``
Core and load without hysteresis of    ``test_core_load_has_no_hysteresis`` and the planted
their own (DR-6)                       ``test_core_load_planted_latching_load_fails``
Trips and hysteresis at tt, 27 C      ``tests/test_benchchecks.py``
against the specification's limits,    ``test_ramp_inside_the_specification_at_tt``, with
read from the locked limits file by    cases just past each limit and missing or garbled
``blockcases.limits``                  figures (the limits reader's own cases are in
                                       ``tests/test_blockcases.py``)
R2 of the core 20 % long (fault        ``tests/faults/r2_plus_20pct.patch``, caught by the
r2_plus_20pct), against the hand       case above: 3.169 V at tt, 27 C, 267 mV above the
reading of about +260 mV in the        clean 2.902 V (runs F1 and S7)
design review
MH's gate on VSS (fault bypass_open)   ``tests/faults/bypass_open.patch``, caught by the
                                       case above: 1.4 mV at tt, 27 C (runs F1 and S7)
Post-latch input switching after the   ``tests/test_handover.py``: margin just past its
pre-latch (SR-10), against a           limit, least margin in either order, garbled
hand-written deck of the rising half   tables and figures, the sigma by hand, and MN5
at tt, 27 C within 1 mV                and MN6 at 2/0.5, which must fail
====================================== =====================================================

5 Open items
------------

On the schematic trip_rise, hysteresis, trip_rise_sigma and
quiescent_current pass at every point and sample and have left
``signoff/pending`` (run S7). The faults r2_plus_20pct and bypass_open
are planted and caught by the ramp case at tt, 27 C (run S7). They stay
listed, narrowed: on the spec rows themselves the faulted netlists stop in
ngspice at 3 and at 8 of the 27 points, which the sign-off takes as an
error and not as a catch, and the two rows' 27 runs each took 902 s of
an 8-core sign-off run (run S6). These stay listed with the figures of
section 3:

- delay_rise and delay_fall: 25 of 27 points miss the 1000 ns limit on the
  rising step and all 27 on the falling one. The speed budget binds on the
  diode-node line of the rail steps.
- The ngspice stop of DR-19 was met by a tighter tolerance on the quiescent
  bench, not by a found cause, so it can come back on a changed netlist.
- The trip sigma of the RSS table reads 21.6 mV against the 18 mV budget,
  and the 40 samples 24.4 mV, 0.6 mV inside the 25 mV limit (section 1.2).

Three attempts at the delay rows beside the post-latch change of SR-10 did
not close them. They were not kept, and their netlists are not committed.

- More core current, paid for by the divider (run X3): the core at 0.75 uA
  at balance and the divider's target string at 4 Mohm. The front-end search
  chose a larger load for the larger current, the speed budget's worst step
  grew from 1834 to 2356 ns (load line 2100 ns), and the bench read
  1337 and 1490 ns at tt, 27 C against 1214 and 1431 ns (run N18), and
  2273 ns on the rising step at ss_wcs_wcs, -40 C. The quiescent budget
  read 8.07 uA and the drift budget's base-current line 8.1 mV.
- A post-latch set from the pre-latch node that moves last (run PP1): MN5
  and MN6 replaced by PMOS from PGOOD and PGOOD_B to VDD with their gates
  on PLB and PL, so that PGOOD moves only once the pre-latch has
  regenerated (SR-10). 26 of 27 ramp points ran, none stopped in ngspice,
  and the delays read 959 to 1404 ns rising and 1214 to 1757 ns falling.
  But at ff_bcs_wcs, -40 C the near rising step gave a 1 ns PGOOD pulse
  before the edge, because the pre-latch can still fall back after the
  handover, the rising trips moved up by up to 5.3 mV at the slow corners at
  -40 C, and the PGOOD-low state then holds only on the 0.3/2 hold devices.
- A stronger swing limiter (run L1): MEQ at 0.3/20 and 0.3/10 instead of
  0.3/40 on a copy of this netlist. The smaller swing shortens the
  diode-node line, but the limiter's share 2 g/gm comes off the load's gain,
  and the gain-stage mirrors then weigh more in the trip sigma. It was run
  at four points: the slowest of each edge in run S5 (ss_bcs_wcs at -40 and
  125 C), tt, 27 C and the budget's worst, ss_wcs_wcs, 125 C. At 0.3/20
  they read 966 to 1292 ns rising and 1111 to 1437 ns falling, against
  1183 to 1411 and 1473 to 1785 ns in run S5, while the 40
  samples read 29.5 mV over the 38 that ran, above the 25 mV limit, and two
  samples stopped in ngspice. At 0.3/10 the
  three of those points that ran read 883 to 1356 ns rising and 1002 to
  1120 ns falling, the hysteresis at ss_bcs_wcs, -40 C rose to 201.1 mV,
  above the 200 mV limit, the samples read 41.4 mV over the 38 that ran,
  and tt, 27 C and two samples stopped in ngspice.

So at the core current that the 10 uA limit leaves, the diode-node
capacitance that the load's matching needs sets the speed: the load line
falls only with a smaller load or a stronger limiter, and both raise the
trip sigma, which sits 0.6 mV inside its limit. Closing the delay rows
needs a change of the front end's structure (a load whose large-signal
swing is limited without a linear conductance at balance, or a second gain
stage ahead of the load), which is left for a later revision.

6 Runs
------

Every figure above names one of these runs, all on an 8-core machine with one
thread a ngspice run. Runs S9 to S13, C3 to C5 and D3 belong to the netlist
with the common-centroid core. Runs F2, Q2, S1, R1, R2, P1, D1 and P2 belong to the
previous revision and are kept for the figures of section 1, runs N17,
Q17, M17, S3, R3, N12, Q12, S2 and N6 to the netlists of the speed revision
before the clamp kick cap, and runs N18, Q18, M18, P3, D2, S4, R4, C1, X3
and PP1 to the netlist before the post-latch change.

=== ==========================================================================
Run Command and conditions
=== ==========================================================================
D3  Scratch DC sweeps of the clamp detector and its buffer alone (the
    devices of ``tests/cases/clamp/det_alone.sp``, the tap held at 0.27 of
    VDD by a controlled source) from 0.2 to 3.6 V in 0.1 V steps at tt and
    ff_wcs_wcs, 125 C, through ``radtripsizer.blockbench`` on the netlist
    with the common-centroid core; deck not committed.
S13 ``signoff run signoff/uvlo.toml --only spec`` on the netlist with the
    common-centroid core and the ramp bench as committed (KLU, reltol 1e-4),
    on 8 cores, 703 s (other runs shared the cores for its first half): the
    corner figures of run S5 again and 38 of the 40 samples.
C5  The decks of samples 11 and 15 and of the bypass_open case of runs S9
    and C4 with vntol 1e-7, abstol 1e-14 or the trapezoidal method, nine
    runs at once, and ``signoff run --only spec`` on copies of the project
    with vntol 1e-7 (4 cores shared with other runs, 855 s) and with abstol
    1e-14 (8 cores, 410 s); not committed.
C4  ``signoff run --only spec`` on a copy with the sparse solver and gmin
    1e-12 (849 s on 4 cores shared with other runs), and the bypass_open and r2_plus_20pct cases
    at tt, 27 C with KLU and gmin 1e-12 and with the sparse solver and gmin
    1e-12; not committed.
S12 ``make signoff`` with the ramp bench on KLU at reltol 1e-5, on 8 cores,
    965 s, SIGNOFF FAIL on the stopped runs; 8 of 8 faults caught.
S11 ``make signoff`` with the ramp bench on the sparse solver, on 6 pinned
    cores, 767 s, SIGNOFF FAIL: the bypass_open case stopped in ngspice at
    2.31 ms; the spec figures of run S10 and 7 of 8 faults caught.
S10 ``signoff run signoff/uvlo.toml --only spec`` with the ramp bench on the
    sparse solver, on 8 cores, 331 s: every one of the 148 runs ran.
S9  ``make signoff`` on the netlist with the common-centroid core and the
    ramp bench on KLU at reltol 1e-4, on 6 pinned cores, 630 s, SIGNOFF
    FAIL: trip_rise_sigma/schematic had no value because samples 11 and 15
    stopped; DRC, LVS and extraction of both cores passed and 8 of 8 faults
    were caught in 205 s.
C3  The decks of samples 11 and 15 of run S9 as signoff wrote them, run
    again with KLU, with the sparse solver, with reltol 1e-5 and with gmin
    1e-12, one setting at a time, 8 runs at once; not committed.
S8  ``make signoff`` after the handover check was added to the tool (the
    netlist and the benches did not change), on 6 pinned cores beside a CI
    run, 735 s, SIGNOFF OPEN with the figures of run S7 and 6 of 6 faults
    caught.
S7  ``make signoff`` on the netlist and benches of this revision (quiescent bench
    at reltol 1e-5, faults caught by the ramp case at tt, 27 C), on 8 cores,
    563 s, SIGNOFF OPEN: the ramp figures of run S5 again, all 81 quiescent
    points at most 8.76 uA, the 40 samples 24.4 mV, and 6 of 6 faults
    caught in 152 s.
S6  ``make signoff`` on the netlist of this revision with the faults
    r2_plus_20pct and bypass_open caught by their spec rows, on 8 cores,
    1326 s, SIGNOFF FAIL: both faults failed as catches, because
    trip_rise/schematic stopped in ngspice at 3 of 27 points with the R2
    patch and hysteresis/schematic at 8 of 27 with the MH patch; the fault
    check took 902 s.
S5  ``make signoff`` (``signoff run signoff/uvlo.toml``) on the netlist of
    this revision, on 8 cores, 535 s: all 27 ramp points and 40 Monte Carlo
    samples ran, 80 of the 81 quiescent points ran and ff_wcs_bcs, -40 C,
    3.63 V stopped, and the four faults then listed were caught.
R5  ``radtripsizer.blockbench.run("ramp", ...)`` at tt, 27 C, 3.3 V on one
    pinned core (core 7), while a CI run held cores 0 and 1: 28.3 s,
    trip_rise 2.902 V, delay_rise 1183 ns, delay_fall 1473 ns.
H1  A scratch deck of the rising halves of the handover (MN4 with MP10, MN5
    with MP11 and MN7) swept at all 9 corners and 3 temperatures at 2.9 V,
    with MN5 at 2/0.5 and at 1/1; the committed hand-written deck
    ``tests/cases/handover/rise_tt.sp`` is its tt, 27 C case.
Q20 The quiescent bench with reltol 1e-5 on the same netlist at all 81
    points through ``radtripsizer.blockbench`` from a scratch script, 4 runs
    at once beside other work.
M19 ``tests/cases/speed/near_miss.sp`` on the same netlist at all 27 points
    through ``radtripsizer.blockbench`` from a scratch script, 8 runs at once.
C2  Scratch runs on the same netlist through ``radtripsizer.blockbench``:
    the quiescent deck at ff_wcs_bcs, -40 C, 3.63 V with one setting changed
    at a time and with every node written out; the ramp and quiescent
    benches with ``.options klu`` taken out (the sparse solver) at all 27
    and 81 points and the 40 samples, and at the six ramp runs that stopped
    on the netlist of run N18; the ramp bench with a maximum step of 10 ns
    on its step pass at six points. Their decks are not committed.
L1  The ramp bench at ss_bcs_wcs, -40 and 125 C, tt, 27 C and ss_wcs_wcs,
    125 C and the 40 Monte Carlo samples on copies of this netlist with MEQ
    at 0.3/20 and at 0.3/10, 8 runs at once; not committed.
F1  The ramp bench at tt, 27 C on copies of this netlist with each of the
    patches of r2_plus_20pct and bypass_open applied: trip_rise 3.169 V
    with R2 of 73 units, hysteresis 1.4 mV with MH's gate on VSS. The same
    R2 in the sizing record or in the netlist writer stops ``make block``
    in the sizing step, whose bias bench finds no rising trip at -40 C.
N18 The ramp bench on the netlist of this revision (clamp kick cap, steps of
    1 us and 0.1 us) at all 27 points through ``radtripsizer.blockbench``
    from a scratch script, 8 runs at once.
Q18 The quiescent bench (steps of 0.1 us) on the same netlist at all 81
    points, the same way.
M18 ``tests/cases/speed/near_miss.sp`` (steps of 1 us and 0.1 us) on the
    same netlist at all 27 points, the same way.
P3  The quiescent bench at ss_wcs_wcs, ss_bcs_wcs, ss_bcs_bcs and tt, -40 C,
    3.63 V on the same netlist with CLR and PGOOD written out, read by a
    scratch script.
D2  ``tests/cases/clamp/det_alone.sp`` through ``radtripsizer.blockbench``
    at ss_wcs_wcs (mos_ss), -40 C.
S4  ``signoff run signoff/uvlo.toml`` on the same netlist before the branch
    lines of the budget were added (the netlist did not change with them),
    on 8 cores, 591 s: the spec rows gave the same five ramp points without
    a value as run N18, quiescent_current/schematic passed, 1 of the 40
    Monte Carlo samples (25) stopped in ngspice, and the four faults were
    caught.
R4  ``radtripsizer.blockbench.run("ramp", ...)`` at tt, 27 C, 3.3 V on one
    pinned core of an otherwise idle machine, from the scratch script of run
    N18: 27.7 s, trip_rise 2.902 V, delay_rise 1214 ns, delay_fall 1431 ns.
C1  Scratch runs of the ramp and quiescent decks with one setting changed
    at a time: the method (Gear or trapezoidal), the maximum steps (2 us to
    0.5 us on the passes, 0.2 us to 5 ns on the steps), gmin (1e-14 to
    1e-12 S) and a 1 Tohm resistor from SA or SB to VSS, on this netlist and
    on the netlist before the clamp kick cap. Their decks are not committed.
X3  The tool on a copy of the sources with ``current_ua = 0.75`` and the
    divider target at 4 Mohm, and the ramp bench at eight points on its
    netlist; not committed.
PP1 The ramp bench at all 27 points on copies of this netlist with MN5 and
    MN6 replaced as section 5 describes, with PMOS of 2/0.5, 2/2 and 1/2 um.
    With 2/2 and 1/2 the post-latch never set against its hold, so no point
    gave a trip. Not committed.
N17 The ramp bench on the netlist of the hold bypass at all 27 points through
    ``radtripsizer.blockbench`` from a scratch script, 6 runs at once.
Q17 The quiescent bench on the same netlist at all 81 points, the same way.
M17 ``tests/cases/speed/near_miss.sp`` on the same netlist at all 27 points,
    the same way.
S3  ``signoff run signoff/uvlo.toml`` on the netlist of the hold bypass, on 6
    cores, 437 s: the spec rows gave the same 9 ramp and 3 quiescent points
    without a value as runs N17 and Q17, 2 of the 40 Monte Carlo samples
    (8 and 36) stop in ngspice, and the four faults were caught.
R3  ``radtripsizer.blockbench.run("ramp", ...)`` at tt, 27 C, 3.3 V on one
    pinned core, on the netlist before the hold bypass: 26.1 s, trip_rise
    2.902 V, delay_rise 1185 ns, delay_fall 1434 ns.
N12 The ramp bench at all 27 points on the netlist before the hold bypass,
    the same way: 13 points ran, delay_rise 1049 to 1848 ns, delay_fall
    1231 to 1693 ns, and the hot power-up releases of SR-3 showed at
    ss_wcs_wcs and ss_bcs_wcs, 125 C.
Q12 The quiescent bench at all 81 points on that netlist.
S2  ``signoff run signoff/uvlo.toml`` on that netlist, on 8 cores: it gave
    the same ramp and quiescent points without a value as runs N12 and Q12,
    6 of the 40 Monte Carlo samples gave no value, and the four faults were
    caught.
N6  Scratch ramp runs at all 27 points of an earlier netlist of this work,
    with the limiter and without the kick cap and the cmim to VSS: 17 points
    ran, with delay_rise 181 to 274 ns and delay_fall 65 to 85 ns. Its deck
    and netlist are not committed.
RV1 The reviewer's runs of the hand-built netlist of section 1.1: the ramp
    bench at all 27 points and own probe decks for each case, scratch, not
    committed.
F2  The ramp bench on the netlist of the previous revision at all 27 corner and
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
