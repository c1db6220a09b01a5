Decision measure with CMP at half the supply at the -0.3 mV read, which must fail

VC C 0 PWL(0 0 1050n 0 1051n 1.2 1450n 1.2 1451n 0.6)
RC C 0 1k
.control
tran 1n 1850n
let supply_v = 1.2
let read_pos = 1440n
let read_neg = 1840n
let cmp_v = v(c)
.include ../../benches/include/decisions.sp
.endc
.end
