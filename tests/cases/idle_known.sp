Idle current measure: 0.5 uA until 100 ns, then 20 uA, averaged from 40 ns to 95 ns

VDD VDD 0 1.2
VMP VDD VDDP 0
IDLE VDDP 0 PWL(0 0.5u 100n 0.5u 101n 20u)
.control
tran 1n 200n
let idle_i = i(vmp)
let w_from = 40n
let w_to = 95n
.include ../../benches/include/idle_current.sp
.endc
.end
