* calibration cycles and final code from a transient of the logic's buffered outputs
* in: v(VDD), v(CLK), v(START), v(DONE), v(T0) to v(T5) and the clock period period_s (s)
* out: cycles, from the clock edge that takes START to the one that raises DONE, and final_code
let threshold = v(VDD)[length(time) - 1]/2
meas tran t_start when v(START)=$&threshold rise=1
meas tran t_take when v(CLK)=$&threshold rise=1 td=$&t_start
meas tran t_done when v(DONE)=$&threshold rise=1
let cycles = floor((t_done - t_take)/period_s + 0.5)
print cycles
let last = length(time) - 1
let final_code = 32*(v(T5)[last] gt threshold) + 16*(v(T4)[last] gt threshold) + 8*(v(T3)[last] gt threshold)
+ + 4*(v(T2)[last] gt threshold) + 2*(v(T1)[last] gt threshold) + (v(T0)[last] gt threshold)
print final_code
