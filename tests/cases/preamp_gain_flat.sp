Preamp gain measure with an input that does not step, which must fail

VIN IN 0 0.3m
EOUT OUT 0 IN 0 12
RIN IN 0 1k
ROUT OUT 0 1k
.control
tran 1n 1850n
let read_pos = 1049n
let read_neg = 1449n
let vin = v(in)
let vout = v(out)
.include ../../benches/include/preamp_gain.sp
.endc
.end
