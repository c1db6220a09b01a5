Cycles measure with DONE never rising, which must give no cycles

VDD VDD 0 1.2
VCLK CLK 0 PULSE(0 1.2 25n 1n 1n 24n 50n)
VSTART START 0 PWL(0 0 2.2u 0 2.201u 1.2)
* DONE stays low
VDONE DONE 0 dc 0
V5 T5 0 0
V4 T4 0 1.2
V3 T3 0 0
V2 T2 0 1.2
V1 T1 0 0
V0 T0 0 1.2
RL VDD 0 1k
.control
tran 100p 6u
let period_s = 50n
.include ../../benches/include/cycles.sp
.endc
.end
