# Bench check cases

## 1 Recorded rows

The file step_tt27.txt holds rows of a real ramp bench run. It was cut from ramp_steps.txt of `blockbench.run("ramp", folder, "cells/uvlo.spice", "tt", 27, 3.3)` on the block netlist of commit 16d8949, with ngspice-45 on one thread. The rows run from 59.53 to 63.87 us and hold the rising rail step from 2.5 V to 2.94966 V at 60 us and the release of PGOOD that follows it. That run printed delay_rise = 3189.71 ns for this step.

## 2 Written cases

The other files were written for the tests and are listed below.

| File                  | Content                                                              |
|-----------------------|----------------------------------------------------------------------|
| slow_ramp.sp          | Slow-ramp deck, each trip crossed at 0.01 V/ms from a settled start  |
| branches.sp           | Quiescent deck that also saves the current of every device on VDD    |
| branches_small.spice  | Small block with one device of each kind on and off VDD              |
| branches_garbled.txt  | Branch output whose last row is cut short                            |
| trips_garbled.txt     | Ramp output with a value that is not a number                        |
| trips_truncated.txt   | Ramp output of a run that stopped inside the rising window           |
