Rectified-current measure: a 10 mV common-mode rise over 1 kohm with a 0.1 V tone, 8 mA/V2

VQ Q 0 dc 0.70
VT T 0 dc 0.71
RQ Q 0 1k
RT T 0 1k
.control
op
let cm_quiet = v(q)
let cm_tone = v(t)
let apin = 0.1
let r0 = 1000
.include ../../benches/include/rectified.sp
.endc
.end
