Lower-of measure, with the lower figure first and then second

V1 A 0 1
R1 A 0 1k
.control
op
let lower_a = 62.5
let lower_b = 80.1
.include ../../benches/include/lower_of.sp
let lower_first = lower
let lower_a = 80.1
let lower_b = 62.5
.include ../../benches/include/lower_of.sp
let lower_second = lower
print lower_first lower_second
.endc
.end
