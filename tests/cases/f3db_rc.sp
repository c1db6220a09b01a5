f3db measure on a 1 kohm, 1 nF low pass: 159.155 kHz

V1 IN 0 dc 0 ac 1
R1 IN OUT 1k
C1 OUT 0 1n
.control
ac dec 200 100 100e6
let out = mag(v(out))
.include ../../benches/include/f3db.sp
.endc
.end
