.. ----------------------------------------------------------------------------
.. sizing_study.rst    Sizing study of the uvlo core and its budgets
.. ----------------------------------------------------------------------------

==========================
uvlo sizing study
==========================

1 Chosen core
=============

The core of the uvlo block is built as 49 Q1 units of Nx = 1 with 49 Q2
devices of Nx = 8, with 38 off devices of Nx = 8 on Q1's collector for
leakage balance. This is the default specification ``specs/uvlo.toml`` and
the signed-off cell ``uvlo_core``. The table below gives its sizes from the
sizing record ``cells/uvlo_core.sizing.json`` (run M2 of section 7).

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Item
     - Value
   * - Array
     - devices, N = 8, K = 49, 207 npn13G2 instances with dummies, 286
       instances in the cell
   * - R1, R2
     - 14 and 61 units of rhigh 2 x 10.985 um (7861 ohm), R2/R1 = 4.357
   * - Bias current at 27 C
     - 0.500 uA (ngspice 0.4985 uA on the core with its cascodes)
   * - VINREF at 27 C
     - 1.02355 V predicted, G = 2 R2/R1 = 8.714
   * - Divider
     - RA 47, RB 61, RC 59, RH 5 units of rhigh 2 x 16.83 um (12.0 kohm),
       2.064 Mohm, 10 dummies. Rising trip 2.8999 V, hysteresis 145.75 mV
   * - Cascodes MC1, MC2
     - sg13_hv_nmos 10/1 um, VCAS - VIN = 0.922 V at 2.60 V
   * - MH
     - sg13_hv_nmos 6.5/0.45 um, 237 ohm typical, 352 ohm worst
   * - Latch load
     - alpha = 0.82, MP1 and MP2 8/14 um, MP3 and MP4 6.56/14 um, gain
       stage M = 2 with 4/7 um PMOS

2 Layout choice
===============

Three ways of building the array were compared, each at K = 9, 25 and 49 and
with leakage balance on. Tiles of N = 4 and N = 8 use unit Q2 and unit off
units. The devices layout uses K Q2 devices of Nx = N and off devices of
Nx = N, at N = 8 and N = 10. The table below gives the calibrated HBT term
(section 3), the predicted RSS total with the divider, latch-load, mirror and
pre-latch terms of ``uvlo_core``, the array area inside the guard ring, the
instance count of the core netlist, the residual junction imbalance at 125 C
after the off units, and the wall time of one 1 ms single-thread ramp of the
core (run A1). Both geometry proofs passed at every point.

.. list-table::
   :header-rows: 1

   * - Option
     - K
     - HBT term (mV)
     - RSS total (mV)
     - Array area (um2)
     - Instances
     - Residual leakage (nA)
     - Ramp time (s)
   * - Tiles, N = 4
     - 9 / 25 / 49
     - 36.2 / 23.0 / 17.0
     - 37.0 / 24.3 / 18.8
     - 7793 / 18526 / 33832
     - 245 / 429 / 792
     - 0.00 / 0.00 / 0.00
     - 3.8 / 5.8 / 11.0
   * - Tiles, N = 8
     - 9 / 25 / 49
     - 24.0 / 15.2 / 11.2
     - 25.1 / 16.9 / 13.5
     - 9963 / 24324 / 44973
     - 295 / 608 / 999
     - 0.00 / 0.00 / 0.00
     - 3.5 / 8.7 / 17.1
   * - Devices, N = 8
     - 9 / 25 / 49
     - 30.3 / 19.3 / 14.3
     - 31.2 / 20.6 / 16.1
     - 6950 / 15684 / 25509
     - 147 / 241 / 286
     - -0.02 / 0.12 / -0.06
     - 1.1 / 2.4 / 3.0
   * - Devices, N = 10
     - 9 / 25 / 49
     - 27.6 / 17.5 / 13.0
     - 28.5 / 19.0 / 14.9
     - 8122 / 18329 / 29812
     - 131 / 197 / 285
     - 0.12 / 0.08 / -0.23
     - 1.1 / 2.1 / 3.7

The choice is made by ``radtripsizer.arrays.choose``. A point must meet the
18 mV trip-sigma budget and hold at most 400 instances in the core netlist,
and of those the smallest array area is taken. The instance limit is the
run-time budget by count. The 1 ms ramp of the core takes 7 to 15 ms of wall
time an instance on this machine, so 400 instances keep it at 6 s or below,
under a third of the block's 20 s ramp budget. Wall times vary by up to 40 % from run to run here (devices N = 8, K = 9
read 1.1 s in run A1 and 1.6 and 2.5 s in the two runs A0), so the count, not
the time, decides.

The RSS totals of this table carry the latch-load (5.12 mV) and mirror
(1.81 mV) terms of run M1. The load of run M2 (section 1) raises them to 5.96
and 1.95 mV, which raises each total by at most 0.4 mV: devices of N = 8 at
K = 49 read 16.41 mV in run M2, and no point crosses the 18 mV budget either
way, so the choice below stands.

Three points meet the sigma budget. Tiles of N = 8 at K = 25 (16.9 mV) need
608 instances and a ramp of 8.7 s. Devices of N = 10 at K = 49 (14.9 mV)
take 29812 um2. Devices of N = 8 at K = 49 (16.1 mV) take 25509 um2 with 286
instances, and are chosen. The devices layout balances its junctions with 38
off devices where unit off units would need 166, and its residual imbalance
of 61 pA is below one Nx = 8 device (396 pA at 125 C). No point reaches the
20000 um2 area stretch with the divider and the strings added (section 5).

The delay does not separate the options that meet the sigma budget. Every
npn13G2 unit on VIN adds about 4.4 fF of base capacitance (radtripsizer
architecture, section 1.2), K (N + 1) units
in either layout, and the divider's time constant at VIN follows from it. The
table below gives the falling rail step from 3.63 V of the divider alone for
the three points that meet the sigma budget, with the 2.064 Mohm string of
``uvlo_core`` (``frontend.divider_tau`` and ``frontend.rail_time`` on the
records of run A1).

.. list-table::
   :header-rows: 1

   * - Option
     - Units on VIN
     - Time constant (ns)
     - Rail step (ns)
   * - Tiles, N = 8, K = 25
     - 225
     - 467
     - 1364
   * - Devices, N = 8, K = 49
     - 441
     - 915
     - 2674
   * - Devices, N = 10, K = 49
     - 539
     - 1118
     - 3268

Each of them exceeds the 1000 ns delay limit on the divider alone, so the
block needs the feed-forward capacitor across the upper leg (DR-15) or a
lower string resistance whatever the array, and the capacitor that removes
the term grows with the base capacitance by some 0.5 pF between the first two
rows.

2.1 R1 and R2 rows
------------------

R1 and R2 are drawn in rows of one rhigh unit with a dummy at each end, and
every row holds both strings. The rows are placed so that a half turn about
the centre of the resistor block maps the pattern onto itself. Rows that the
turn exchanges are mirror images, and the middle row reads the same from
either end, so the R1 and R2 centroids coincide exactly in x and in y. Fill
dummies, where the string counts do not fill the rows, are placed in pairs at
the row ends. A unit without a partner must sit at the centre, so at most one
string may have an odd count. The layout generator refuses two odd strings,
and the string choice of the sizing step passes over them. The table below
gives the rows of the three cores (records of run M3).

.. list-table::
   :header-rows: 1

   * - Core
     - R1, R2
     - Rows
     - Units a row
     - R1 a row
   * - ``uvlo_core``
     - 14, 61
     - 3
     - 25, no fill
     - 5, 4, 5
   * - ``uvlo_core_k9``
     - 18, 71
     - 5
     - 19, 6 fill
     - 4, 3, 4, 3, 4
   * - ``uvlo_core_n4``
     - 8, 41
     - 3
     - 17, 2 fill
     - 3, 2, 3

The earlier generator spread R1 evenly through two rows of 38 and 37 units of
``uvlo_core``, which left the R2 centroid 0.119 um from the R1 centroid in x
and 0.129 um in y (``tests/cases/gradient/uvlo_core_interleaved.txt``, run
G1). The
resistor-pair proof of the geometry module traces both strings on the drawn
GDS and holds their centroids within 0.1 um. The earlier rows would fail it.

A linear gradient g of sheet resistance changes R1 and R2 by their mean
relative changes e1 and e2, taken about the centroid of all R1 and R2 units.
R2 against R1 moves the PTAT part of VINREF, and R1 alone moves VBE1 through
the bias current, so to first order

    dVTRIP = A (G DVBE (e2 - e1) - m kT/q e1)

with A = 2.833, G DVBE = 8.714 x 55.03 mV = 479.5 mV and m kT/q = 1.0231 x
25.87 mV = 26.46 mV from the record of run M3. For g = 1 % per 100 um along x the
earlier rows give e1 = 9.71e-6 and e2 = -2.23e-6, so dVTRIP = 2.833 x
(479.5 mV x -11.94e-6 - 26.46 mV x 9.71e-6) = -16.96 uV. Along y they give
e1 = -10.46e-6, e2 = 2.40e-6 and +18.25 uV. The common-centroid rows give
e1 = e2 = 0 along both axes, so the first-order shift is zero, and the
record's budget table prints it as the R1/R2 gradient line (module
``gradient``). The table below holds the hand figures against run G1, which
lengthens each rhigh unit of the generated core netlist by its change and
finds both balance points in one ngspice sweep.

.. list-table::
   :header-rows: 1

   * - Rows, gradient axis
     - Hand (uV at VDD)
     - ngspice (uV at VDD)
   * - Earlier, x
     - -16.96
     - -17.00
   * - Earlier, y
     - 18.25
     - 19.83
   * - Common centroid, x and y
     - 0
     - 0.00

The y figure of the earlier rows lies 1.6 uV from the hand value, which is
the resolution of the balance sweep at this gradient. At ten times the
gradient the two agree within 0.7 % along y and 0.3 % along x (run G1). The
shifts are small against the 25 mV sigma limit, because the pitch of one unit
is short against a 100 um gradient length. Note that the centroid rule also
removes the term for a steeper local gradient, which grows in proportion.

3 Mismatch
==========

The trip sigma is predicted as the RSS of the terms below, each at VDD. The
HBT term is the first-order formula of the architecture times a factor
calibrated to a core Monte Carlo. The resistor terms use the kit's rhigh
mismatch model (5 % sheet sigma over the root of the area, with 0.01 um of
width and length sigma). The latch-load and gain-stage terms refer the kit's
MOS threshold mismatch to VIN through the core's differential
transconductance. The table gives the chosen design (run M2).

.. list-table::
   :header-rows: 1
   :widths: 30 20 50

   * - Term
     - Sigma (mV)
     - Basis
   * - HBT pair
     - 14.27
     - 1.045 times the formula, 49 Q1 units and 49 Q2 devices, G = 8.714
   * - R2/R1
     - 4.39
     - 14 and 61 units of 2 x 10.985 um
   * - Divider ratio
     - 2.67
     - 108 upper and 59 lower units of 2 x 16.83 um
   * - Latch load
     - 5.96
     - MP1 to MP4, diode and cross-coupled pairs
   * - Gain-stage mirrors
     - 1.95
     - MP5, MP6, MN1, MN2
   * - Pre-latch
     - 0.008
     - through a first-stage gain of about 3400
   * - Total
     - 16.41
     - budget 18 mV

The HBT factor of each option is the geometric mean of Monte Carlo over
formula at K = 9, 25 and 49, from 100 fixed-seed samples a point (seeds 1 to
100, hbt_typ_mismatch, 27 C, collectors held at 1.5 V, run C1). The table
below gives each point, and every calibrated prediction lies within 3.5 % of
its Monte Carlo, against the 20 % limit. The devices options at N = 8 and
N = 10 draw the same area factors because their instances come in the same
order, so their ratios are not independent.

.. list-table::
   :header-rows: 1

   * - Option
     - Factor
     - Formula (mV), K = 9 / 25 / 49
     - Monte Carlo (mV), K = 9 / 25 / 49
     - Calibrated error (%)
   * - Tiles, N = 4
     - 1.048
     - 34.54 / 21.93 / 16.25
     - 36.45 / 22.69 / 17.10
     - -0.7 / +1.2 / -0.5
   * - Tiles, N = 8
     - 1.053
     - 22.77 / 14.43 / 10.67
     - 23.44 / 15.19 / 11.48
     - +2.3 / 0.0 / -2.2
   * - Devices, N = 8
     - 1.045
     - 29.05 / 18.45 / 13.66
     - 31.45 / 18.84 / 14.09
     - -3.5 / +2.3 / +1.3
   * - Devices, N = 10
     - 1.044
     - 26.41 / 16.77 / 12.41
     - 28.58 / 17.12 / 12.80
     - -3.5 / +2.3 / +1.3

The first-order formula reads 2 to 8 % low at every point. The earlier
estimate of 21 mV for tiles of N = 8 at K = 25 (the first probe of the
architecture) is not confirmed: this core gives 15.2 mV over 100 samples.
With 40 samples (seeds 1 to 40, run C0) the same points scatter by up to
27 % from the formula, the 11 % relative spread of a 40-sample estimate and
its tails. Every run of ``radtripsizer predict`` also holds the calibrated term
of its own core against a 40-sample Monte Carlo (section 4).

4 Predictions against ngspice
=============================

The tool's VINREF, dVINREF/dT at 27 C and bias current are held against the
core netlist with its cascodes (sg13_hv_nmos 10/1 um, VCAS = VIN (RB + RC)/RC
by a bench source, drains at 2.2 V, mos_tt, hbt_typ, res_typ). The bench
finds IC1 = IC2 by a coarse and a fine DC sweep. The slope is a central
difference of the balance VIN at 17 and 37 C. At the designed ratio the slope
is within a few uV/K of zero, so it is also held at two detuned ratios, one
with R2 raised by extra units under the cell's VSS port and one with R2
regenerated with fewer units, where the slope is about 220 uV/K. The table
below gives the errors (run M1).

.. list-table::
   :header-rows: 1

   * - Figure
     - Tolerance
     - N = 4, K = 1 (uvlo_core_n4)
     - N = 8, K = 9 (uvlo_core_k9)
     - N = 8, K = 49 (uvlo_core)
   * - VINREF
     - 2 mV
     - -0.108 mV
     - -0.331 mV
     - -0.435 mV
   * - Bias current
     - 1 %
     - -0.169 %
     - -0.224 %
     - -0.294 %
   * - Slope at the design ratio
     - 10 uV/K
     - -1.04 uV/K
     - -0.83 uV/K
     - -1.60 uV/K
   * - Slope, R2 raised
     - 10 uV/K
     - -1.17 of +224.0 uV/K
     - -0.94 of +211.9 uV/K
     - -1.78 of +219.7 uV/K
   * - Slope, R2 lowered
     - 10 uV/K
     - -0.91 of -225.5 uV/K
     - -0.75 of -216.0 uV/K
     - -1.42 of -220.4 uV/K
   * - Core current, res_bcs, 125 C, 3.63 V
     - 3 %
     - +0.01 % (3.554 uA)
     - +0.38 % (3.394 uA)
     - +1.17 % (3.319 uA)
   * - HBT sigma, 40 samples
     - 20 %
     - +1.3 % (93.7 mV)
     - -0.7 % (24.1 mV)
     - +1.8 % (14.0 mV)

Each tolerance catches a factor of 2 in any term. A factor of 2 in the PTAT
term moves VINREF by about 200 mV and an ideal DVBE by about 9 mV. Either
slope term is about 1.5 mV/K, and a swapped sign at a detuned point is an
error of about 440 uV/K. An ideal DVBE moves the current by 2.3 %, and a
factor of 2 in R2, in VBE or in the divider ratio moves the core current by
at least 31 %. The leakage shift at 125 C is held within 15 % on every core
during sizing and on a tile core of N = 8, K = 9 without off units, where it
is 4.0 mV at VIN (``tests/test_currents.py``).

The sizing step makes a second simulation of VINREF before it writes the
record. It sweeps VIN on the core subcircuit that the netlist writer
generates from the record, off devices and dummies included, with both
collectors held at VINREF through current meters, and holds the balance VIN
within 2 mV of the prediction. The subcircuit is the text of
``cells/uvlo_core.spice``, so a wrong unit count or emitter node in the
writer moves the result. On ``uvlo_core`` it reads 1.023158 V, 0.39 mV below
the prediction, of which the 38 off devices on C1 account for 0.12 mV (run
M3). With one of the 49 Q2 devices left out, DVBE falls by m kT/q ln(49/48) =
0.55 mV and VINREF by about 5.0 mV (G times that, and 0.26 mV of VBE1 from
the lower current). ngspice gives -5.02 mV (run B1), and the check fails,
as the planted fault ``dropped_q2_unit`` shows.

5 Budgets
=========

The sizing step computes every budget line of the architecture and writes
it into the sizing record. The table below gives the lines of ``uvlo_core``
(run M2). A line without a target is printed for the later benches.

.. list-table::
   :header-rows: 1
   :widths: 28 18 14 40

   * - Line
     - Figure
     - Target
     - Basis
   * - Trip sigma at VDD
     - 16.41 mV
     - 18 mV
     - RSS of section 3
   * - Quiescent current
     - 6.30 uA
     - 8 uA
     - core, divider and leakage at ss_bcs_bcs, 125 C, 3.63 V, PGOOD high
   * - Core current
     - 3.31 uA
     - about 3.1 uA
     - VIN 1.349 V at that point
   * - Divider current
     - 2.94 uA
     - about 3.0 uA
     - 2.064 Mohm string
   * - Gain stage, settled
     - 0
     - 0
     - bias switches
   * - Leakage at 125 C
     - 45 nA
     - 300 nA
     - array and MOS junctions, worst at ff_bcs_wcs
   * - VBC of every npn13G2
     - -8.9 mV
     - 0 V
     - both trips, nine corners, three temperatures
   * - VCE of Q1 and Q2 at 3.63 V
     - 1.015 V (missed)
     - 1.0 V
     - Q1 at ff_wcs_wcs, -40 C
   * - Headroom at ss, -40 C
     - 1.96 V
     - 2.60 V
     - VSG(MP1) 0.884 V + VDSAT(MC) + VC
   * - VSG(MP1) steered, hot
     - 1.25 V
     - 1.40 V
     - both collector currents (2.28 uA) through MP1 at ss, bcs, bcs, 125 C
       and 2.90 V
   * - Delay, worst step
     - 4775 ns (missed)
     - 700 ns
     - falling rail step, divider line 2674 ns, load line 1637 ns
   * - Gain stage near a trip
     - 0.82 uA
     -
     - (M + 1) I/(1 + alpha)
   * - Drift
     - 5.0 mV
     - 10 mV
     - curvature 1.0, leakage 0.2, MH 0.5, base current 3.3 (whole term)
   * - MH on-resistance
     - RC/1203
     - RC/1000
     - 352 ohm at ss_wcs_bcs, 125 C
   * - Area
     - 46506 um2
     -
     - array 25509, divider 13733, R1/R2 4704, MOS 2559, each with its
       guard ring

Two lines are missed. The VCE of Q1 reads 1.015 V at 3.63 V because VCAS is a
divider tap and rises with VDD, while RB is set so that every VBC stays at or
below 0 at 2.60 V on the slow cold corner. It lies 0.59 V inside the 1.6 V
breakdown. The VCE of the off devices QL, up to 1.76 V at 3.63 V, lies
above the specification's 1.6 V and is open as SR-7 of the uvlo design
review cases. The delay line is missed by the divider time constant.
The 49 Q1 units and 49 Q2 devices of Nx = 8 put about 441 unit base
capacitances on VIN, so the tap's time constant is about 0.9 us, and the
falling rail step from 3.63 V alone takes 2.7 us. The latch load takes a
further 1637 ns at ss, -40 C, because the cross-coupled pair leaves a
differential conductance of gm (1 - alpha) on 0.84 pF of diode-node
capacitance. That line was 825 ns in run M1 with a 0.7/20 load. The load of
run M2 is sized so that VSG(MP1) stays at or below 1.40 V when MP1 carries
both collector currents at ss, bcs, bcs and 125 C (the steered line), since
the former load fell onto the cascode there on the block netlist (DR-18 of
the block document). The feed-forward capacitor across
the upper leg of the architecture's DR-15 fix, a lower string resistance and
a faster load are the means left to the block design.

6 Later checks
==============

The budget lines are held against the block's benches when they are built.
The predicted delay is held against the schematic delay run within a factor
of 2, the quiescent current against the quiescent bench at res_bcs, 125 C
and 3.63 V in both output states, and the area against the laid-out block
within 10 %.

On the block netlist (The uvlo block netlist, section 3) the delay misses: the ramp bench
reads 9771 ns for the falling step at ss, wcs, wcs and -40 C (run F2), 2.05
times the predicted 4775 ns. The quiescent current holds: the bench reads
6.80 uA at ss, bcs, bcs, 125 C and 3.63 V with PGOOD high against the
predicted 6.30 uA, 8 % above it (run Q2 of that document). At 3.63 V the
block is above its trip, so the state with PGOOD low is not benched there.
The area waits for the block layout.

7 Runs
======

Every figure above names one of these runs, all taken on 2026-12-24 (run G1
on 2026-12-25) on an 8-core machine with one thread a ngspice run.

.. list-table::
   :header-rows: 1
   :widths: 8 92

   * - Run
     - Command and conditions
   * - M1
     - ``make uvlo JOBS=3``: the three cores sized, netlisted, laid out and
       predicted, three cells at once
   * - M2
     - ``make test`` of this revision, eight jobs: the three cores sized,
       netlisted, laid out and predicted, and the tests run; the committed
       records ``cells/*.sizing.json`` are byte-equal to its built ones. The
       predictions of section 4 are those of run M1.
   * - A1
     - ``python -m radtripsizer.arrays specs/uvlo.toml --sizes 9,25,49
       --shared`` with a record of ``uvlo_core`` sized by the same code; the
       points one after another on a quiet machine
   * - A0
     - two earlier runs of ``python -m radtripsizer.arrays`` on the
       devices points with the same off devices, used here for their ramp
       times only
   * - M3
     - ``make uvlo`` of the revision with the common-centroid rows and the
       balance bench on the generated core, eight jobs
   * - B1
     - ``sizing.core_balance`` on the record of ``uvlo_core`` in a copy of
       the project with ``tests/faults/dropped_q2_unit.patch`` applied, and
       in an unpatched copy
   * - G1
     - ``gradient.simulated_shift_mv`` on the record of ``uvlo_core`` with
       the earlier rows and with the common-centroid rows, along x and y, at
       1 % and 10 % per 100 um, single thread (about 2 s a run);
       ``tests/test_gradient.py`` repeats the earlier-rows x case and the
       common-centroid y case
   * - C0
     - ``python -m radtripsizer.mismatch specs/uvlo.toml --jobs 3``, 40
       samples a point (seeds 1 to 40), the first calibration run
   * - C1
     - ``python -m radtripsizer.mismatch specs/uvlo.toml --jobs 7 --count 100
       --write src/radtripsizer/data/hbt_calibration.json`` (as ``make
       calibrate``), 447 s of wall time
