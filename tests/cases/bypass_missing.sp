Loop bypass measure: no held-drain current, which must give no figure

V1 A 0 0
.control
op
let vcm_tones = 2m
let vcm_inj = 4m
let i_inj = 40u
let a_gate = 25m
let f_im2 = 10e6
let r0 = 1800
let c_load = 13.5p
.include ../../benches/include/bypass.sp
.endc
.end
