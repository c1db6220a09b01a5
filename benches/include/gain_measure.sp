* conversion gain from the settled outputs of the two tone polarities
.meas tran vout_pos avg v(outd) from=170n to=199n
.meas tran vout_neg avg v(outd) from=370n to=399n
.meas tran rf_pp pp v(pind) from=100n to=190n
.meas tran gain_db param='20*log10(abs(vout_pos - vout_neg)/rf_pp)'
