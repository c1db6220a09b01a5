* output conductance at one transconductor drain, in mS
* in: gds_n (NMOS drain), gds_p, gm_p and r_degen (PMOS drain over its source resistor)
* out: g_sp_ms
let g_sp_ms = 1000*(gds_n + gds_p/(1 + (gm_p + gds_p)*r_degen))
print g_sp_ms
