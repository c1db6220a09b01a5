Gain measure with the output node missing, which must fail

VPIN PIND 0 SIN(0 10m 2.14e9)
VOUT OUTX 0 PWL(0 60m 199.5n 60m 200.5n -60m)
RP PIND 0 1k
RO OUTX 0 1k
.control
tran 10p 400n
.include ../../benches/include/gain_measure.sp
.endc
.end
