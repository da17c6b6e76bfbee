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
reaches the Q1 side first and would release PGOOD near 1.6 V. With the tap at
0.27 of VDD it releases between 2.1 and 2.5 V at -40 C and between 1.7 and
2.3 V at 27 C (DC sweeps of the detector alone). It stays active at 1.0 V. At
125 C and the fast MOS corner it releases near 1.4 V, where the core current is
already up.

2 Benches
---------

``benches/ramp.sp`` runs three passes in one ngspice run. A coarse pass at
2 V/ms finds both trips. A slow pass then crosses each trip at 0.1 V/ms from
60 mV before the coarse trip and writes ``ramp_trips.txt``. A step pass places
the rail steps (from 2.5 V up, from 3.63 V down) and the near steps 50 mV past
the trips just read and writes ``ramp_steps.txt``. ``benches/measure.py ramp``
reads both files and prints trip_rise, trip_fall, hysteresis, delay_rise and
delay_fall. It fails the run when PGOOD crosses VDD/2 more than once in a
direction, when a step has no single response, or when trip_rise lies below
trip_fall. ``benches/quiescent.sp`` brings VDD to {vdd} in 20 us, and
``measure.py quiescent`` averages the supply current over the last 100 us.

3 Open items
------------

The benches are not yet part of ``signoff/uvlo.toml``. In a scratch run of the
ramp bench, with the model lines, temperature and netlist added by a wrapper
that is not in the repository, at the five corners tt, ss_wcs_wcs, ff_bcs_bcs, ss_bcs_wcs and
ff_wcs_bcs and three temperatures, 2 of the 15 runs stop in ngspice with
"timestep too small" at a latch decision (tt and ff_bcs_bcs at 125 C), and
the convergence options tried so far only move the failure. The other 13 runs
meet the trip and hysteresis rows and miss both delay rows by a factor of 2 to
12. The rows stay in ``signoff/pending`` with these figures.
