Half-step measure: search steps of 2 ohm, operation half a step down, but 0.3 of a step at code 10 and 0.7 at code 40

V1 a 0 1
R1 a 0 1k
.control
set num_threads=1
op
destroy all
setplot const
let rp_search = 1500 - 2 * vector(64)
let rp = rp_search - 1
let rp[10] = rp_search[10] - 2 * 0.3
let rp[40] = rp_search[40] - 2 * 0.7
.include ../../benches/include/half_share.sp
.endc
.end
