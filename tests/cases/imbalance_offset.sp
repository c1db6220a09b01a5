Imbalance measure: the known case on DC levels of 1.16 V and 2 mV, with steps that miss the window edges, still gives -40 dB

VC VC 0 SIN(1.16 10m 1e6)
VD1 VD1 0 SIN(2m 80u 1e6)
VD2 VD VD1 SIN(0 60u 1e6 0 0 90)
RC VC 0 1k
RD VD 0 1k
.control
tran 1n 3u 0 2.3n
let vd = v(vd)
let vc = v(vc)
let fcm = 1e6
let w_from = 1u
let w_to = 2u
.include ../../benches/include/imbalance.sp
print imbalance imbalance_pct
.endc
.end
