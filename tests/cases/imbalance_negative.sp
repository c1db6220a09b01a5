Imbalance measure: as the known case with the in-phase part reversed, -40 dB and -0.8 %

VC VC 0 SIN(0 10m 1e6)
VD1 VD1 0 SIN(0 -80u 1e6)
VD2 VD VD1 SIN(0 60u 1e6 0 0 90)
RC VC 0 1k
RD VD 0 1k
.control
tran 1n 3u
let vd = v(vd)
let vc = v(vc)
let fcm = 1e6
let w_from = 1u
let w_to = 2u
.include ../../benches/include/imbalance.sp
print imbalance imbalance_pct
.endc
.end
