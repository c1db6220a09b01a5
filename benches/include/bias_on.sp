* bias cell outputs with CAL and TEST high, from an operating point of the bias bench
* in: sources vtp and vtn (transconductor copy drains), vswd (switch copy drain), vcm (IBCM diode),
* vpre (IBPRE diode), vlp and vln (load tops), nodes vrefs, vblo, vbgm, bbp, xbias.dp and xbias.sp
* out: gm_current_ma (per side), vrefs_v, vblo_v, vbgm_v, switch_current_ma, ibcm_ua, ibpre_ua,
* leg_current_ua (mean of the legs), leg_vds_v, and load_ohm (P load, not printed)
let gm_current_ma = 1000 * (i(vtp) + i(vtn)) / 2
let vrefs_v = v(vrefs)
let vblo_v = v(vblo)
let vbgm_v = v(vbgm)
let switch_current_ma = -1000 * i(vswd)
let ibcm_ua = 1e6 * i(vcm)
let ibpre_ua = 1e6 * i(vpre)
let leg_current_ua = 1e6 * (i(vlp) + i(vln)) / 2
let load_ohm = (v(vdd) - v(bbp)) / i(vlp)
let leg_vds_v = v(xbias.dp) - v(xbias.sp)
print gm_current_ma vrefs_v vblo_v vbgm_v switch_current_ma ibcm_ua ibpre_ua leg_current_ua leg_vds_v
