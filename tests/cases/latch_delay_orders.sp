Latch delay measure: CMP changes 0.3 ns after the first strobe, or 0.7 ns after the third

* STROBE crosses half the supply at 650.5, 1050.5 and 1450.5 ns. A change before 600 ns is ignored.
VSTB STB 0 PULSE(0 1.2 650n 1n 1n 24n 400n 3)
VA CA 0 PWL(0 0 100n 0 101n 1.2 650.7n 1.2 650.9n 0)
VB CB 0 PWL(0 1.2 1451n 1.2 1451.4n 0)
RSTB STB 0 1k
RA CA 0 1k
RB CB 0 1k
.control
tran 0.05n 1850n 0 0.05n
let supply_v = 1.2
let strobe_v = v(stb)
let strobe_count = 3
let edge_after = 600n
let cmp_v = v(ca)
.include ../../benches/include/latch_delay.sp
let delay_first = latch_delay_ns
let cmp_v = v(cb)
.include ../../benches/include/latch_delay.sp
let delay_third = latch_delay_ns
print delay_first delay_third
.endc
.end
