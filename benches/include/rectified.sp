* second-order coefficient per side that the loads see, from the DC shift of their common mode
* in: cm_quiet and cm_tone (V, load common mode without and with the tone), apin (V, differential
* peak of the tone at the pins) and r0 (ohm)
* out: rectified_ua (per side) and a2_seen_ma_v2
* I = a2 v^2 with v = apin/2 peak on each gate gives a2 v^2/2 at DC, so a2 = 8 I/apin^2.
let rectified_ua = 1e6*(cm_quiet - cm_tone)/r0
let a2_seen_ma_v2 = abs(8e3*(cm_quiet - cm_tone)/r0/apin^2)
print rectified_ua a2_seen_ma_v2
