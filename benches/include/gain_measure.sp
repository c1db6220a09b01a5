* conversion gain from the settled outputs of the two tone polarities
* in: a transient of v(outd) (differential output) and v(pind) (differential pins), tone flipped at 200 ns
* out: gain_db
meas tran vout_pos avg v(outd) from=170n to=199n
meas tran vout_neg avg v(outd) from=370n to=399n
meas tran rf_pp pp v(pind) from=100n to=190n
let gain_db = 20*log10(abs(vout_pos - vout_neg)/rf_pp)
print gain_db
