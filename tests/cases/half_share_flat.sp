Half-step measure with code 20 equal to code 21 while the search decides, which must be refused

V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
destroy all
setplot const
let rp_search = 1500 - 2 * vector(64)
let rp_search[21] = rp_search[20]
let rp = rp_search - 1
.include ../../benches/include/half_share.sp
.endc
.end
