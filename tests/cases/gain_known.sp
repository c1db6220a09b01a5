Gain measure on a known signal: 10 mV peak at the pins, +-60 mV out, so 20*log10(0.12/0.02)

VPIN PIND 0 SIN(0 10m 2.14e9)
VOUT OUTD 0 PWL(0 60m 199.5n 60m 200.5n -60m)
RP PIND 0 1k
RO OUTD 0 1k
.control
tran 10p 400n
.include ../../benches/include/gain_measure.sp
.endc
.end
