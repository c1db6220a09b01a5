Power measure: 1.2 V across 200 ohm, 7.2 mW

VSUP VDD 0 1.2
RL VDD 0 200
.control
save i(vsup) v(vdd)
tran 1n 200n
let supply_v = v(vdd)[0]
let w_from = 100n
let w_to = 200n
.include ../../benches/include/power_measure.sp
.endc
.end
