uvlo ramp: trips on slow passes, then the delay steps at the trips
* ------------------------------------------------------------------------------
* ramp.sp    Trips, hysteresis and delays of the uvlo block
* ------------------------------------------------------------------------------
.options klu gmin=1e-14 method=gear maxord=2 reltol=1e-4

* coarse pass at 2 V/ms; the control block rewrites the source for the
* slow pass and for the steps
*
* Maximum steps: 1 us on the passes and 0.1 us on the steps. Gear's method
* holds a latch at its balance point when a step is more than about four of
* its regeneration time constants, so with the former 2 us the latches of the
* block could stay between their states after a decision (SR-9).
Vdd   VDD  0 pwl(0 0 1u 0 21u 2.5 586u 3.63 606u 3.63 1171u 2.5)
Ehalf HALF 0 VDD 0 0.5
Xdut  VDD 0 PGOOD uvlo

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* coarse trips
* every pass starts from the all-zero state at VDD = 0 (uic): the
* operating point at 0 V fails once the cmim are in the block
tran 0.1u 1171u 0 1u uic
meas tran coarse_rise find v(vdd) when v(pgood)=v(half) rise=1 td=25u
meas tran coarse_fall find v(vdd) when v(pgood)=v(half) fall=1 td=596u

* slow pass: 0.1 V/ms through each window, 2 V/ms elsewhere. At 10 V/ms the
* former 2 us steps let both latches flip without cause in some runs, while the
* same point with another stop time did not, so the faster segments are not used.
let rlo = coarse_rise - 0.06
let rhi = coarse_rise + 0.015
let fhi = coarse_fall + 0.06
let flo = coarse_fall - 0.015
if rlo < 2.51
  let rlo = 2.51
end
if rhi > 3.6
  let rhi = 3.6
end
if rhi < rlo + 0.02
  let rhi = rlo + 0.02
end
if fhi > 3.6
  let fhi = 3.6
end
if flo < 2.51
  let flo = 2.51
end
if flo > fhi - 0.02
  let flo = fhi - 0.02
end
let t1 = 22e-6 + (rlo - 2.5) * 5e-4
let t2 = t1 + (rhi - rlo) * 1e-2
let t3 = t2 + 1e-6 + (3.63 - rhi) * 5e-4
let t4 = t3 + 20e-6
let t5 = t4 + 1e-6 + (3.63 - fhi) * 5e-4
let t6 = t5 + (fhi - flo) * 1e-2
let t7 = t6 + 1e-6 + (flo - 2.5) * 5e-4
let tstop = t7 + 5e-6
set tturn = "$&t4"
alter @vdd[pwl] = [ 0 0 1e-6 0 21e-6 2.5 $&t1 $&rlo $&t2 $&rhi $&t3 3.63 $&t4 3.63 $&t5 $&fhi $&t6 $&flo $&t7 2.5 ]
tran 0.1u $&tstop 0 1u uic
wrdata ramp_trips.txt v(vdd) v(pgood)
meas tran slow_rise find v(vdd) when v(pgood)=v(half) rise=1 td=25u
meas tran slow_fall find v(vdd) when v(pgood)=v(half) fall=1 td=$tturn

* delay steps of 10 ns ending 50 mV past each trip: rail rise from 2.5 V,
* rail fall from 3.63 V, then the near steps from 50 mV before each trip
let up = slow_rise + 0.05
let nearup = slow_rise - 0.05
let down = slow_fall - 0.05
let neardown = slow_fall + 0.05
alter @vdd[pwl] = [ 0 0 1e-6 0 21e-6 2.5 60e-6 2.5 60.01e-6 $&up 90e-6 $&up 100e-6 3.63 130e-6 3.63 130.01e-6 $&down 160e-6 $&down 170e-6 $&nearup 200e-6 $&nearup 200.01e-6 $&up 230e-6 $&up 240e-6 $&neardown 270e-6 $&neardown 270.01e-6 $&down 300e-6 $&down ]
tran 0.01u 300u 0 0.1u uic
wrdata ramp_steps.txt v(vdd) v(pgood)
.endc

.end
