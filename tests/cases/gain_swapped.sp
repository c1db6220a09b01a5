Gain measure with the polarity swapped and twice the swing: 20*log10(0.24/0.02)

VPIN PIND 0 SIN(0 10m 2.14e9)
VOUT OUTD 0 PWL(0 -120m 199.5n -120m 200.5n 120m)
RP PIND 0 1k
RO OUTD 0 1k
.control
tran 10p 400n
.include ../../benches/include/gain_measure.sp
.endc
.end
