Edge settling measure: a window past the run, which must be refused

VS S 0 PWL(0 0 100n 0 100.001n 0.1)
R1 S A 1k
C1 A 0 10p
.control
tran 0.01n 400n
let sig = v(a)
let band = 1m
let t_edge = 100n
let t_end = 500n
.include ../../benches/include/edge_settle.sp
print settle_ns
.endc
.end
