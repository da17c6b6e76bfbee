.. ----------------------------------------------------------------------------
.. design_review.rst    Design review cases of the uvlo block
.. ----------------------------------------------------------------------------

==========================
uvlo design review cases
==========================

1 Scope
=======

This table holds the review cases of the uvlo block that changed its design,
each with the test or run that covers it and its state in the project. Each
case that is not covered yet is carried by the rows of ``signoff/pending``
named in its entry, and by ``radtripsizer:review:table``, until its run
passes. Test cases are named as file and function. A sizing figure is named
by the line of the budget table that ``radtripsizer size`` prints and writes
into the sizing record.

2 Second reading
================

The four cases below held for the plan, which takes each of them in as a
finding of the same number.

.. list-table::
   :header-rows: 1
   :widths: 8 30 32 30

   * - Finding
     - Case
     - Rule of the design
     - Covering run and state
   * - DR-12 (high)
     - If the bias switches pass a branch that mirrors only one load current,
       the pre-latch flips where M times that current beats its own holding
       strength. A 10 % shift of latch strength against the core current then
       moves a trip by about 22 mV and the hysteresis by twice that. The newly
       passed branch also pushes back on the latch after a flip.
     - Each gain-stage branch compares M times both load currents, so the
       decision falls at IC1 = IC2 at both trips. The band current and the
       pre-latch offset are budgeted.
     - Schematic run with the pre-latch devices scaled by 0.8 and by 1.25,
       both trips within 3 mV of the nominal run, and the drift bench. Not
       built yet (``uvlo:spec:drift``).
   * - DR-13 (high)
     - After a dip from a high PGOOD at 3.3 V to 1.5 V for 5 us that returns
       into the hysteresis band, the core is too weak to reset the pre-latch,
       and a skew does not flip a latch that already holds. PGOOD returns high
       and stays there, with the threshold at the falling trip.
     - The low-supply clamp forces both latches to the under-voltage state
       while VDD is below the point where the core can set them. A latch in
       the wrong state recovers anywhere below the falling trip.
     - Dip case of the power bench at ss and -40 C and at ff and 125 C, with
       PGOOD low after the dip. Not built yet; the case fails on the block
       netlist at 125 C (SR-2, ``uvlo:spec:false_release/schematic``).
   * - DR-14 (medium)
     - A 20 us power-up crosses 1.0 to 2.5 V in 12 us, too fast for a node
       carrying about 1 nA to reach a wrong static state. A block that
       releases at 1.5 V on a slow power-up would still pass, and the falling
       ramp never looks below 2.5 V.
     - PGOOD never crosses VDD/2 between 1.0 V and the falling trip, on slow
       and fast supply ramps alike.
     - Power bench with a slow rise from 0 to 2.5 V and a slow fall from 2.5
       to 1.0 V on the extracted block, false_release equal to zero, and the
       fast power-up kept as the ramp bench's first segment. Not built yet
       (``uvlo:spec:false_release``).
   * - DR-15 (medium)
     - Delay steps that start 50 mV before a trip reach balance at VIN after
       0.69 of the divider time constant. A brown-out from 3.3 V needs about
       2.5 of it, so a block that reads 700 ns on the near step can need some
       1350 ns in use.
     - Each delay row takes the larger of the near step and the rail step
       (down from a settled 3.63 V, up from a settled 2.5 V). The delay
       budget carries the divider time constant with the array's base
       capacitance, and a MIM capacitor across the upper leg removes it where
       the budget does not close.
     - The ramp bench steps from the rails and 50 mV past each trip, and
       each delay figure is the larger of its steps (``benches/measure.py``).
       The divider is now compensated by cmim, and
       ``tests/test_speed.py`` ``test_tap_share_against_a_supply_step`` holds
       the share of a step that VIN takes at once against the block netlist
       within 15 %; the speed budget prints the uncompensated time beside it.
       The steps read 967 to 1411 ns rising and 1200 to 1785 ns falling at
       all 27 points (run S5 of The uvlo block netlist). Open
       (``uvlo:spec:delay_rise/schematic``, ``uvlo:spec:delay_fall/schematic``).

3 First review
==============

The first review read the plan before any design work. Its eleven findings are
listed below by severity. The block netlist and its ramp and quiescent benches
are built (The uvlo block netlist). The cases of DR-6 and DR-11 hold on the
schematic, the speed budget of DR-2 holds against the bench within a
factor of 2, and DR-1, DR-5 and DR-9 are closed on the schematic. DR-8 and
DR-10 need the block layout. Runs F2, Q2 and S1 are those of the previous
revision, runs N17 and Q17 those of the speed revision before the clamp
kick cap, runs N18, Q18 and M18 those before the post-latch change, and
runs S5, M19 and F1 those of this revision, all in The uvlo block netlist,
section 6.

.. list-table::
   :header-rows: 1
   :widths: 8 28 28 36

   * - Finding
     - Case
     - Fix
     - Covering test or run and state
   * - DR-1 (high)
     - Below about 2 V the core is too weak to set the latches, and a latch
       that comes up high releases PGOOD far below the rising trip.
     - Both latches are skewed toward the under-voltage state by more than
       four sigma, and a low-supply clamp holds them there.
     - The skews are sized (4 sigma or more, ``tests/test_frontend.py``
       ``test_skew_ratio_just_past_two``). The schematic ramp from 1.0 V with
       the pre-latch forced high releases once inside the window at ss, wcs,
       wcs, -40 C and at tt, 27 C (``tests/test_blockcases.py``
       ``test_forced_high_releases_once_inside_the_window``), and the ramp
       bench's power-up at ss, wcs, wcs and -40 C trips once each way (run
       F2). PGOOD stays below VDD/2 from 1.0 to 2.6 V in the power-up of the
       quiescent bench at the slow corners and tt, -40 C (run P3), and all
       27 ramp points and all 40 Monte Carlo samples trip once each way,
       so that ``uvlo:spec:trip_rise/schematic`` and
       ``uvlo:spec:trip_rise_sigma/schematic`` pass (run S5). Closed on the
       schematic for the 20 us power-up. The slow power-ups belong to the
       power bench of DR-13 and DR-14 (``uvlo:spec:false_release``).
   * - DR-2 (high)
     - A matched load that swings 0.6 V on about 18 nA needs several us.
     - Large matched devices sit on diode nodes, the tool budgets C dV/dI of
       every swinging node at the slow cold corner, and the bias switches hand
       over in the direction of the flip.
     - The speed budget computes every moving node at all 27 points for the
       rail and near steps in both directions, and is held against the ramp
       bench within a factor of 2 at tt, -40 C and ss_bcs_bcs, 125 C
       (``tests/test_speed.py``, run N17), and at ss, wcs, wcs and -40 C it
       predicts 1578 ns against the bench's 1738 ns
       (``tests/test_benchchecks.py``
       ``test_predicted_delay_within_a_factor_of_2``, run N18), against
       1699 ns on the netlist of this revision (run S5). The budget does not
       close: its worst step reads 1834 ns, largest line the diode nodes. Open
       (``uvlo:spec:delay_rise/schematic``, ``uvlo:spec:delay_fall/schematic``).
   * - DR-3 (high)
     - Collector-substrate leakage of the Q2 array moves the balance by some
       32 mV at VDD at 125 C.
     - Off units QL on Q1's collector balance the junctions, and the drift
       budget carries the residual.
     - The predicted leakage shift at 125 C is held against ngspice on a core
       without QL (``tests/test_currents.py``
       ``test_leakage_shift_without_ql``) and on every sized core during
       sizing. The drift bench needs the block netlist. Open
       (``uvlo:spec:drift``).
   * - DR-4 (high)
     - Cascode body effect puts the collectors below VIN, so Q2 saturates
       when hot.
     - The tool sets the cascode size and RB from the cascode VGS with body
       effect at every corner and temperature.
     - The operating points at both trips print VBC and VCE of every
       npn13G2 at all nine corners and three temperatures during sizing, and
       every VBC is at most 0 (``tests/test_bias.py``
       ``test_every_vbc_at_most_zero``). The VCE line at 3.63 V is missed by
       0.015 V on ``uvlo_core`` (sizing study, run M2). On the block netlist
       the ramp bench runs at all four slow corners at 125 C and trips
       inside its limits there (run S5). Open (``uvlo:spec:trip_rise``).
   * - DR-5 (medium)
     - A two-inverter buffer fed from PGOOD opens MH while PGOOD is high, and
       the output oscillates between the trips.
     - MH is driven through two inverters from PGOOD_B.
     - The ramp bench fails a run with more than one PGOOD crossing in a
       direction or a rising trip below the falling trip
       (``tests/test_benchchecks.py``), and all 27 points trip once each way
       with 141.0 to 169.5 mV of hysteresis (run S5). The bypass_open fault
       ties MH's gate to VSS in the netlist writer, and the hysteresis then
       reads 1.4 mV at tt, 27 C, which
       ``tests/test_benchchecks.py`` ``test_ramp_inside_the_specification_at_tt``
       reports (runs F1 and S7). Closed on the schematic. The fault on the
       spec row and in the layout stays open
       (``radtripsizer:fault:bypass_open``).
   * - DR-6 (medium)
     - A cross-coupled pair wider than the diodes latches the core itself and
       adds hysteresis.
     - The ratio alpha is held between 0.75 and 0.9 with four sigma of
       mismatch margin.
     - Alpha is chosen inside the window with that margin
       (``tests/test_frontend.py`` ``test_sizes_inside_their_limits``). The
       core and load of the block netlist show no hysteresis of their own
       at tt, 27 C, ss, wcs, wcs, -40 C and ff, bcs, bcs, 125 C, within
       0.5 mV at VIN (``tests/test_blockcases.py``
       ``test_core_load_has_no_hysteresis``), and the latching_load fault
       (alpha 1.05) makes that case fail. The ramp rows that also cover it
       run at every point (run S5).
   * - DR-7 (medium)
     - The trip sigma budget was missed at K = 25 by the first probe.
     - The tool prints an RSS table whose HBT term is calibrated to a core
       Monte Carlo, and chooses K and the layout from the total.
     - ``tests/test_budgets.py`` ``test_chosen_design_meets_the_sigma_budget``
       fails when the total of the chosen design exceeds 18 mV. The
       calibration is held at K = 9, 25 and 49 by ``make calibrate``, and the
       calibrated term of every sized core is held against its own 40-sample
       Monte Carlo in ``radtripsizer predict``. On the block netlist the 40
       samples read 24.4 mV against the 25 mV limit (run S5), and the RSS
       total of the block reads 21.6 mV, above the 18 mV budget. Open on the
       extracted block (``uvlo:spec:trip_rise_sigma``).
   * - DR-8 (medium)
     - No unit-tile array that meets the sigma budget fits the area stretch.
     - The tool prints an area budget, and the area stretch is expected to
       stay unmet.
     - The area line of the budget table is printed. Holding it within 10 %
       against the area of the laid-out block needs the block layout. Open
       (``radtripsizer:layout:uvlo``).
   * - DR-9 (medium)
     - The core current was budgeted at balance, not at the quiescent point
       where VIN is highest.
     - The tool computes the core current at every quiescent point with VIN
       as PGOOD sets it.
     - The predicted core current at res_bcs, 125 C and 3.63 V is held
       against ngspice (``tests/test_currents.py``
       ``test_core_current_against_ngspice`` and every ``radtripsizer
       predict`` run). The budget now also carries the settled branches
       from an operating point of the record's own load, gain stage,
       switches, resets and clamp pull-up at that point (module
       ``branches``): 1.16 uA for the passed gain branch and the GA reset
       MR1, which feeds branch A backwards through MP5 while MSW1 is off, and
       0.51 uA for the clamp pull-up MD2. It reads 7.97 uA against the
       bench's 7.99 uA (-0.3 %, ``tests/test_benchchecks.py``
       ``test_predicted_quiescent_current_against_the_bench``, run S5; the
       speed revision's budget read 6.30 uA without them, run Q17). Closed
       on the schematic.
   * - DR-10 (medium)
     - The ramp time of a large array leaves no room in the CI budget.
     - The instance count is chosen with the ramp time, and CI prints the
       wall time of the sign-off run.
     - The ramp time of each array option is measured by ``make arrays``,
       and ``make signoff`` prints its wall time. One schematic ramp run
       took 14 to 33 s on one thread in the previous revision, and up to
       60 s at ff_wcs_wcs and ff_bcs_wcs, 125 C (run F2), and takes 28.3 s at
       tt, 27 C on the netlist of this revision (run R5 of The uvlo block
       netlist), above the 20 s budget before extraction. The timed
       extracted ramp needs the block layout. Open
       (``radtripsizer:layout:uvlo``).
   * - DR-11 (medium)
     - A fast ramp reads each trip late, by 19 to 32 mV at the cold corner.
     - The ramp is slow near each trip, and the delay steps start from the
       static trips.
     - The bench's trips at tt, 27 C lie +0.83 mV (rising) and -0.65 mV
       (falling) from those of a ramp ten times slower, against 2 mV (run R2
       of The uvlo block netlist; ``tests/test_benchchecks.py``
       ``test_trips_hold_at_a_ramp_ten_times_slower``). Covered.

4 Block netlist probe
=====================

The third review ran the first block netlist through its own benches at six
points. Its four findings are listed below with their state on the netlist
of this revision. The same review's mutation draw left the clamp detector
MD1 widened from 10 to 11 um undetected; the case it names, the VDD at which
the clamp releases at every corner beside a prediction, belongs to the power
bench of DR-13 and DR-14, which is not built yet (``uvlo:spec:false_release``).

.. list-table::
   :header-rows: 1
   :widths: 8 28 28 36

   * - Finding
     - Case
     - Fix
     - Covering test or run and state
   * - DR-16 (high)
     - A feed-forward capacitor across the upper leg speeds the supply steps,
       but slows the hysteresis step that MH makes, and PGOOD then crosses
       more than once.
     - The compensation is designed with the hysteresis path, and the tool
       sizes the capacitor from the tap capacitance at every corner.
     - The cmim across RA and RB and from VIN to VSS take VIN to its ratio at
       once, and the injection cap from HBN carries the hysteresis step in
       both directions (The uvlo block netlist, sections 1.1 and 1.2). The
       slow passes show one edge each way at all 27 points (run S5). Closed
       on the schematic.
   * - DR-17 (high)
     - The collector nodes follow VCAS on every supply step, with more
       junction capacitance on C1 than on C2, and the charge comes out of the
       currents that the load compares.
     - The budget carries C dV/I for every node a supply step moves, and the
       design holds the collectors still or matches their capacitance.
     - The cascode gates are held behind about 2 Mohm and 2 pF (VCASG), the
       collector nodes are matched by a cmim, and the speed budget has lines
       for the held gates and the collector nodes at every point. The hold
       bypass MHS lets the held gates follow VCAS while the clamp is active,
       which removed the power-up release at ss_wcs_wcs and ss_bcs_wcs, 125 C
       (runs N12 and N17). Closed on the schematic, where the ramp bench runs
       at every point (run S5).
   * - DR-18 (high)
     - The quiescent bench read 9.47 uA at ss, bcs, bcs, 125 C and 3.63 V,
       3.2 uA above the budget.
     - Found on the block netlist: once the load has steered, MP1 carries
       both collector currents, and the former 0.7/20 diode needed about
       3.3 V of VSG, so D1 fell onto the cascode and the passed gain branch
       drew 1.2 uA. The front end now holds VSG(MP1) at that current to
       1.40 V (sizing study, budget line "VSG(MP1) steered, hot", 1.25 V in
       run M2) with an 8/14 load.
     - On the netlist of this revision the quiescent bench reads 7.99 uA at
       that point and at most 8.76 uA over all 81 points (ff_wcs_bcs, 125 C,
       3.3 V; runs S5 and Q20 of The uvlo block netlist). The budget carries every branch and reads 7.97 uA there
       (DR-9). With the quiescent bench at reltol 1e-5 the point that
       stopped runs and reads 5.59 uA (DR-19, run Q20), and
       ``uvlo:spec:quiescent_current/schematic`` passes (run S7). Closed on
       the schematic, and open on the extracted block
       (``uvlo:spec:quiescent_current``).
   * - DR-19 (medium)
     - ngspice stops with "timestep too small" in the VBIC instance of the
       first Q1 unit at hot corners.
     - Find the cause and mend the circuit or the deck without loosening the
       bench.
     - Every transient starts from the all-zero state at VDD = 0 (``uic``),
       because the operating point at 0 V fails with the cmim in place. On
       the netlist before the post-latch change five ramp points and 1 of
       the 40 Monte Carlo samples stopped, each as a latch started to
       regenerate (runs N18 and S4), and one change at a time (method,
       maximum step, gmin, a 1 Tohm resistor at SA or at SB) moved the stops
       to other points (run C1). With the post-latch change of SR-10 all 27
       ramp points and all 40 samples run, and at reltol 1e-4 1 of the 81
       quiescent points stopped, at the power-up decision of ff_wcs_bcs,
       -40 C, 3.63 V (run S5). Nine single changes of the deck's numerics
       let that point run (a larger itl4 does not), and the sparse solver in
       place of KLU runs it too but stops at ss_wcs_wcs, -40 C, 3.63 V
       instead (run C2). No floating node or single device was found. The
       quiescent bench now runs at reltol 1e-5, and all 81 points run with
       the same figures (runs Q20 and S7). The cause stays unknown, and a
       changed netlist stops again: the common-centroid core moves the Monte
       Carlo draws, and 2 of the 40 samples stop on the slow pass of the
       ramp bench (runs S9 and S13). Seven other settings of the ramp deck
       each stop other runs of the sign-off set (The uvlo block netlist, section
       3.1). Open (``uvlo:spec:trip_rise_sigma/schematic``).

5 Speed revision review
=======================

A reviewer who had no part in the speed revision worked concrete cases
through it as written (The uvlo block netlist, section 1.1), with a
hand-built netlist of it, the ramp bench at all 27 points and probe decks of
its own (run RV1 of that document). The headroom at 2.60 V (ss, -40 C, VBC of
Q1 and Q2 at -42 to -67 mV) and the single edge of the slow passes held.
The findings below are listed with their state on the netlist of this
revision (runs S5 and M19 of The uvlo block netlist). SR-8 was found while
working on SR-1, SR-9 in the quiescent runs of the revised netlist, and
SR-10 in the convergence runs of the clamp kick cap revision (run C1).

.. list-table::
   :header-rows: 1
   :widths: 8 28 28 36

   * - Finding
     - Case
     - Fix
     - Covering test or run and state
   * - SR-1 (high)
     - A 10 ns step from 3.63 V to 40 mV above the falling trip pulls PGOOD
       low at 26 of 27 points; 3.63 to 2.95 V gives a false low of 3.9 us
       (tt, 27 C). VIN fell to 0.728 V against 1.040 V, with RHT at -0.47 V.
     - CC runs from VIN to VSS, so RHT never floats, and the compensation is
       sized for the capacitance that a step sees (bases with following
       emitters, strings, kick cap) instead of an upper bound.
     - ``tests/test_speed.py`` ``test_steps_short_of_a_trip_leave_pgood`` at
       tt, 27 C and ss_wcs_wcs, -40 C; the deck leaves PGOOD where it is at
       all 27 points (run M19). Closed on the schematic.
   * - SR-2 (high)
     - A dip from 3.3 V to 1.5 V for 5 us that returns into the hysteresis
       band releases PGOOD 0.4 to 2.2 us after the return at 14 points, and
       PGOOD swings to VDD for about 130 ns during the dip at 16 points.
     - Assert the clamp at once on a falling VDD and hold its release until
       VCASG has come within about 100 mV of VCAS.
     - The hold bypass MHS now takes VCASG down with VCAS while the clamp is
       active. Fails on this netlist: after dips to 1.0 or 1.5 V that return
       into the band within a few microseconds, PGOOD goes high below the
       rising trip at 125 C, because the clamp lets go before the held gates
       are up (``uvlo:spec:false_release/schematic``). Open.
   * - SR-3 (high)
     - During a 20 us power-up PGOOD is above VDD/2 between 1.0 V and the
       falling trip: from 0.93 to 1.02 V at the slow MOS corner, where the
       clamp asserts only near 1.02 V, and from 1.77 to 2.50 V at 125 C,
       where the clamp lets go while the held gates lag.
     - Bias the detector so that the clamp asserts below 1.0 V at every
       corner, and let the held gates follow VCAS while the clamp is active.
     - The hold bypass MHS removed the release at 125 C (runs N12 and N17).
       At ss_wcs_wcs, ss_bcs_wcs and ss_bcs_bcs, -40 C PGOOD was still above
       VDD/2 from about 0.92 to 1.02 V (run N17). The detector's output DET
       lagged the power-up: at 0.9 V the 0.3/50 pull-up carries 3.4 nA, no
       more than DET's 17.8 fF need to follow it (run D2), and the DC state
       of the detector alone is high. The clamp kick cap CD (smallest cmim,
       VDD to DET) carries DET up. CLR is now above VDD/2 from 0.87 V at
       those points and PGOOD below VDD/2 from 1.0 to 2.6 V (run P3), and
       the three points run and trip once each way (run S5). PGOOD stays low
       on the 20 us power-up, but power-ups faster than 20 us still release
       PGOOD for a moment below the falling trip
       (``uvlo:spec:false_release/schematic``). Open.
   * - SR-4 (medium)
     - The rail rise step from 2.5 V reads 1066 ns at ss_bcs_wcs, 27 C,
       because the held gates leave VBC at +0.1 V through the decision.
     - The swing limiter MEQ shortens the load's recovery from its steered
       swing, which is the longer line.
     - delay_rise at ss_bcs_wcs, 27 C read 1409 ns on the netlist of the
       hold bypass (run N17), after the kick that made the first netlists
       fast was balanced (SR-8), and 1315 ns on the netlist of this revision
       (run S5). Open with the delay rows.
   * - SR-5 (medium)
     - The ramp bench stops at 6 of 27 points with "timestep too small",
       named at VCAS or in the VBIC instance, always at a PGOOD edge.
     - Bisect the capacitor network at VCAS before sign-off.
     - Five ramp points stopped on the netlist before the post-latch change,
       on the slow passes, not at a PGOOD edge of a step (run N18). On the
       netlist of this revision every ramp point runs (run S5), and every
       quiescent point with the bench at reltol 1e-5 (run Q20). Every ramp
       point also runs on the common-centroid core (run S13), where two
       Monte Carlo samples stop (DR-19). Closed for the 27 ramp points on
       the schematic.
   * - SR-6 (medium)
     - At ss_wcs_bcs and ss_bcs_bcs, 125 C the rail rise gives three PGOOD
       crossings within 10 ns, with HB pushed 0.47 V above VDD when HBN
       switches.
     - Strengthen the post-latch hold, or decouple HB from HBN.
     - Both points run with a single edge on the netlist of this revision
       (ss_bcs_bcs, 125 C reads 1149 ns; run S5), where the injection cap is
       sized without the overshoot. Closed on the schematic.
   * - SR-7 (low)
     - Settled at 3.63 V, the off devices QL carry 1.58 to 1.73 V of VCE,
       above the 1.0 V of DR-4 and at ff above the kit's 1.6 V, and the held
       gate keeps C1 up after a fast drop.
     - Clamp VCASG to VCAS plus a small margin, or record an exception in
       DR-4 for QL, whose base is tied to its emitter.
     - Not changed. Open with the drift and operating-point work
       (``radtripsizer:review:table``).
   * - SR-8 (high)
     - The base-collector capacitance of Q2 (49 x 15.0 fF) is much larger
       than that of Q1 (49 x 1.9 fF), so a step at VIN puts about 0.64 pF
       times its size more charge through MC2 than through MC1, and the load
       reads it as a current difference. The block then answers the rate of
       a step: runs N6 gave 180 to 275 ns, and the same netlist trips on
       steps that end short of a trip.
     - The kick cap CK (0.64 pF, VIN to C1) balances the coupling, and the
       collector-node match is placed after it.
     - ``tests/test_capacitance.py`` ``test_kick_against_the_unit_run`` and
       ``test_steps_short_of_a_trip_leave_pgood``; the delays read 967 to
       1785 ns (run S5). Closed as a fault; the speed it hid is open with the
       delay rows.
   * - SR-9 (high)
     - After a power-up the pre-latch can settle between its states (PL
       1.76 V, PLB 1.23 V) once the post-latch has flipped and the handover
       has taken the gain stage's drive away. Both post-latch outputs then
       stay low with both PMOS on: 316.7 uA at tt, -40 C, 3.63 V (run Q17),
       225.8 uA at ss_bcs_bcs, -40 C, 3.3 V on the netlist before the hold
       bypass (run Q12), and PGOOD at 0.13 V up to 3.63 V at ss_wcs_bcs, 27 C
       (run N17).
     - Hand over only once the pre-latch has regenerated, or give the
       pre-latch a hold that cannot balance against the post-latch inputs.
     - The state was the simulator's. With a maximum step of 1 us the
       decision of the power-up fell inside one step, and Gear's method,
       which damps a growing mode once a step exceeds about four of its time
       constants, held the latches at their balance point. The same run with
       a maximum step of 0.1 us or 20 ns settles with PGOOD high and reads
       4.54 uA (run C1). The quiescent bench now steps at most 0.1 us and the
       ramp bench 1 us on its passes and 0.1 us on its steps. Every
       quiescent point that runs settles with one output high (runs Q18 and
       S5), and ss_wcs_bcs, 27 C trips once each way at 2.948 V (run S5).
       Closed as a bench fault. The handover it points at is SR-10.
   * - SR-10 (high)
     - On the near rising step at ff_bcs_wcs, -40 C the pre-latch rises to
       PL = 1.21 V, the post-latch starts (PGOOD_B at 1.12 V), the handover
       switches MSW1 off and MR1 resets GA, and PL falls back to 7 uV before
       the gain stage sets it again about 1.4 us later: delay_rise 3358 ns
       (run N18). The post-latch input MN5 (2/0.5) answers at a lower PL than
       the pre-latch's own switching point, so the handover can come before
       the pre-latch has regenerated. At ss_bcs_wcs, -40 C the same falling
       back makes delay_rise read 1446 or 2394 ns with maximum steps of 50 or
       10 ns (run C1).
     - Set the post-latch, and so the handover, only from a pre-latch that has
       regenerated. A post-latch set by PMOS from the node that moves last
       (PLB for a rise, PL for a fall) removed the long delays and the
       ngspice stops at 26 of 27 points, but left a 1 ns PGOOD pulse at
       ff_bcs_wcs, -40 C, moved the rising trip up by up to 5.3 mV at the
       slow corners at -40 C and held PGOOD low only on the hold devices
       (run PP1), so it was not kept. The post-latch inputs MN5 and MN6 are
       now 1/1 NMOS instead of 2/0.5, so they switch at a higher PL than the
       pre-latch itself and the handover follows a regenerated pre-latch.
     - On the netlist of this revision the ramp bench runs at all 27 points
       with one edge each way, ff_bcs_wcs, -40 C reads 1315 ns where it read
       3358 ns, and the worst rising step is 1411 ns (ss_bcs_wcs, -40 C; run
       S5). The tool now holds the order at every MOS corner and temperature
       (module ``handover``, budget line "post-latch over pre-latch": at
       least 208 mV against 49 mV of four sigma), and MN5 and MN6 at 2/0.5
       fail it (``tests/test_handover.py``
       ``test_the_former_post_latch_input_fails``). Closed on the
       schematic.
