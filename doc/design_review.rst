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
     - Rail steps of the ramp bench at ss, wcs, wcs and -40 C, and a test that
       holds the predicted time constant against a divider step in ngspice
       within a factor of 2. Not built yet (``uvlo:spec:delay_rise``,
       ``uvlo:spec:delay_fall``).

3 First review
==============

The first review read the plan before any design work. Its eleven findings
are listed below by severity. The covering runs of DR-1, DR-2, DR-5, DR-6 and
DR-11 need the block netlist and its benches, DR-8 and DR-10 need the block
layout, so they stay open.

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
       the pre-latch forced high, the power-up at ss and -40 C and the
       40-sample ramp need the block netlist. Open
       (``radtripsizer:netlist:uvlo``, ``uvlo:spec:trip_rise``).
   * - DR-2 (high)
     - A matched load that swings 0.6 V on about 18 nA needs several us.
     - Large matched devices sit on diode nodes, the tool budgets C dV/dI of
       every swinging node at the slow cold corner, and the bias switches hand
       over in the direction of the flip.
     - The delay line of the budget table is computed, and one load line is
       held against a transient of the load within a factor of 2
       (``tests/test_frontend.py`` ``test_load_line_against_transient``).
       The budget does not close yet (``test_delay_budget_closes`` is a
       listed miss). The schematic delay steps at ss, wcs, wcs and -40 C need
       the block netlist. Open (``uvlo:spec:delay_rise``,
       ``uvlo:spec:delay_fall``).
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
       0.015 V on ``uvlo_core`` (sizing study, run M1). The ramp bench at ss and 125 C needs the block netlist.
       Open (``uvlo:spec:trip_rise``).
   * - DR-5 (medium)
     - A two-inverter buffer fed from PGOOD opens MH while PGOOD is high, and
       the output oscillates between the trips.
     - MH is driven through two inverters from PGOOD_B.
     - Ramp bench with exactly one transition each way and the bypass_open
       fault. Open (``radtripsizer:netlist:uvlo``,
       ``radtripsizer:fault:bypass_open``).
   * - DR-6 (medium)
     - A cross-coupled pair wider than the diodes latches the core itself and
       adds hysteresis.
     - The ratio alpha is held between 0.75 and 0.9 with four sigma of
       mismatch margin.
     - Alpha is chosen inside the window with that margin
       (``tests/test_frontend.py`` ``test_sizes_inside_their_limits``). The
       core-and-load run with no hysteresis of its own needs the block
       netlist. Open (``radtripsizer:netlist:uvlo``).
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
       predict`` run). The quiescent bench needs the block netlist. Open
       (``uvlo:spec:quiescent_current``).
   * - DR-10 (medium)
     - The ramp time of a large array leaves no room in the CI budget.
     - The instance count is chosen with the ramp time, and CI prints the
       wall time of the sign-off run.
     - The ramp time of each array option is measured by ``make arrays``,
       and ``make signoff`` prints its wall time. The timed extracted ramp
       needs the block layout. Open (``radtripsizer:layout:uvlo``).
   * - DR-11 (medium)
     - A fast ramp reads each trip late, by 19 to 32 mV at the cold corner.
     - The ramp is slow near each trip, and the delay steps start from the
       static trips.
     - A test that holds the bench's trips against a ramp ten times slower
       within 2 mV needs the ramp bench. Open (``uvlo:spec:trip_rise``).
