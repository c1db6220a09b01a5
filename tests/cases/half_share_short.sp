Half-step measure with 32 codes, which must be refused

V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
destroy all
setplot const
let rp_search = 1500 - 2 * vector(32)
let rp = rp_search - 1
.include ../../benches/include/half_share.sp
.endc
.end
