* test leg currents and their mismatch
* in: an operating point, sources vlp and vln (load tops)
* out: leg_p_ua, leg_n_ua, leg_mismatch_pct (P less N, over their mean)
let leg_p_ua = 1e6 * i(vlp)
let leg_n_ua = 1e6 * i(vln)
let leg_mismatch_pct = 100 * (leg_p_ua - leg_n_ua) / ((leg_p_ua + leg_n_ua) / 2)
print leg_p_ua leg_n_ua leg_mismatch_pct
