* -3 dB frequency of a low-pass response
* in: vector out (magnitude over an .ac sweep whose first point is in the passband)
* out: f3db_mhz
let out_rel = out/out[0]
meas ac f3db when out_rel=0.70710678 fall=1
let f3db_mhz = f3db/1e6
print f3db_mhz
