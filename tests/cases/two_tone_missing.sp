Two-tone measure with the differential output missing, which must fail

VPA PA 0 SIN(0 10m 2.24e9)
VPIN PIND PA SIN(0 12m 2.241e9 0 0 30)
BCM CM 0 V = 0.75 + 40n*sin(2*pi*1e6*time + 1)
RP PIND 0 1k
RC CM 0 1k
.control
tran 1p 1.6u 0 8p
let gain = 4
let cm = v(cm)
let pind = v(pind)
set f_a = 2.24e9
set f_b = 2.241e9
set w_from = 500n
set w_to = 1500n
.include ../../benches/include/two_tone_measure.sp
.endc
.end
