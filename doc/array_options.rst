.. ----------------------------------------------------------------------------
.. array_options.rst    Array options of the core: instances, area, ramp time
.. ----------------------------------------------------------------------------

=====================
Core array options
=====================

1 Options
=========

The core array can be built in three ways, which the specification chooses in
its ``[core]`` table. Every option is common-centroid, carries a ring of dummy
units and a closed p+ guard ring, and can add off units (QL) on Q1's collector
so that both collector nodes carry the same collector-substrate junction.

.. list-table::
   :header-rows: 1
   :widths: 22 78

   * - Option
     - Arrangement
   * - Tiles, N = 4
     - K tiles of 3 x 3 units in a square grid, Q1 in the centre of each tile,
       Q2 at the edge centres, dummies at the corners. QL is (N - 1) K units.
   * - Tiles, N = 8
     - As above, with Q2 on all eight neighbours of Q1. QL is (N - 1) K units.
   * - Devices, Nx = N
     - K Q1 units and K Q2 devices of Nx = N in slots as wide as one Q2
       device. Even K is point-symmetric about the array centre. Odd K has a
       centre row of seven slots whose Q1 and Q2 offsets each sum to zero.
       K = 1 cannot be common-centroid and is refused. QL are off devices
       of Nx = N, as many as the leakage of K Q2 devices less that of the K
       Q1 units needs at 125 C.

QL sit in bands of rows below and above the grid, units in a tile array and
Nx = N devices in a devices array. Both geometry proofs (``python -m
radtripsizer.geometry``) run on every built array.

2 Measured figures
==================

The table below comes from one run of ``make arrays`` (module
``radtripsizer.arrays``) on 2026-12-24, on an 8-core machine with each
ngspice run on one thread and the runs taken one after another. Every point
is sized by the tool from the default specification with the option, N and K
changed and leakage balance on, so the K = 1 tile of N = 4 carries 3 QL units
that the signed-off ``uvlo_core`` does not. The array area is the outer box of
the guard ring. The ramp time is the wall time of one transient of the
generated core netlist, a 1 ms ramp of VIN from 0 to 1.2 V with both
collectors held at 1.5 V (deck ``core_ramp.sp``), and the analysis time is the
part that ngspice reports for the transient itself. Both geometry proofs
passed on every built point.

.. list-table::
   :header-rows: 1

   * - Option
     - K
     - npn13G2 instances
     - QL units
     - All instances
     - Array area (um2)
     - Ramp time (s)
     - Analysis time (s)
   * - Tiles, N = 4
     - 1
     - 30
     - 3
     - 87
     - 1634
     - 0.93
     - 0.81
   * - Tiles, N = 4
     - 9
     - 154
     - 27
     - 245
     - 7793
     - 4.27
     - 3.93
   * - Tiles, N = 4
     - 25
     - 374
     - 75
     - 429
     - 18526
     - 7.04
     - 6.28
   * - Tiles, N = 8
     - 1
     - 40
     - 7
     - 105
     - 2147
     - 1.35
     - 1.22
   * - Tiles, N = 8
     - 9
     - 198
     - 63
     - 295
     - 9963
     - 4.65
     - 4.18
   * - Tiles, N = 8
     - 25
     - 493
     - 175
     - 608
     - 24324
     - 14.16
     - 13.44
   * - Devices, Nx = 8
     - 1
     - refused
     -
     -
     -
     -
     -
   * - Devices, Nx = 8
     - 9
     - 89
     - 31
     - 182
     - 8041
     - 2.53
     - 2.28
   * - Devices, Nx = 8
     - 25
     - 209
     - 85
     - 324
     - 17867
     - 4.11
     - 3.79

The devices rows of this run were built with QL of unit size, before the
off devices of Nx = N, so they carry more QL and instances than the array
that the tool now draws. The uvlo sizing study (section 2) gives the
figures of the current arrays. Each transient took 1008 time points. The ramp time grows with the instance
count, and the devices option at K = 25 takes less than a third of the time of
N = 8 tiles at the same K. The block's ramp bench is a different stimulus with
MOS devices and parasitics added, so these figures rank the options against
each other and are not held against the block's ramp budget.
