divider with a figure taken from a missing node
* ------------------------------------------------------------------------------
* silent_error.sp    Case: an error inside .control, ngspice still exits 0
* ------------------------------------------------------------------------------
V1 top 0 1.0
R1 top mid 3k
R2 mid 0 1k

.control
set num_threads=1
op
let v_mid = v(nosuchnode)
print v_mid
.endc

.end
