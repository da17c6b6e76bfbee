.. ----------------------------------------------------------------------------
.. design_review.rst    Design review cases of the uvlo block
.. ----------------------------------------------------------------------------

==========================
uvlo design review cases
==========================

1 Scope
=======

This table holds the review cases of the uvlo block that changed its design,
each with the run that must cover it and its state in the project. The cases
below came from a second reading of the plan and the specification. They were
found by reading alone, and none has been simulated here yet, because the
block netlist, its benches and its layout are not built. Each case is carried
by the rows of ``signoff/pending`` named in its entry until its run passes.
The findings of the first review (DR-1 to DR-11) are entered with the sizing
study that covers them.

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
