Operating conversion measure: the same-sign case on DC levels of 0.78 V and 0.23 mV, with steps that miss the window edges, still gives 1.1 %

VC C 0 SIN(0.78 10m 1e6)
VD1 D1 0 SIN(0.23m 10u 1e6)
* the flipping term, +100 uV before 2 us and -100 uV after
BD D 0 V = v(D1) + 100u*sin(2*pi*1e6*time)
RC C 0 1k
RD D 0 1k
.control
tran 1n 3u 0 2.3n
let vd = v(d)
let vc = v(c)
let fcm = 1e6
let wa_from = 1u
let wa_to = 2u
let wb_from = 2u
let wb_to = 3u
.include ../../benches/include/conversion.sp
.endc
.end
