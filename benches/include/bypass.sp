* second-order current at the loads against the transconductor's own, referred through the loop
* in: vcm_tones (V, load common mode at the IM2 frequency with two tones), vcm_inj (V, the same for
* an injected common-mode current i_inj per side at SP/SN), iim2_held (A, IM2 drain current per side
* with the drains held), a_gate (V, each tone's peak at each gate), f_im2 (Hz), and r0 (ohm) and
* c_load (F), the load's nominal values
* out: a2_own_ma_v2, a2_seen_ma_v2, loop_att_db and bypass_ratio
* Two tones of peak a on a square law a2 v^2 give a2 a^2 at the difference frequency.
let z_load = r0/sqrt(1 + (2*pi*f_im2*r0*c_load)^2)
let a2_own_ma_v2 = 1e3*iim2_held/a_gate^2
let a2_seen_ma_v2 = 1e3*vcm_tones/z_load/a_gate^2
let loop_att_db = 20*log10(i_inj*z_load/vcm_inj)
let bypass_ratio = vcm_tones*i_inj/(vcm_inj*iim2_held)
print a2_own_ma_v2 a2_seen_ma_v2 loop_att_db bypass_ratio
