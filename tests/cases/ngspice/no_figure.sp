divider that prints only one of its figures
* ------------------------------------------------------------------------------
* no_figure.sp    Case: the run succeeds but i_top is never printed
* ------------------------------------------------------------------------------
V1 top 0 1.0
R1 top mid 3k
R2 mid 0 1k

.control
set num_threads=1
op
let v_mid = v(mid)
print v_mid
.endc

.end
