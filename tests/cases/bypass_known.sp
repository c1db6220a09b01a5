Loop bypass measure: twice the expected load common mode gives a ratio of 2

V1 A 0 0
.control
op
let vcm_tones = 2m
let vcm_inj = 4m
let iim2_held = 10u
let i_inj = 40u
let a_gate = 25m
let f_im2 = 10e6
let r0 = 1800
let c_load = 13.5p
.include ../../benches/include/bypass.sp
.endc
.end
