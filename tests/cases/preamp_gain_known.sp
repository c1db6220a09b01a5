Preamp gain measure: an ideal gain of 12 with 5 mV of output offset, and its inverting copy

* input -0.3 mV at 1049 ns and +0.3 mV at 1449 ns
VIN IN 0 PWL(0 -3m 711n -3m 712n -0.3m 1110n -0.3m 1111n 0.3m)
EOUT OUTX 0 IN 0 12
VOFS OUT OUTX 5m
EINV INV 0 IN 0 -12
RIN IN 0 1k
ROUT OUT 0 1k
RINV INV 0 1k
.control
tran 1n 1850n
let read_pos = 1049n
let read_neg = 1449n
let vin = v(in)
let vout = v(out)
.include ../../benches/include/preamp_gain.sp
let gain_plain = preamp_gain
let vout = v(inv)
.include ../../benches/include/preamp_gain.sp
let gain_inverted = preamp_gain
print gain_plain gain_inverted
.endc
.end
