* bias cell with CAL low
* in: an operating point, sources vpre (IBPRE diode) and vddb (the cell's own supply)
* out: ibpre_off_ua, bias_current_ua
let ibpre_off_ua = 1e6 * i(vpre)
let bias_current_ua = -1e6 * i(vddb)
print ibpre_off_ua bias_current_ua
