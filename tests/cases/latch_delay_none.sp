Latch delay measure with CMP that never changes after the first strobe, which must fail

VSTB STB 0 PULSE(0 1.2 650n 1n 1n 24n 400n 3)
VC C 0 1.2
RSTB STB 0 1k
RC C 0 1k
.control
tran 0.05n 1850n 0 0.05n
let supply_v = 1.2
let strobe_v = v(stb)
let strobe_count = 3
let edge_after = 600n
let cmp_v = v(c)
.include ../../benches/include/latch_delay.sp
.endc
.end
