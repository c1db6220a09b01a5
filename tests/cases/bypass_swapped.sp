Loop bypass measure: eight times the expected, with the two common modes swapped, load common mode gives a ratio of 8

V1 A 0 0
.control
op
let vcm_tones = 4m
let vcm_inj = 2m
let iim2_held = 10u
let i_inj = 40u
let a_gate = 25m
let f_im2 = 10e6
let r0 = 1800
let c_load = 13.5p
.include ../../benches/include/bypass.sp
.endc
.end
