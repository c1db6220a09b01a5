* supply power, from the current of the source VSUP averaged over a window
* in: a transient with i(vsup) saved, the supply level supply_v (V), and window w_from, w_to (s)
* out: power_mw
meas tran supply_a avg i(vsup) from=$&w_from to=$&w_to
let power_mw = -1000*supply_a*supply_v
print power_mw
