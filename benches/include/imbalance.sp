* differential over common-mode output at one frequency, from a transient
* in: vectors vd and vc, frequency fcm (Hz) and window w_from, w_to (s, whole periods)
* out: imbalance (dB), and imbalance_pct, the part of the differential in phase with the common mode
* (%, positive when the P load is the larger)
* A window past the end of the run would be averaged over what there is, so it is refused.
* The window's mean comes off first, because meas avg ends on the time point after w_to, and
* with steps of a few ns a DC level of a volt would leak into the products.
if w_to > time[length(time) - 1]
  echo "Error: imbalance window ends at $&w_to, after the run"
else
meas tran imb_d_mean avg vd from=$&w_from to=$&w_to
meas tran imb_c_mean avg vc from=$&w_from to=$&w_to
let imb_dc = (vd - imb_d_mean)*cos(2*pi*fcm*time)
let imb_ds = (vd - imb_d_mean)*sin(2*pi*fcm*time)
let imb_cc = (vc - imb_c_mean)*cos(2*pi*fcm*time)
let imb_cs = (vc - imb_c_mean)*sin(2*pi*fcm*time)
meas tran imb_d_cos avg imb_dc from=$&w_from to=$&w_to
meas tran imb_d_sin avg imb_ds from=$&w_from to=$&w_to
meas tran imb_c_cos avg imb_cc from=$&w_from to=$&w_to
meas tran imb_c_sin avg imb_cs from=$&w_from to=$&w_to
let imbalance = 10*log10((imb_d_cos^2 + imb_d_sin^2)/(imb_c_cos^2 + imb_c_sin^2))
let imbalance_pct = 100*(imb_d_cos*imb_c_cos + imb_d_sin*imb_c_sin)/(imb_c_cos^2 + imb_c_sin^2)
end
