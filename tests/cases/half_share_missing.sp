Half-step measure with R_P of the search missing, which must be refused

V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
destroy all
setplot const
let rp = 1500 - 2 * vector(64)
.include ../../benches/include/half_share.sp
.endc
.end
