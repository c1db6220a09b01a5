Idle current measure with a window past the run, which must fail

VDD VDD 0 1.2
VMP VDD VDDP 0
IDLE VDDP 0 0.5u
.control
tran 1n 200n
let idle_i = i(vmp)
let w_from = 150n
let w_to = 300n
.include ../../benches/include/idle_current.sp
.endc
.end
