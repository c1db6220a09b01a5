Two-tone measure: 1.5 uV at 1 MHz over 0.4 uV at 2 MHz, 11.5 dB above the floor, is a reading

VPA PA 0 SIN(0 10m 2.24e9)
VPIN PIND PA SIN(0 12m 2.241e9 0 0 30)
BOUT OUTD 0 V = 5m + 2m*sin(2*pi*100e6*time) + 1.5u*cos(2*pi*1e6*time + 0.3) + 0.4u*sin(2*pi*2e6*time + 2)
BCM CM 0 V = 0.75 + 40n*sin(2*pi*1e6*time + 1) + 3m*sin(2*pi*100e6*time)
VLO LO 0 PULSE(0 1 0 50p 50p 183p 467p)
RP PIND 0 1k
RO OUTD 0 1k
RC CM 0 1k
RLO LO 0 1k
.control
tran 1p 1.6u 0 8p
let gain = 4
let outd = v(outd)
let cm = v(cm)
let pind = v(pind)
set f_a = 2.24e9
set f_b = 2.241e9
set w_from = 500n
set w_to = 1500n
.include ../../benches/include/two_tone_measure.sp
.endc
.end
