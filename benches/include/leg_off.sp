* test leg current with TEST low
* in: an operating point, sources vlp and vln (load tops)
* out: leg_off_na, mean of the two legs
let leg_off_na = 1e9 * (i(vlp) + i(vln)) / 2
print leg_off_na
