divider operating point
* ------------------------------------------------------------------------------
* good.sp    Case: a deck that runs and prints its figures
* ------------------------------------------------------------------------------
V1 top 0 1.0
R1 top mid 3k
R2 mid 0 1k

.control
set num_threads=1
op
let v_mid = v(mid)
let i_top = -i(V1)
print v_mid
print i_top
.endc

.end
