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
       built yet (``radtripsizer:netlist:uvlo``, ``uvlo:spec:drift``).
   * - DR-13 (high)
     - After a dip from a high PGOOD at 3.3 V to 1.5 V for 5 us that returns
       into the hysteresis band, the core is too weak to reset the pre-latch,
       and a skew does not flip a latch that already holds. PGOOD returns high
       and stays there, with the threshold at the falling trip.
     - The low-supply clamp forces both latches to the under-voltage state
       while VDD is below the point where the core can set them. A latch in
       the wrong state recovers anywhere below the falling trip.
     - Dip case of the power bench at ss and -40 C and at ff and 125 C, with
       PGOOD low after the dip. Not built yet (``radtripsizer:netlist:uvlo``,
       ``uvlo:spec:trip_rise``).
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
       (``uvlo:spec:trip_rise``).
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
       each delay figure is the larger of its steps (``benches/measure.py``);
       the falling step at ss, wcs, wcs and -40 C reads 9771 ns (run F2 of
       The uvlo block netlist). The test that holds the predicted time constant
       against a divider step in ngspice is not built yet. Open
       (``uvlo:spec:delay_rise/schematic``,
       ``uvlo:spec:delay_fall/schematic``).

3 First review
==============

The first review read the plan before any design work. Its eleven findings are
listed below by severity. The block netlist and its ramp and quiescent benches
are built (The uvlo block netlist). The cases of DR-6 and DR-11 hold on the
schematic, and DR-9 holds with PGOOD high; DR-1, DR-2 and DR-5 stay open on
the points and faults named in their entries, and DR-8 and DR-10 need the
block layout. Runs F2, Q2 and S1 are those of The uvlo block netlist, section
3.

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
       F2). PGOOD is released at about 2.19 V during the power-up at
       ff_wcs_wcs and ff_bcs_wcs, -40 C (DR-17), and 8 of the 40 Monte Carlo
       samples stop or cross more than once (run S1). Open
       (``uvlo:spec:trip_rise/schematic``,
       ``uvlo:spec:trip_rise_sigma/schematic``).
   * - DR-2 (high)
     - A matched load that swings 0.6 V on about 18 nA needs several us.
     - Large matched devices sit on diode nodes, the tool budgets C dV/dI of
       every swinging node at the slow cold corner, and the bias switches hand
       over in the direction of the flip.
     - The delay line of the budget table is computed, and one load line is
       held against a transient of the load within a factor of 2
       (``tests/test_frontend.py`` ``test_load_line_against_transient``).
       The budget does not close yet (``test_delay_budget_closes`` is a
       listed miss). The schematic falling step at ss, wcs, wcs and -40 C
       reads 9771 ns (run F2), 2.05 times the predicted 4775 ns, outside the
       factor of 2 (``tests/test_benchchecks.py``
       ``test_predicted_delay_within_a_factor_of_2``, a listed miss). Open
       (``uvlo:spec:delay_rise/schematic``,
       ``uvlo:spec:delay_fall/schematic``).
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
       the ramp bench runs at ss, wcs, wcs, at ss, wcs, bcs and at ss, bcs,
       wcs, 125 C, and stops in ngspice at ss, bcs, bcs, 125 C (run F2,
       DR-19). Open (``uvlo:spec:trip_rise``).
   * - DR-5 (medium)
     - A two-inverter buffer fed from PGOOD opens MH while PGOOD is high, and
       the output oscillates between the trips.
     - MH is driven through two inverters from PGOOD_B.
     - The ramp bench fails a run with more than one PGOOD crossing in a
       direction or a rising trip below the falling trip
       (``tests/test_benchchecks.py``), and the 22 points that run trip once
       each way with 143.8 to 153.3 mV of hysteresis (run F2). The
       bypass_open fault is not planted, because the hysteresis row still
       fails at five points on the clean design. Open
       (``uvlo:spec:hysteresis/schematic``,
       ``radtripsizer:fault:bypass_open``).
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
       (alpha 1.05) makes that case fail. The ramp and quiescent rows that
       also cover it stay open on their stopped points (DR-19).
   * - DR-7 (medium)
     - The trip sigma budget was missed at K = 25 by the first probe.
     - The tool prints an RSS table whose HBT term is calibrated to a core
       Monte Carlo, and chooses K and the layout from the total.
     - ``tests/test_budgets.py`` ``test_chosen_design_meets_the_sigma_budget``
       fails when the total of the chosen design exceeds 18 mV. The
       calibration is held at K = 9, 25 and 49 by ``make calibrate``, and the
       calibrated term of every sized core is held against its own 40-sample
       Monte Carlo in ``radtripsizer predict``. The trip_rise_sigma row needs
       the block. Open (``uvlo:spec:trip_rise_sigma``).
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
       predict`` run). The quiescent bench reads 6.80 uA there with PGOOD
       high (run Q2), 8 % above the predicted 6.30 uA, within the 10 % of
       ``tests/test_benchchecks.py``
       ``test_predicted_quiescent_current_against_the_bench``. At 3.63 V the
       block is above its trip, so the state with PGOOD low is not benched
       at that point. Met with PGOOD high on the schematic; the row stays
       open for the extracted block (``uvlo:spec:quiescent_current``).
   * - DR-10 (medium)
     - The ramp time of a large array leaves no room in the CI budget.
     - The instance count is chosen with the ramp time, and CI prints the
       wall time of the sign-off run.
     - The ramp time of each array option is measured by ``make arrays``,
       and ``make signoff`` prints its wall time. One schematic ramp run
       takes 14 to 33 s on one thread, and up to 60 s at ff_wcs_wcs and
       ff_bcs_wcs, 125 C (run F2). The timed extracted ramp needs the block
       layout. Open (``radtripsizer:layout:uvlo``).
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
bench of DR-13 and DR-14, which is not built yet (``uvlo:spec:trip_rise``).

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
     - The block holds no capacitor, so the delay rows stay open with the
       divider line of the budget (2674 ns of 4775 ns, sizing study run M2).
       The ramp bench's single-crossing rule holds at the 22 points that run
       (run F2). Open with the block speed work
       (``uvlo:spec:delay_rise/schematic``,
       ``uvlo:spec:delay_fall/schematic``).
   * - DR-17 (high)
     - The collector nodes follow VCAS on every supply step, with more
       junction capacitance on C1 than on C2, and the charge comes out of the
       currents that the load compares.
     - The budget carries C dV/I for every node a supply step moves, and the
       design holds the collectors still or matches their capacitance.
     - Seen on the block netlist: at ff_wcs_wcs and ff_bcs_wcs, -40 C the
       larger displacement current on C1 releases PGOOD at about 2.19 V
       during the 20 us power-up and it drops again at 2.47 V (run F2), and
       the budget has no line for C1, C2 or VCAS, so the predicted delay is
       2.05 times off (DR-2). Open (``uvlo:spec:trip_rise/schematic``,
       ``uvlo:spec:delay_fall/schematic``).
   * - DR-18 (high)
     - The quiescent bench read 9.47 uA at ss, bcs, bcs, 125 C and 3.63 V,
       3.2 uA above the budget.
     - Found on the block netlist: once the load has steered, MP1 carries
       both collector currents, and the former 0.7/20 diode needed about
       3.3 V of VSG, so D1 fell onto the cascode and the passed gain branch
       drew 1.2 uA. The front end now holds VSG(MP1) at that current to
       1.40 V (sizing study, budget line "VSG(MP1) steered, hot", 1.25 V in
       run M2) with an 8/14 load.
     - The quiescent bench reads 6.80 uA at that point (run Q2), within 10 %
       of the 6.30 uA budget (DR-9), and at most 6.88 uA at ff, bcs, bcs,
       125 C and 3.63 V over the 79 of 81 points that run. Open only on the
       two points that stop (DR-19, ``uvlo:spec:quiescent_current/schematic``).
   * - DR-19 (medium)
     - ngspice stops with "timestep too small" in the VBIC instance of the
       first Q1 unit at hot corners.
     - Find the cause and mend the circuit or the deck without loosening the
       bench.
     - The quiescent point of the finding (ff, bcs, bcs, 125 C, 3.63 V) now
       runs (run Q2). Stops remain at three ramp points (tt and ss, bcs,
       bcs, 125 C, ff, wcs, bcs, -40 C; run F2), at two quiescent points (tt,
       -40 C, 3.3 V and ss, wcs, wcs, 125 C, 3.63 V; run Q2) and among the
       Monte Carlo samples (run S1). Ten option changes moved the stops
       without removing them (The uvlo block netlist, section 3). Open
       (``radtripsizer:netlist:uvlo``).

