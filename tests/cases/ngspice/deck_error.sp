divider with an unknown subcircuit
* ------------------------------------------------------------------------------
* deck_error.sp    Case: ngspice stops on a deck error
* ------------------------------------------------------------------------------
V1 top 0 1.0
R1 top mid 3k
XR2 mid 0 0 nosuchresistor w=2e-6 l=10e-6

.control
set num_threads=1
op
let v_mid = v(mid)
print v_mid
.endc

.end
